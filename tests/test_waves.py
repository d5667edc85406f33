# ============================================================================
# test_waves.py  --  edges, sampled codes and window figures
# ============================================================================

import numpy as np
import pytest

import waves

PERIOD = 6.25e-9


def square(time, low_phase=0.5, delay=0.0, level=1.2):
    """A clock that rises at k T + delay and falls low_phase T before the next rise."""
    phase = np.mod(time - delay, PERIOD) / PERIOD
    return np.where(phase < 1 - low_phase, level, 0.0)


def fine_time(cycles=10, points=2000):
    return np.linspace(0, cycles * PERIOD, cycles * points + 1)


# ----------------------------------------------------------------------------
# edges
# ----------------------------------------------------------------------------

def test_crossings_find_rising_and_falling_edges_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert waves.crossings(time, values, 0.5, +1) == pytest.approx([0.5])
    assert waves.crossings(time, values, 0.5, -1) == pytest.approx([2.5])


def test_low_widths_measure_the_low_phase_not_the_high_one():
    time = fine_time()
    widths = waves.low_widths(time, square(time, low_phase=0.4), 0.6, 0, 10 * PERIOD)
    assert widths.mean() == pytest.approx(0.4 * PERIOD, rel=2e-3)


def test_low_widths_without_a_whole_low_phase_fail():
    time = fine_time(cycles=1)
    with pytest.raises(waves.WaveError):
        waves.low_widths(time, np.full_like(time, 1.2), 0.6, 0, PERIOD)


# ----------------------------------------------------------------------------
# sampled codes
# ----------------------------------------------------------------------------

def test_codes_weigh_bits_lsb_first():
    time = np.array([0.0, 1.0])
    bit0, bit1, bit2 = np.full(2, 1.2), np.zeros(2), np.full(2, 1.2)
    assert waves.codes(time, [bit0, bit1, bit2], [0.5], 0.6).tolist() == [5]
    assert waves.codes(time, [bit2 * 0, bit1 + 1.2, bit0], [0.5], 0.6).tolist() == [6]


def test_sample_outside_the_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(waves.WaveError):
        waves.sample(time, np.zeros(2), [1.5])


def test_garbled_waveforms_fail():
    with pytest.raises(waves.WaveError):
        waves.average(np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0]), 0, 2)
    with pytest.raises(waves.WaveError):
        waves.average(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0, 2)
    with pytest.raises(waves.WaveError):
        waves.peak_to_peak(np.array([0.0]), np.array([1.0]), 0, 1)
    with pytest.raises(waves.WaveError):
        waves.average(np.array([0.0, 1.0]), np.zeros(3), 0, 1)


# ----------------------------------------------------------------------------
# window figures
# ----------------------------------------------------------------------------

def test_average_is_the_time_average_not_the_sample_mean():
    # dense samples in the low part would pull a plain mean of samples down
    time = np.concatenate([np.linspace(0, 1, 1001), np.linspace(1.001, 2, 2)])
    values = np.where(time <= 1, 0.0, 2.0)
    assert waves.average(time, values, 0, 2) == pytest.approx(1.0, rel=2e-3)


def test_peak_to_peak_in_both_orders():
    time = np.linspace(0, 1, 101)
    rising, falling = time * 3, 3 - time * 3
    assert waves.peak_to_peak(time, rising, 0.2, 0.4) == pytest.approx(0.6)
    assert waves.peak_to_peak(time, falling, 0.2, 0.4) == pytest.approx(0.6)


def test_setup_margin_is_time_from_last_data_edge_to_the_falling_clock():
    time = fine_time()
    clock = square(time)
    # data moves 1.0 ns after each rising edge: margin is T/2 - 1.0 ns
    early = square(time, low_phase=0.5, delay=1.0e-9)
    margins = waves.setup_margins(time, [early], clock, 0.6, PERIOD, 9 * PERIOD)
    assert margins.min() == pytest.approx(PERIOD / 2 - 1.0e-9, abs=5e-12)
    # a second line that moves later sets the worst margin, whichever comes first in the list
    late = square(time, low_phase=0.5, delay=2.5e-9)
    for order in ([early, late], [late, early]):
        margins = waves.setup_margins(time, order, clock, 0.6, PERIOD, 9 * PERIOD)
        assert margins.min() == pytest.approx(PERIOD / 2 - 2.5e-9, abs=5e-12)
