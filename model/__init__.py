# ============================================================================
# __init__.py  --  behavioural model of the Hodrin modulator
# ============================================================================

from .hodrin import (CELLS, OSR, PERIOD, STEPS, Model, ModelError, Parameters, Result, State, Table,
                     constant, dbfs_to_volts, linear, noise_sequence, record_sndr, signal_bin, sine,
                     sndr_spread)
from .corner import (COMPARATOR_SIGMA_MV, DAC_UNIT_SIGMA_PCT, GM1_OFFSET_SIGMA_MV, IMPAIRMENTS, JITTER_RMS,
                     MISMATCH_SOURCE, Corner, harmonic_dbc, leak_table, normalised)
