# ============================================================================
# test_plots.py  --  datasheet figure readers
# ============================================================================

import numpy as np
import pytest

import plots

LOG = """sndr_at_m3dbfs_db = 57.913
sndr_at_m12dbfs_db = 49.247
sndr_at_0dbfs_db = 55.555
sndr_peak_db = 58.020
"""


def test_sweep_is_sorted_by_amplitude():
    amplitudes, values = plots.sweep_curve(LOG, "case")
    assert list(amplitudes) == [-12.0, -3.0, 0.0]
    assert list(values) == [49.247, 57.913, 55.555]


def test_sweep_needs_three_points():
    with pytest.raises(plots.PlotError):
        plots.sweep_curve("sndr_peak_db = 58.0\nsndr_at_m3dbfs_db = 57.9\n", "case")


def test_sweep_refuses_unreadable_value():
    with pytest.raises(plots.PlotError):
        plots.sweep_curve(LOG + "sndr_at_m6dbfs_db = nan\n", "case")


def test_half_scale_sine_reads_minus_six_dbfs():
    points, cycles = 512, 5
    n = np.arange(points)
    # codes of a sine of 0.5 FS, dithered so the levels carry it on average
    y = 0.5 * np.sin(2 * np.pi * cycles * n / points)
    codes = np.clip(np.round((7.0 * y + 7.0) / 2.0 + 0.3 * np.sin(2 * np.pi * 61 * n / points)), 0, 7).astype(int)
    dbfs, result = plots.code_spectrum(codes, 0, cycles)
    assert np.argmax(dbfs[3:]) + 3 == cycles
    assert dbfs[cycles] == pytest.approx(-6.0, abs=1.0)
    assert result.sndr_db > 10


def test_missing_side_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_codes.txt").write_text("\n".join(["3", "4"] * 288))
    with pytest.raises(plots.PlotError):
        plots.draw_spectrum(tmp_path, ["tt"], 64, 5, tmp_path / "out.png")
    plots.draw_spectrum(tmp_path, ["tt"], 64, 5, tmp_path / "out.png", sides=("model",))
    assert (tmp_path / "out.png").stat().st_size > 1000
