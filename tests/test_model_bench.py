# ============================================================================
# test_model_bench.py  --  block figures of the model bench and their failures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LEAK_LOG = (CASES / "model_int_leak.log").read_text()
CLOCK_LOG = (CASES / "model_clkbuf.log").read_text()


def fails(function, *arguments, block, figure):
    with pytest.raises(model_bench.BlockError) as caught:
        function(*arguments)
    assert caught.value.block == block
    assert caught.value.figure == figure
    assert block in str(caught.value) and figure in str(caught.value)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def test_int_leak_points():
    values = model_bench.int_leak_figures(LEAK_LOG)
    assert values["int1_c_pf"] == pytest.approx(10.3)
    assert values["int2_c_pf"] == pytest.approx(1.17)
    assert values["leak1"] == ([-0.1, 0.0, 0.1], [0.0046, 0.004, 0.0044])
    assert values["leak2"] == ([-0.24, 0.0, 0.24], [0.048, 0.02, 0.044])


def test_int_leak_missing_point():
    log = LEAK_LOG.replace("int2_leak_1 = 2.000000e-02\n", "")
    fails(model_bench.int_leak_figures, log, block="int_leak", figure="int2_leak_K")


def test_int_leak_missing_swing():
    log = LEAK_LOG.replace("dv1_2 = 1.000000e-01\n", "")
    fails(model_bench.int_leak_figures, log, block="int_leak", figure="dv1_2")


def test_int_leak_without_points():
    log = "\n".join(line for line in LEAK_LOG.splitlines() if "_leak_" not in line)
    fails(model_bench.int_leak_figures, log, block="int_leak", figure="int1_leak_0")


@pytest.mark.parametrize("garble", ["nan", "inf", "4.0e-03x", "-"])
def test_int_leak_garbled(garble):
    log = LEAK_LOG.replace("int1_leak_1 = 4.000000e-03", f"int1_leak_1 = {garble}")
    fails(model_bench.int_leak_figures, log, block="int_leak", figure="int1_leak_1")


def test_int_leak_negative():
    log = LEAK_LOG.replace("int2_leak_2 = 4.400000e-02", "int2_leak_2 = -4.400000e-02")
    fails(model_bench.int_leak_figures, log, block="int_leak", figure="int2_leak_2")


def test_clock_widths():
    values = model_bench.clkbuf_figures(CLOCK_LOG)
    assert values == {"dac1_width_ps": 3120.0, "dac2_width_ps": 3130.0, "comp1_width_ps": 3110.0,
                      "comp2_width_ps": 3140.0}


def test_clock_width_missing_or_garbled():
    fails(model_bench.clkbuf_figures, CLOCK_LOG.replace("dac2_width_ps", "dac2_wide"),
          block="clkbuf", figure="dac2_width_ps")
    fails(model_bench.clkbuf_figures, CLOCK_LOG.replace("3.140000e+03", "nan"),
          block="clkbuf", figure="comp2_width_ps")
    fails(model_bench.clkbuf_figures, CLOCK_LOG.replace("3.120000e+03", "7.0e+03"),
          block="clkbuf", figure="dac1_width_ps")


def test_reference_figures():
    log = "tap_step_mv = 42.7\ncentre_tap_v = 0.641\ndac1_ua = 296.1\ndac2_ua = 98.7\n"
    assert model_bench.reference_figures(log)["dac1_ua"] == pytest.approx(296.1)
    fails(model_bench.reference_figures, log.replace("dac2_ua = 98.7", "dac2_ua = -98.7"),
          block="reference", figure="dac2_ua")


def test_trim_log_failure_names_the_block():
    fails(model_bench.trim_figures, "ugf0 = 1e7\nugf1 = garbage\n", "int2", block="trim_int2", figure="ugf")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
def write_sweep(path, rows):
    path.write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in rows))


def test_sweep_table(tmp_path):
    x = np.linspace(-0.3, 0.3, 61)
    write_sweep(tmp_path / "gm3_sweep.txt", zip(x, 13e-6 * x))
    found_x, found_y = model_bench.sweep_figures(tmp_path, "gm3", "gm3_sweep.txt", -0.3, 0.3)
    assert np.allclose(found_y, 13e-6 * x)


def test_sweep_table_faults(tmp_path):
    x = np.linspace(-0.3, 0.3, 61)
    fails(model_bench.sweep_figures, tmp_path, "gm3", "gm3_sweep.txt", -0.3, 0.3,
          block="gm3", figure="gm3_sweep.txt")
    write_sweep(tmp_path / "gm3_sweep.txt", zip(x[:-1], x[:-1]))
    fails(model_bench.sweep_figures, tmp_path, "gm3", "gm3_sweep.txt", -0.3, 0.3,
          block="gm3", figure="gm3_sweep.txt")
    write_sweep(tmp_path / "gm3_sweep.txt", zip(x, np.where(x > 0.1, np.nan, x)))
    fails(model_bench.sweep_figures, tmp_path, "gm3", "gm3_sweep.txt", -0.3, 0.3,
          block="gm3", figure="gm3_sweep.txt")
    write_sweep(tmp_path / "gm3_sweep.txt", zip(x + 0.05, x))
    fails(model_bench.sweep_figures, tmp_path, "gm3", "gm3_sweep.txt", -0.3, 0.3,
          block="gm3", figure="gm3_sweep.txt")


def test_noise_referral(tmp_path):
    # integrators: 40 nV/rtHz at the input, gain 8, 16 kOhm to a unit current
    # pair; meter: 10 pA/rtHz more in the pulse half, white
    hz = np.logspace(4, 8, 41)

    def write(name, columns):
        rows = zip(*columns)
        (tmp_path / name).write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))

    write("noise_core.txt", (hz, np.full(41, 40e-9)))
    write("gain_core.txt", (hz, np.full(41, 8.0), np.zeros(41)))
    write("current_core.txt", (hz, np.full(41, 32e3), np.zeros(41)))
    write("noise_rz.txt", (hz, np.full(41, 5e-12)))
    write("noise_pulse.txt", (hz, np.full(41, math.hypot(5e-12, 10e-12))))
    values = model_bench.noise_figures(tmp_path)
    # half of the white extra density, 50 pA^2/Hz, through 16 kOhm / 8
    pulse = 0.5 * (10e-12) ** 2 * (16e3 / 8.0) ** 2
    assert np.allclose(values["v2_hz"], (40e-9) ** 2 + pulse)
    assert values["gm1_ref_s"] == pytest.approx(0.5e-3)

    write("gain_core.txt", (hz[:-1], np.full(40, 8.0), np.zeros(40)))
    fails(model_bench.noise_figures, tmp_path, block="noise", figure="gain")


# ----------------------------------------------------------------------------
# Decision fit
# ----------------------------------------------------------------------------
def test_decision_fit_known_answer():
    overdrives = np.array([1e-4, 1e-3, 1e-2])
    times = 0.6 + 0.03 * np.log(1 / overdrives)
    fit = model_bench.decision_fit(overdrives, times, flash_clock_ns=0.6 + 0.03 * math.log(1 / 2e-5))
    assert fit["decision_t0_ns"] == pytest.approx(0.6)
    assert fit["decision_tau_ps"] == pytest.approx(30.0)
    assert fit["decision_overdrive_limit_v"] == pytest.approx(2e-5)


def test_decision_fit_faults():
    overdrives = [1e-4, 1e-3, 1e-2]
    fails(model_bench.decision_fit, overdrives, [0.7, 0.8, 0.9], 1.2, block="decision", figure="cmp_decision_ns")
    fails(model_bench.decision_fit, overdrives, [0.9, math.nan, 0.7], 1.2,
          block="decision", figure="cmp_decision_ns")
    fails(model_bench.decision_fit, [1e-3], [0.8], 1.2, block="decision", figure="cmp_decision_ns")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_bench_deck_takes_the_corner():
    text = model_bench.bench_deck(ROOT / "benches" / "gm1_hd3.sp", "/h/header.spice", "/h/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("* gm1_hd3.sp")
    assert not any(line.lower().startswith(".lib") for line in lines)
    assert not any("../ip/" in line for line in lines)
    assert lines.count('.include "/h/header.spice"') == 1
    assert lines.count('.include "/h/cells.spice"') == 1
    assert f'.include "{ROOT / "benches" / "core.inc"}"' in lines
    assert lines.index('.include "/h/header.spice"') < lines.index(f'.include "{ROOT / "benches" / "core.inc"}"')
    params = [line for line in lines if line.startswith(".param")]
    assert params and not any("vdd" in line for line in params)


def test_bench_deck_without_models(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("* bare\nr1 a 0 1k\n.end\n")
    fails(model_bench.bench_deck, deck, "h", "c", block="bare", figure="deck")


def test_bench_stops_on_a_block_fault(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise model_bench.BlockError("int_leak", "int2_leak_1", "missing from the log")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(model_bench, "measure", broken)
    assert model_bench.main([]) == 1
    captured = capsys.readouterr()
    assert "block int_leak, figure int2_leak_1: missing from the log" in captured.err
    assert "sndr_peak_db" not in captured.out
