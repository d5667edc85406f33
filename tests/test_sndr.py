# ============================================================================
# test_sndr.py  --  SNDR routine on synthetic records
# ============================================================================

import numpy as np
import pytest

import sndr

POINTS = 16384
SIGNAL_BIN = 37


def record(amplitude, noise_rms, points=POINTS, signal_bin=SIGNAL_BIN, seed=11, hd3=0.0):
    rng = np.random.default_rng(seed)
    phase = 2 * np.pi * signal_bin * np.arange(points) / points + 0.3
    tone = amplitude * np.sin(phase) + hd3 * amplitude * np.sin(3 * phase)
    return tone + rng.normal(0.0, noise_rms, points)


def known_snr(amplitude, noise_rms, osr):
    return 10 * np.log10((amplitude ** 2 / 2) / (noise_rms ** 2 / osr))


@pytest.mark.parametrize("osr, points", [(1, 16384), (16, 65536)])
def test_known_snr(osr, points):
    amplitude, noise = 0.8, 1e-3
    result = sndr.sndr(record(amplitude, noise, points), SIGNAL_BIN, osr)
    assert abs(result.sndr_db - known_snr(amplitude, noise, osr)) < 0.5


def test_factor_of_two_in_noise_power_fails():
    amplitude, noise = 0.8, 1e-3
    expected = known_snr(amplitude, noise, 1)
    doubled = sndr.sndr(record(amplitude, noise * np.sqrt(2)), SIGNAL_BIN, 1).sndr_db
    assert abs(doubled - expected) > 2.5
    assert abs(doubled - (expected - 3.01)) < 0.5


def test_factor_of_two_in_signal_power():
    noise = 1e-3
    low = sndr.sndr(record(0.5, noise), SIGNAL_BIN, 1).sndr_db
    high = sndr.sndr(record(0.5 * np.sqrt(2), noise), SIGNAL_BIN, 1).sndr_db
    assert abs((high - low) - 3.01) < 0.2


@pytest.mark.parametrize("slip", [-1, 1])
def test_bin_slip_changes_the_answer(slip):
    data = record(0.8, 1e-3)
    right = sndr.sndr(data, SIGNAL_BIN, 1).sndr_db
    wrong = sndr.sndr(data, SIGNAL_BIN + slip, 1).sndr_db
    assert right - wrong > 20.0


def test_band_limits_the_noise():
    data = record(0.8, 1e-3, points=65536)
    wide = sndr.sndr(data, SIGNAL_BIN, 1).sndr_db
    narrow = sndr.sndr(data, SIGNAL_BIN, 16).sndr_db
    assert abs((narrow - wide) - 10 * np.log10(16)) < 0.5


def test_third_harmonic():
    data = record(0.8, 1e-5, hd3=10 ** (-60 / 20))
    result = sndr.sndr(data, SIGNAL_BIN, 1)
    assert abs(result.hd3_dbc - (-60.0)) < 0.2
    assert abs(result.sndr_db - 60.0) < 0.5


def test_peak_bin_picks_the_larger_tone_in_both_orders():
    n = np.arange(POINTS)
    low, high = 23, 61
    first = 0.5 * np.sin(2 * np.pi * low * n / POINTS) + 0.2 * np.sin(2 * np.pi * high * n / POINTS)
    second = 0.2 * np.sin(2 * np.pi * low * n / POINTS) + 0.5 * np.sin(2 * np.pi * high * n / POINTS)
    assert sndr.peak_bin(first) == low
    assert sndr.peak_bin(second) == high
    assert sndr.sndr(first).signal_bin == low
    assert sndr.sndr(second).signal_bin == high


def test_dc_is_not_counted():
    data = record(0.8, 1e-3) + 0.3
    clean = sndr.sndr(record(0.8, 1e-3), SIGNAL_BIN, 1).sndr_db
    assert abs(sndr.sndr(data, SIGNAL_BIN, 1).sndr_db - clean) < 0.05


@pytest.mark.parametrize("bad", [[], np.full(1024, np.nan), np.array([0.1, np.inf] * 512), np.zeros((32, 32))])
def test_bad_records_raise(bad):
    with pytest.raises(ValueError):
        sndr.sndr(bad, 5, 1)


def test_signal_bin_outside_band_raises():
    data = record(0.8, 1e-3)
    with pytest.raises(ValueError):
        sndr.sndr(data, 1, 1)
    with pytest.raises(ValueError):
        sndr.sndr(data, POINTS // 32 + 5, 16)


def test_floor_around_a_harmonic_reads_white_noise():
    # white noise of a known rms: each bin holds 2/N of its power relative to
    # the tone's bins, so three bins sit 10 log10(3 / (N/2)) under the SNR
    amplitude, noise = 0.8, 1e-3
    expected = -known_snr(amplitude, noise, 1) + 10 * np.log10(3 / (POINTS / 2))
    floors = [sndr.sndr(record(amplitude, noise, seed=seed), SIGNAL_BIN, 1).floors_dbc[3]
              for seed in range(24)]
    mean_db = 10 * np.log10(np.mean(10 ** (np.array(floors) / 10)))
    assert abs(mean_db - expected) < 0.5
    doubled = [sndr.sndr(record(amplitude, noise * np.sqrt(2), seed=seed), SIGNAL_BIN, 1).floors_dbc[3]
               for seed in range(24)]
    assert abs(10 * np.log10(np.mean(10 ** (np.array(doubled) / 10))) - (expected + 3.01)) < 0.5


def test_harmonic_told_from_its_floor():
    clear = sndr.sndr(record(0.8, 1e-4, hd3=10 ** (-60 / 20)), SIGNAL_BIN, 1)
    assert clear.harmonics_dbc[3] - clear.floors_dbc[3] > 20.0
    buried = sndr.sndr(record(0.8, 1e-4), SIGNAL_BIN, 1)
    assert abs(buried.harmonics_dbc[3] - buried.floors_dbc[3]) < 8.0
