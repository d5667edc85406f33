# ============================================================================
# test_dwa_reset.py  --  DWA reset test: counting and Icarus runs
# ============================================================================

import re
import shutil
from pathlib import Path

import pytest

import dwa_bench
import dwa_reset

ROOT = Path(__file__).resolve().parent.parent


def check_text(words, closing=True):
    lines = [f"chk {index} {sel} {dout}" for index, (sel, dout) in enumerate(words)]
    if closing:
        lines.append(f"end {len(words)}")
    return "\n".join(lines) + "\n"


KNOWN = [("0000000", "000"), ("0000111", "011"), ("1110000", "011"), ("1000011", "101")]


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

def test_known_outputs_count_zero():
    assert dwa_reset.count_unknown(check_text(KNOWN), len(KNOWN)) == 0


def test_every_unknown_bit_counts():
    words = list(KNOWN)
    words[1] = ("00x0111", "0z1")
    words[3] = ("xxxxxxx", "xxx")
    assert dwa_reset.count_unknown(check_text(words), len(words)) == 2 + 10


@pytest.mark.parametrize("text", [
    check_text(KNOWN, closing=False),
    check_text(KNOWN[:3]),
    check_text(KNOWN)[:30],
    "",
])
def test_short_output_fails(text):
    with pytest.raises(dwa_bench.BenchError):
        dwa_reset.count_unknown(text, len(KNOWN))


@pytest.mark.parametrize("bad", [
    "chk 2 000000 000",
    "chk 2 0000000 0001",
    "chk 2 00000q0 000",
    "chk 5 0000000 000",
])
def test_garbled_output_fails(bad):
    lines = check_text(KNOWN).splitlines()
    lines[2] = bad
    with pytest.raises(dwa_bench.BenchError):
        dwa_reset.count_unknown("\n".join(lines) + "\n", len(KNOWN))


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_rtl_leaves_no_unknown_output(tmp_path):
    output = dwa_reset.run_rtl(tmp_path)
    assert dwa_reset.count_unknown(output, dwa_reset.expected_checks()) == 0
    assert "chk 30 " in output


def test_pointer_without_reset_is_caught(tmp_path):
    text = (ROOT / "rtl" / "dwa.sv").read_text()
    broken = re.sub(r"^\s*pointer\s*<= 3'd0;\n", "", text, flags=re.M)
    assert broken.count("\n") == text.count("\n") - 1
    rtl = tmp_path / "dwa.sv"
    rtl.write_text(broken)
    output = dwa_reset.run_rtl(tmp_path, rtl=rtl)
    assert dwa_reset.count_unknown(output, dwa_reset.expected_checks()) > 1000


def test_missing_icarus_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert dwa_reset.main() != 0
    assert "unknown_outputs" not in capsys.readouterr().out
