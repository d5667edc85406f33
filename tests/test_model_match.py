# ============================================================================
# test_model_match.py  --  rms swing of v1 and its error
# ============================================================================

import math

import numpy as np
import pytest

import model_match
import modulator
import waves


class Plot:
    def __init__(self, time, v1p, v1n):
        self.scale = time
        self.vectors = {"v(xtop.v1p)": v1p, "v(xtop.v1n)": v1n}

    def __getitem__(self, name):
        return self.vectors[name]


def sine_plot(amplitude, cycles=8, points=4001):
    time = np.linspace(0.0, cycles * modulator.PERIOD, points)
    swing = amplitude * np.sin(2 * np.pi * time / (4 * modulator.PERIOD))
    return Plot(time, 0.6 + swing / 2, 0.6 - swing / 2)


def test_rms_of_a_sine_over_whole_periods():
    plot = sine_plot(0.2)
    assert model_match.transistor_rms(plot, 0, 8) == pytest.approx(0.2 / math.sqrt(2), rel=1e-4)
    assert model_match.transistor_rms(plot, 4, 8) == pytest.approx(0.2 / math.sqrt(2), rel=1e-4)


def test_rms_reads_the_difference_not_one_side():
    plot = sine_plot(0.1)
    assert model_match.transistor_rms(plot, 0, 8) == pytest.approx(0.1 / math.sqrt(2), rel=1e-4)


def test_error_in_both_orders():
    assert model_match.swing_error_pct(0.11, 0.10) == pytest.approx(10.0)
    assert model_match.swing_error_pct(0.09, 0.10) == pytest.approx(10.0)
    assert model_match.swing_error_pct(0.20, 0.10) == pytest.approx(100.0)
    assert model_match.swing_error_pct(0.10, 0.20) == pytest.approx(50.0)


def test_unusable_figures_fail():
    with pytest.raises(ValueError):
        model_match.swing_error_pct(0.1, 0.0)
    with pytest.raises(ValueError):
        model_match.swing_error_pct(float("nan"), 0.1)


def test_window_outside_the_run_fails():
    plot = sine_plot(0.2, cycles=4)
    with pytest.raises(waves.WaveError):
        model_match.transistor_rms(plot, 10, 20)
