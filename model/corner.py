# ============================================================================
# corner.py  --  block figures of one corner and the model built on them
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .hodrin import CELLS, INPUT_FS, ModelError, Parameters, Table

# ----------------------------------------------------------------------------
# Mismatch sigmas, typed in
# ----------------------------------------------------------------------------
# CI sign-off run of 2026-12-21, revision 309c126, schematic except the
# extracted DAC array: the offsets bench (30 fixed seeds at tt) for the
# comparators and Gm1, dac_match on the extracted array (30 samples) for the
# DAC unit. The model bench does not simulate these.
MISMATCH_SOURCE = "CI sign-off run of 2026-12-21, revision 309c126, 30 fixed seeds at tt"
COMPARATOR_SIGMA_MV = (20.1, 14.3, 13.9, 16.0, 14.3, 13.6, 16.9)
GM1_OFFSET_SIGMA_MV = 2.75
DAC_UNIT_SIGMA_PCT = 0.223
DAC1_UNITS = 3
DAC2_UNITS = 1

JITTER_RMS = 2e-12
NOMINAL_CODE = 1
SEED = 1

IMPAIRMENTS = ("spread", "reference", "leak", "gm1_hd3", "gm3", "offsets", "decision", "pulse", "mismatch",
               "noise", "jitter")


def normalised(x, y, span):
    """Shape with slope 1 and value 0 at the origin, from a fifth-order fit within +-span.

    Returns the shape table and the fit's first and third coefficients.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = np.abs(x) <= span + 1e-12
    if np.count_nonzero(inside) < 7 or x.min() > -span / 2 or x.max() < span / 2:
        raise ModelError(f"a transfer needs seven or more points over +-{span} V")
    fit = np.polynomial.polynomial.polyfit(x[inside], y[inside], 5)
    slope, cubic = fit[1], fit[3]
    if not (math.isfinite(slope) and slope != 0.0):
        raise ModelError("a transfer has no slope at the origin")
    return Table(x, (y - fit[0]) / slope), float(slope), float(cubic)


def harmonic_dbc(table, amplitude, order=3, points=1024):
    """Harmonic of a sine of the given peak through a table, in dBc."""
    phase = 2.0 * np.pi * np.arange(points) / points
    spectrum = np.abs(np.fft.rfft(table.array(amplitude * np.sin(phase))))
    return 20.0 * math.log10(max(spectrum[order], 1e-300) / spectrum[1])


def leak_table(dv, leak, points=401):
    """g(v) T / C of the state equations from the local leak per cycle at each swing.

    int_leak gives the local conductance dI/dv at each point, so the leak
    current is its integral from zero and g(v) is that current over v.
    Points of one sign are mirrored to the other.
    """
    dv = np.asarray(dv, dtype=float)
    leak = np.asarray(leak, dtype=float)
    if dv.size < 1 or dv.shape != leak.shape:
        raise ModelError("a leak table needs one or more (swing, leak) pairs")
    if not (np.all(np.isfinite(dv)) and np.all(np.isfinite(leak))):
        raise ModelError("a leak table holds NaN or infinite values")
    if np.any(leak < 0):
        raise ModelError("a leak per cycle can't be negative")
    if np.all(dv >= 0) or np.all(dv <= 0):
        dv, leak = np.concatenate([-np.abs(dv), np.abs(dv)]), np.concatenate([leak, leak])
    dv, index = np.unique(dv, return_index=True)
    leak = leak[index]
    if dv.size == 1:
        return Table([-1.0, 1.0], [leak[0], leak[0]], points=2)

    grid = np.union1d(np.linspace(dv[0], dv[-1], points), [0.0])
    local = np.interp(grid, dv, leak)
    current = np.concatenate([[0.0], np.cumsum(0.5 * (local[1:] + local[:-1]) * np.diff(grid))])
    current -= current[grid == 0.0][0]
    secant = np.where(grid == 0.0, local, current / np.where(grid == 0.0, 1.0, grid))
    return Table(grid, secant, points=points)


# ----------------------------------------------------------------------------
# Block figures of one corner
# ----------------------------------------------------------------------------
@dataclass
class Corner:
    """What the block runs of one corner gave, in SI units."""

    ugf1_hz: tuple              # unity-gain frequency of each trim code
    ugf2_hz: tuple
    code1: int
    code2: int
    c1_code1: float             # node capacitance per side at code 1
    c2_code1: float
    gm1_sweep: tuple            # (input V, v1 V) held by its loads
    gm3_sweep: tuple            # (v2 V, output A)
    leak1_points: tuple         # (v1 V, leak per cycle) at code 1
    leak2_points: tuple
    tap_step: float
    dac1: float                 # full-scale differential currents
    dac2: float
    dac1_width: float
    dac2_width: float
    decision_overdrive: float
    noise_hz: tuple
    noise_v2_hz: tuple
    seed: int = SEED

    def __post_init__(self):
        self.gm1_table, self.gm1_slope, self.gm1_cubic = normalised(*self.gm1_sweep, span=0.3)
        self.gm3_table, self.gm3, self.gm3_cubic = normalised(*self.gm3_sweep, span=0.3)
        if self.gm3 <= 0:
            raise ModelError(f"Gm3 reads {self.gm3} S, not a positive transconductance")
        for name, ugfs in (("code1", self.ugf1_hz), ("code2", self.ugf2_hz)):
            code = getattr(self, name)
            if code not in range(len(ugfs)):
                raise ModelError(f"{name} {code} is not a trim code")

    # trimmed integrators
    @property
    def c1(self):
        return self.c1_code1 * self.ugf1_hz[NOMINAL_CODE] / self.ugf1_hz[self.code1]

    @property
    def c2(self):
        return self.c2_code1 * self.ugf2_hz[NOMINAL_CODE] / self.ugf2_hz[self.code2]

    @property
    def gm1(self):
        return 2.0 * math.pi * self.ugf1_hz[self.code1] * self.c1

    @property
    def gm2(self):
        return 2.0 * math.pi * self.ugf2_hz[self.code2] * self.c2

    # the leaks scale with 1/C from code 1 to the chosen code
    @property
    def leak1(self):
        dv, leak = self.leak1_points
        return leak_table(dv, np.asarray(leak) * self.c1_code1 / self.c1)

    @property
    def leak2(self):
        dv, leak = self.leak2_points
        return leak_table(dv, np.asarray(leak) * self.c2_code1 / self.c2)

    def draws(self):
        """Seeded offsets and unit weights, drawn in one fixed order."""
        rng = np.random.default_rng(self.seed)
        offsets = tuple(rng.normal(0.0, sigma * 1e-3) for sigma in COMPARATOR_SIGMA_MV)
        gm1_offset = float(rng.normal(0.0, GM1_OFFSET_SIGMA_MV * 1e-3))
        sigma = DAC_UNIT_SIGMA_PCT / 100.0
        dac1 = tuple(1.0 + rng.normal(0.0, sigma, DAC1_UNITS).mean() for _ in range(CELLS))
        dac2 = tuple(1.0 + rng.normal(0.0, sigma, DAC2_UNITS).mean() for _ in range(CELLS))
        return {"offsets": offsets, "gm1_offset": gm1_offset, "dac1": dac1, "dac2": dac2}

    def parameters(self, impairments=IMPAIRMENTS):
        """The model with the named impairments on and every other one ideal."""
        unknown = set(impairments) - set(IMPAIRMENTS)
        if unknown:
            raise ModelError(f"unknown impairments {sorted(unknown)}")
        on = set(impairments)
        values = {"seed": self.seed}
        draws = self.draws()
        if "spread" in on:
            values.update(gm1=self.gm1, c1=self.c1, gm2=self.gm2, c2=self.c2, gm3=self.gm3)
        if "reference" in on:
            values.update(dac1=self.dac1, dac2=self.dac2, tap_step=self.tap_step)
        if "leak" in on:
            values.update(leak1=self.leak1, leak2=self.leak2)
        if "gm1_hd3" in on:
            values.update(gm1_shape=self.gm1_table)
        if "gm3" in on:
            values.update(gm3_shape=self.gm3_table)
        if "offsets" in on:
            values.update(comparator_offsets=draws["offsets"], gm1_offset=draws["gm1_offset"])
        if "decision" in on:
            values.update(decision_overdrive=self.decision_overdrive)
        if "pulse" in on:
            values.update(dac1_width=self.dac1_width, dac2_width=self.dac2_width)
        if "mismatch" in on:
            values.update(dac1_weights=draws["dac1"], dac2_weights=draws["dac2"])
        if "noise" in on:
            values.update(noise_hz=tuple(self.noise_hz), noise_v2_hz=tuple(self.noise_v2_hz))
        if "jitter" in on:
            values.update(jitter=JITTER_RMS)
        return Parameters(**values)

    def gm1_hd3_dbc(self, amplitude=INPUT_FS * 10 ** (-3 / 20)):
        return harmonic_dbc(self.gm1_table, amplitude)

    def gm3_hd3_dbc(self, amplitude=0.171):
        return harmonic_dbc(self.gm3_table, amplitude)

    def noise_inband(self, low_hz, high_hz):
        """rms input-referred noise between two frequencies, V."""
        hz = np.asarray(self.noise_hz)
        density = np.maximum(np.asarray(self.noise_v2_hz), 1e-300)
        grid = np.linspace(low_hz, high_hz, 4001)
        values = np.exp(np.interp(np.log(grid), np.log(hz), np.log(density)))
        return math.sqrt(float(np.trapezoid(values, grid)))
