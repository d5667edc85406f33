# ============================================================================
# test_rawfile.py  --  raw-file reader and log parser
# ============================================================================

import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np
import pytest

import rawfile

DECK = Path(__file__).resolve().parent / "cases" / "rawfile_rc.sp"


def written_cases():
    """The raw files of the small RC deck, written by ngspice for this session."""
    folder = Path(tempfile.mkdtemp(prefix="rawfile_cases_"))
    shutil.copy(DECK, folder)
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    names = [f"rc_{kind}_{form}.raw" for kind in ("tran", "ac") for form in ("binary", "ascii")]
    if done.returncode != 0 or not all((folder / name).is_file() for name in names):
        raise RuntimeError(f"ngspice did not write the raw-file cases:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return folder


CASES = written_cases()
TAU = 1e3 * 1e-12


@pytest.mark.parametrize("name", ["rc_tran_binary.raw", "rc_tran_ascii.raw"])
def test_transient(name):
    plot = rawfile.read(CASES / name)
    assert plot.name == "Transient Analysis"
    assert plot.scale_name == "time"
    assert not plot.complex
    time = plot.scale
    assert time[0] == 0.0 and abs(time[-1] - 3e-9) < 1e-15
    ramp = time <= 1e-9
    assert np.allclose(plot["v(in)"][ramp], time[ramp] / 1e-9, atol=1e-9)
    assert np.allclose(plot["V(IN)"][~ramp], 1.0)
    # the RC answer to a 1 ns ramp
    t = time[ramp]
    expected = (t - TAU * (1 - np.exp(-t / TAU))) / 1e-9
    assert np.allclose(plot["v(out)"][ramp], expected, atol=2e-3)


def test_binary_and_ascii_agree():
    for kind in ("tran", "ac"):
        binary = rawfile.read(CASES / f"rc_{kind}_binary.raw")
        ascii_ = rawfile.read(CASES / f"rc_{kind}_ascii.raw")
        assert binary.variables == ascii_.variables
        for name in binary.variables:
            assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=0)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac(name):
    plot = rawfile.read(CASES / name)
    assert plot.complex
    assert plot.scale_name == "frequency"
    frequency = plot.scale
    assert not np.iscomplexobj(frequency)
    assert np.allclose(frequency, np.logspace(6, 9, 7), rtol=1e-9)
    expected = 1 / (1 + 2j * np.pi * frequency * TAU)
    assert np.allclose(plot["v(out)"], expected, rtol=1e-9)


def test_unknown_name_and_plot():
    plot = rawfile.read(CASES / "rc_ac_binary.raw")
    with pytest.raises(KeyError):
        plot["v(nowhere)"]
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "rc_ac_binary.raw", plot=1)
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(CASES / "rc_ac_binary.raw", plot="Noise Spectral Density Curves")


def test_two_plots_in_one_file(tmp_path):
    joined = tmp_path / "joined.raw"
    joined.write_bytes((CASES / "rc_tran_binary.raw").read_bytes() + (CASES / "rc_ac_ascii.raw").read_bytes())
    plots = rawfile.read_all(joined)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert rawfile.read(joined, "ac analysis").complex


def garble(tmp_path, source, change):
    content = (CASES / source).read_bytes()
    path = tmp_path / f"garbled_{source}"
    path.write_bytes(change(content))
    return path


def set_bytes(content, offset, value):
    return content[:offset] + value + content[offset + len(value):]


GARBLES = {
    "binary cut short": ("rc_tran_binary.raw", lambda c: c[:-20], "truncated"),
    "binary cut in header": ("rc_tran_binary.raw", lambda c: c[:200], "header"),
    "ascii cut short": ("rc_tran_ascii.raw", lambda c: c[:-200], "truncated"),
    "ascii non-number": ("rc_tran_ascii.raw", lambda c: c.replace(b"1.000000000000000e+00", b"1.00000x000000000e+00", 1), "not a number"),
    "ascii point index": ("rc_tran_ascii.raw", lambda c: c.replace(b"\n 3\t", b"\n 4\t", 1), "garbled"),
    "point count": ("rc_tran_binary.raw", lambda c: c.replace(b"No. Points: 62", b"No. Points: 6x"), "whole number"),
    "variable count": ("rc_tran_binary.raw", lambda c: c.replace(b"No. Variables: 3", b"No. Variables: 4"), "variable"),
    "no flags": ("rc_ac_binary.raw", lambda c: c.replace(b"Flags: complex\n", b""), "flags"),
    "nan in data": ("rc_tran_binary.raw", lambda c: set_bytes(c, len(c) - 8, np.array([np.nan]).tobytes()), "NaN"),
    "binary noise": ("rc_tran_binary.raw", lambda c: bytes(range(256)) * 4, "header"),
}


@pytest.mark.parametrize("case", sorted(GARBLES))
def test_garbled_files_raise(tmp_path, case):
    source, change, problem = GARBLES[case]
    path = garble(tmp_path, source, change)
    with pytest.raises(rawfile.RawFileError) as error:
        rawfile.read(path)
    assert str(path) in str(error.value)
    assert problem.lower() in error.value.problem.lower()


def test_missing_and_empty_files_raise(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="missing"):
        rawfile.read(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(empty)
    blank = tmp_path / "blank.raw"
    blank.write_text("\n\n  \n")
    with pytest.raises(rawfile.RawFileError, match="empty"):
        rawfile.read(blank)


LOG = """\
Circuit: test
sel_delay_ns        =  1.000000e+00 targ=  4.10e-09 trig=  3.10e-09
rotation_ok = 1
 pulse_width_ps = -3.5e+00
note: something = else
"""


def test_log_values():
    values = rawfile.parse_log("run.log", ["sel_delay_ns", "ROTATION_OK", "pulse_width_ps"], text=LOG)
    assert values == {"sel_delay_ns": 1.0, "ROTATION_OK": 1.0, "pulse_width_ps": -3.5}


def test_log_problems_raise(tmp_path):
    with pytest.raises(rawfile.LogError, match="no value for missing_ns"):
        rawfile.parse_log("run.log", ["sel_delay_ns", "missing_ns"], text=LOG)
    with pytest.raises(rawfile.LogError, match="not a number"):
        rawfile.parse_log("run.log", ["delay"], text="delay = failed\n")
    with pytest.raises(rawfile.LogError, match="not a number"):
        rawfile.parse_log("run.log", ["delay"], text="delay =\n")
    with pytest.raises(rawfile.LogError, match="not a number"):
        rawfile.parse_log("run.log", ["delay"], text="delay = nan\n")
    with pytest.raises(rawfile.LogError, match="twice"):
        rawfile.parse_log("run.log", ["delay"], text="delay = 1\ndelay = 2\n")
    with pytest.raises(rawfile.LogError, match="missing"):
        rawfile.parse_log(tmp_path / "absent.log", ["delay"])
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert rawfile.parse_log(path, ["rotation_ok"]) == {"rotation_ok": 1.0}
