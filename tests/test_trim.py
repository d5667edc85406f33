# ============================================================================
# test_trim.py  --  trim search arithmetic and failure paths
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import spicerun  # noqa: E402
import trim  # noqa: E402


# ----------------------------------------------------------------------------
# Nominal frequencies
# ----------------------------------------------------------------------------
def test_nominal_frequencies():
    assert trim.nominal_hz("int1") == pytest.approx(8.027e6, rel=1e-3)
    assert trim.nominal_hz("int2") == pytest.approx(40.81e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Code pick
# ----------------------------------------------------------------------------
def test_pick_closest_rising():
    assert trim.pick([6.0e6, 6.9e6, 7.9e6, 9.1e6], 8.0e6) == 2


def test_pick_closest_falling():
    assert trim.pick([9.1e6, 7.9e6, 6.9e6, 6.0e6], 8.0e6) == 1


def test_pick_uses_relative_error():
    # 7.4 MHz is 7.5% low and 8.7 MHz is 8.75% high, so the lower one wins
    assert trim.pick([7.4e6, 8.7e6], 8.0e6) == 0
    assert trim.pick([8.7e6, 7.4e6], 8.0e6) == 1


def test_pick_rejects_bad_values():
    with pytest.raises(ValueError):
        trim.pick([], 8.0e6)
    with pytest.raises(ValueError):
        trim.pick([8.0e6, math.nan], 8.0e6)
    with pytest.raises(ValueError):
        trim.pick([8.0e6, -1.0], 8.0e6)


def test_error_pct():
    assert trim.error_pct(8.8e6, 8.0e6) == pytest.approx(10.0)
    assert trim.error_pct(7.2e6, 8.0e6) == pytest.approx(10.0)


# ----------------------------------------------------------------------------
# Deck and log
# ----------------------------------------------------------------------------
def test_deck_sets_code_bits():
    text = trim.deck("int1", "header.spice", "cells.spice")
    assert "vref0 pd 0 0 0 0 op0 on0" in text
    assert "vref1 pd vddd 0 vddd 0 op1 on1" in text
    assert "vref2 pd 0 vddd 0 vddd op2 on2" in text
    assert "vref3 pd vddd vddd vddd vddd op3 on3" in text
    assert text.count("hodrin_core") == len(trim.CODES)


def test_deck_loads_both_integrators():
    text = trim.deck("int2", "header.spice", "cells.spice")
    assert f'.include "{trim.FIXTURE}"' in text
    assert text.count("flash_idle") == len(trim.CODES)
    assert "xrw0  wp0 wn0 0 rppd" in text


def test_deck_takes_each_stage_alone():
    # a swapped pair of nodes would report Gm2's figure for the first integrator
    first = trim.deck("int1", "header.spice", "cells.spice")
    second = trim.deck("int2", "header.spice", "cells.spice")
    assert "let ugf2 = 1e+06 / imag((v(ip2) - v(in2)) / (v(op2) - v(on2)))" in first
    assert "let ugf2 = 1e+06 / imag((v(op2) - v(on2)) / (v(wp2) - v(wn2)))" in second


def test_parse_reads_all_codes():
    log = "ugf0 = 7.0e6\nugf1 = 8.0e6\nugf2 = 9.1e6\nugf3 = 1.03e7\n"
    assert trim.parse(log) == [7.0e6, 8.0e6, 9.1e6, 1.03e7]


def test_parse_missing_code_raises():
    with pytest.raises(spicerun.SpiceError):
        trim.parse("ugf0 = 7.0e6\nugf1 = 8.0e6\nugf3 = 1.03e7\n")


def test_parse_garbled_value_raises():
    with pytest.raises(spicerun.SpiceError):
        trim.parse("ugf0 = 7.0e6\nugf1 = nan\nugf2 = 9.1e6\nugf3 = 1.03e7\n")


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
def test_search_picks_and_reports(monkeypatch, tmp_path):
    monkeypatch.setattr(trim, "simulate", lambda block, folder: [6.6e6, 7.3e6, 8.3e6, 9.4e6])
    result = trim.search("int1", tmp_path)
    assert result["code"] == 2
    assert result["ugf_hz"] == 8.3e6
    assert result["untrimmed_hz"] == 7.3e6
    assert result["nominal_hz"] == pytest.approx(trim.nominal_hz("int1"))


def test_failed_simulation_raises(monkeypatch, tmp_path):
    def broken(deck, folder, stem, shared=False):
        raise spicerun.SpiceError("ngspice exited with 1")

    monkeypatch.setenv("HODRIN_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(spicerun, "run", broken)
    with pytest.raises(spicerun.SpiceError):
        trim.search("int1", tmp_path)


def test_command_exits_non_zero_on_failure(monkeypatch, tmp_path):
    def broken(block, folder):
        raise spicerun.SpiceError("timestep too small")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "simulate", broken)
    with pytest.raises(spicerun.SpiceError):
        trim.main(["trim.py", "ugf"])
