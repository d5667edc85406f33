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


# ----------------------------------------------------------------------------
# setup margins
# ----------------------------------------------------------------------------

def toggles(time, moves, level=1.2):
    """A data line that starts low and changes state at each of the given times."""
    count = np.searchsorted(np.sort(moves), time, side="right")
    return np.where(count % 2, level, 0.0)


def moves_after_rise(delays, cycles=10):
    """One move a cycle, delays[n % len(delays)] after rising clock edge n."""
    return [n * PERIOD + delays[n % len(delays)] for n in range(1, cycles)]


def test_setup_margin_of_an_early_move():
    time = fine_time()
    clock = square(time)
    # sel 1.0 ns after each rise: T/2 - 1.0 ns before the fall
    data = toggles(time, moves_after_rise([1.0e-9]))
    margins = waves.setup_margins(time, [data], clock, 0.6, PERIOD, 9 * PERIOD)
    assert margins.size == 8
    assert margins == pytest.approx(np.full(8, PERIOD / 2 - 1.0e-9), abs=5e-12)


def test_setup_margin_of_a_late_move_is_negative():
    time = fine_time()
    clock = square(time)
    # sel 0.4 ns after the fall, still before the next rise
    data = toggles(time, moves_after_rise([PERIOD / 2 + 0.4e-9]))
    margins = waves.setup_margins(time, [data], clock, 0.6, PERIOD, 9 * PERIOD)
    assert margins.size == 8
    assert margins == pytest.approx(np.full(8, -0.4e-9), abs=5e-12)


def test_setup_margin_takes_the_last_move_of_the_cycle():
    time = fine_time()
    clock = square(time)
    early = toggles(time, moves_after_rise([1.0e-9]))
    late = toggles(time, moves_after_rise([2.5e-9]))
    for lines in ([early, late], [late, early]):
        margins = waves.setup_margins(time, lines, clock, 0.6, PERIOD, 9 * PERIOD)
        assert margins == pytest.approx(np.full(8, PERIOD / 2 - 2.5e-9), abs=5e-12)


def test_setup_margin_minimum_in_both_orders():
    time = fine_time()
    clock = square(time)
    late, early = PERIOD / 2 + 0.3e-9, 1.2e-9
    for delays in ([late, early], [early, late]):
        data = toggles(time, moves_after_rise(delays))
        margins = waves.setup_margins(time, [data], clock, 0.6, PERIOD, 9 * PERIOD)
        expected = [PERIOD / 2 - delays[n % 2] for n in range(1, 9)]
        assert margins == pytest.approx(expected, abs=5e-12)
        assert margins.min() == pytest.approx(-0.3e-9, abs=5e-12)


def test_setup_margin_skips_cycles_without_a_move():
    time = fine_time()
    clock = square(time)
    data = toggles(time, [3 * PERIOD + 1.0e-9, 6 * PERIOD + 2.0e-9])
    margins = waves.setup_margins(time, [data], clock, 0.6, PERIOD, 9 * PERIOD)
    assert margins == pytest.approx([PERIOD / 2 - 1.0e-9, PERIOD / 2 - 2.0e-9], abs=5e-12)


def test_setup_margin_without_a_falling_edge_or_data_fails():
    time = fine_time()
    data = toggles(time, moves_after_rise([1.0e-9]))
    with pytest.raises(waves.WaveError):
        waves.setup_margins(time, [data], np.full_like(time, 1.2), 0.6, PERIOD, 9 * PERIOD)
    with pytest.raises(waves.WaveError):
        waves.setup_margins(time, [data], square(time), 0.6, 9.6 * PERIOD, 9.9 * PERIOD)
    with pytest.raises(waves.WaveError):
        waves.setup_margins(time, [], square(time), 0.6, PERIOD, 9 * PERIOD)


def test_setup_margin_of_garbled_waveforms_fails():
    time = fine_time()
    clock = square(time)
    data = toggles(time, moves_after_rise([1.0e-9]))
    with pytest.raises(waves.WaveError):
        waves.setup_margins(time, [data[:-1]], clock, 0.6, PERIOD, 9 * PERIOD)
    broken = data.copy()
    broken[100] = np.nan
    with pytest.raises(waves.WaveError):
        waves.setup_margins(time, [broken], clock, 0.6, PERIOD, 9 * PERIOD)
    with pytest.raises(waves.WaveError):
        waves.setup_margins(np.array([]), [np.array([])], np.array([]), 0.6, PERIOD, 9 * PERIOD)
