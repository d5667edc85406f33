# ============================================================================
# test_loop.py  --  ideal time-stepped loop
# ============================================================================

import numpy as np
import pytest

import ctdt
import loop


def test_half_scale_reads_half():
    result = loop.simulate(0.5, cycles=4000)
    assert abs(np.mean(result.y) - 0.5) <= 0.0005


def test_uncorrected_input_coefficient_reads_low():
    uncorrected = ctdt.Loop(cb1=(ctdt.CK1 / 2) / 0.98716)
    mean = np.mean(loop.simulate(0.5, cycles=4000, loop=uncorrected).y)
    assert abs(mean - 0.4973) < 0.001
    assert 0.5 - mean > 0.002


def test_peak_sqnr():
    assert 64.0 <= loop.sqnr(-2.0) <= 72.0


def test_quantizer_gain_past_the_stability_limit():
    # poles leave the unit circle at a quantizer gain of about 1.335
    assert loop.sqnr(-2.0, quantizer_gain=1.6) < loop.sqnr(-2.0) - 6.0


def test_codes_and_thresholds():
    result = loop.simulate(0.5, cycles=300)
    assert result.codes.min() >= 0 and result.codes.max() <= 7
    assert np.allclose(result.y, (2 * result.codes - 7) / 7)
    assert len(result.v1) == 300 * result.steps + 1
    assert loop.THRESHOLDS[0] == pytest.approx(-6 / 7)
    assert loop.THRESHOLDS[-1] == pytest.approx(6 / 7)


def fine_integration(codes, u, steps=512):
    """Independent RK4 run of the CT loop driven by given codes."""
    state = ctdt.Loop()
    g, c, k1, k2, b1 = state.g, state.c, state.k1, state.k2, state.b1
    v = np.zeros(2)
    dt = 1.0 / steps
    trace = [0.0]
    samples = []
    for code in codes:
        samples.append(v[1])
        y = (2 * code - 7) / 7
        for step in range(steps):
            pulse = y if step >= steps // 2 else 0.0

            def slope(x):
                return np.array([b1 * u - g * x[1] - k1 * pulse, c * x[0] - k2 * pulse])

            s1 = slope(v)
            s2 = slope(v + 0.5 * dt * s1)
            s3 = slope(v + 0.5 * dt * s2)
            s4 = slope(v + dt * s3)
            v = v + dt / 6 * (s1 + 2 * s2 + 2 * s3 + s4)
            trace.append(v[0])
    return np.array(trace), np.array(samples)


def test_continuous_v1_against_fine_integration():
    cycles = 120
    result = loop.simulate(0.7, cycles=cycles)
    trace, samples = fine_integration(result.codes, 0.7)
    assert np.allclose(samples, result.v2[::result.steps][:cycles], atol=1e-9)

    fine = np.sqrt(np.mean(0.5 * (trace[:-1] ** 2 + trace[1:] ** 2)))
    assert abs(result.v1_rms() / fine - 1.0) < 0.01
    # the edge samples alone read low, so the continuous figure differs
    edges = np.sqrt(np.mean(result.v1[::result.steps] ** 2))
    assert abs(edges / fine - 1.0) > 0.01


def test_finite_gain_matches_mapping():
    for gain in (30, 110):
        result = loop.simulate(0.5, cycles=8000, gain=gain)
        simulated = 100 * abs(np.mean(result.y) - 0.5)
        mapped = ctdt.forward(gain=gain).half_scale_error_pct
        assert abs(simulated / mapped - 1.0) < 0.10


def test_window_mean_and_residue():
    mean, residue = loop.window_mean(0.5)
    assert residue == pytest.approx(100 * abs(mean - 0.5))
    assert residue < 1.0
    result = loop.simulate(0.5, cycles=128)
    assert mean == pytest.approx(np.mean(result.y[64:128]))


def test_dac_mismatch_with_dwa():
    rng = np.random.default_rng(7)
    mismatch = rng.normal(0.0, 0.003, 7)
    ideal = loop.sqnr(-2.0)
    matched = loop.sqnr(-2.0, mismatch1=mismatch, mismatch2=mismatch)
    assert abs(matched - ideal) < 3.0
    rotated = loop.sqnr(-2.0, mismatch1=10 * mismatch)
    fixed = loop.sqnr(-2.0, mismatch1=10 * mismatch, rotate=False)
    assert fixed < rotated - 6.0


def test_dc_error_from_codes():
    assert loop.dc_error_pct([5, 5, 5, 6]) == pytest.approx(0.0, abs=1e-12)
    assert loop.dc_error_pct([6, 6]) == pytest.approx(100 * (5 / 7 - 0.5))
    assert loop.dc_error_pct([4, 4]) == pytest.approx(100 * (0.5 - 1 / 7))
    with pytest.raises(ValueError):
        loop.dc_error_pct([])
    with pytest.raises(ValueError):
        loop.dc_error_pct([3, 8])
    with pytest.raises(ValueError):
        loop.dc_error_pct([2.5])


def test_bad_input_raises():
    with pytest.raises(ValueError):
        loop.simulate([0.1, np.nan, 0.2])
    with pytest.raises(ValueError):
        loop.simulate(np.zeros(10), cycles=7)
    with pytest.raises(ValueError):
        loop.simulate(0.5, cycles=10, steps=15)


def test_second_integrator_leak():
    # the first cut's switched compensation drains lost 0.28 of v2 per cycle
    ideal = loop.sqnr(-2.0)
    assert loop.sqnr(-2.0, leak2=0.28) < ideal - 5.0
    assert loop.sqnr(-2.0, leak2=0.03) > ideal - 1.0


def test_both_leaks_at_their_limits():
    ideal = loop.sqnr(-2.0)
    assert loop.sqnr(-2.0, leak=0.009, leak2=0.03) > ideal - 1.0
    assert loop.sqnr(-2.0, leak=0.024, leak2=0.28) < ideal - 8.0


def test_leak_arguments_are_checked():
    with pytest.raises(ValueError):
        loop.simulate(0.5, cycles=10, leak=0.01, gain=100)
    with pytest.raises(ValueError):
        loop.simulate(0.5, cycles=10, leak2=-0.01)
    with pytest.raises(ValueError):
        loop.simulate(0.5, cycles=10, loop=ctdt.Loop(), leak2=0.03)


def test_first_integrator_leak_against_dc_error():
    # One code in the 64-code window is 0.446% FS, so the slope comes from a
    # fit over many leaks rather than from two or three of them.
    leaks = np.linspace(0.0, 0.03, 31)
    errors = [loop.window_mean(0.5, leak=leak)[1] for leak in leaks]
    slope = np.polyfit(leaks, errors, 1)[0] * 1e-3
    assert slope == pytest.approx(0.085, rel=0.25)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)


def test_settled_edge_after_an_overload():
    import modulator
    codes = [0] * 20 + [5, 6] * 54
    # the mean of codes 20 to 27 (one zero, 38 in all) is the first within a code of 5.5
    assert modulator.settled_edge(codes) == 27
    assert modulator.settled_edge([7] * 10 + [3, 4] * 59) == 16


def test_settled_edge_when_settled_from_the_start():
    import modulator
    assert modulator.settled_edge([4, 5] * 64) == modulator.SETTLE_SPAN


def test_settled_edge_needs_the_whole_window():
    import modulator
    with pytest.raises(ValueError):
        modulator.settled_edge([4] * 100)
