# ============================================================================
# test_dwa.py  --  DWA reference model and RTL against the rotation table
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import dwa_ref
import rawfile

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLE = CASES / "dwa_rotation.txt"
FIELDS = ("cycle", "pd", "therm", "n", "pointer", "sel", "next", "dout")


def load_table(path=TABLE):
    rows = []
    for line in path.read_text().splitlines():
        text = line.split("#", 1)[0].split()
        if not text:
            continue
        if len(text) != len(FIELDS):
            raise ValueError(f"{path}: row {text} has {len(text)} fields")
        row = dict(zip(FIELDS, text))
        for name in ("therm", "sel"):
            row[name] = int(row[name], 2)
        for name in ("cycle", "pd", "n", "pointer", "next", "dout"):
            row[name] = int(row[name])
        rows.append(row)
    return rows


def test_table_covers_the_special_cases():
    rows = load_table()
    counts = {row["n"] for row in rows}
    assert {0, 7} <= counts
    assert any(row["pointer"] + row["n"] > 7 and not row["pd"] for row in rows)
    assert any(bin(row["therm"] + 1).count("1") != 1 for row in rows)
    assert any(row["pd"] for row in rows)
    assert [row["cycle"] for row in rows] == list(range(len(rows)))


def test_reference_model_against_table():
    model = dwa_ref.Dwa()
    for row in load_table():
        cycle = model.step(row["therm"], pd=bool(row["pd"]))
        assert cycle.count == row["n"], row
        assert cycle.pointer == row["pointer"], row
        assert dwa_ref.bits(cycle.sel) == dwa_ref.bits(row["sel"]), row
        assert cycle.next_pointer == row["next"], row
        assert cycle.dout == row["dout"], row


def test_every_cell_is_used_evenly():
    rng = np.random.default_rng(3)
    model = dwa_ref.Dwa()
    uses = np.zeros(7, dtype=int)
    for count in rng.integers(0, 8, 2000):
        cycle = model.step(dwa_ref.thermometer(int(count)))
        uses += [cycle.sel >> cell & 1 for cell in range(7)]
        assert uses.max() - uses.min() <= 1


def test_clean_words_select_consecutive_cells():
    for pointer in range(7):
        for count in range(8):
            cells = {(pointer + offset) % 7 for offset in range(count)}
            want = sum(1 << cell for cell in cells)
            assert dwa_ref.rotate(dwa_ref.thermometer(count), pointer) == want


def test_rotation_moves_bits_upward_and_wraps_at_seven():
    assert dwa_ref.rotate(0b0000001, 1) == 0b0000010
    assert dwa_ref.rotate(0b1000000, 1) == 0b0000001
    assert dwa_ref.rotate(0b0001011, 2) == 0b0101100
    assert dwa_ref.rotate(0b1011111, 6) == 0b1101111


def test_model_rejects_bad_words():
    with pytest.raises(ValueError):
        dwa_ref.ones(1 << 7)
    with pytest.raises(ValueError):
        dwa_ref.selection(7, 1)
    with pytest.raises(ValueError):
        dwa_ref.rotate(1 << 7, 0)


# ----------------------------------------------------------------------------
# RTL in Icarus
# ----------------------------------------------------------------------------

def run_rtl(tmp_path, rows):
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog (iverilog, vvp) is not on PATH"

    vectors = tmp_path / "vectors.hex"
    with vectors.open("w") as handle:
        for row in rows:
            words = (row["pd"], row["therm"], row["pointer"], row["sel"], row["next"], row["dout"])
            handle.write(" ".join(f"{word:02x}" for word in words) + "\n")

    binary = tmp_path / "tb.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(binary), str(ROOT / "rtl" / "dwa.sv"),
                    str(CASES / "tb_dwa_rotation.sv")], check=True, capture_output=True, text=True)
    run = subprocess.run([vvp, "-n", str(binary), f"+vectors={vectors}", f"+rows={len(rows)}"],
                         capture_output=True, text=True, timeout=60)
    log = tmp_path / "tb.log"
    log.write_text(run.stdout + run.stderr)
    return rawfile.parse_log(log, ["cycles", "failures"]), run.stdout


def test_rtl_against_table(tmp_path):
    rows = load_table()
    values, output = run_rtl(tmp_path, rows)
    assert values["cycles"] == len(rows)
    assert values["failures"] == 0, output


def test_rtl_against_model_on_random_words(tmp_path):
    rng = np.random.default_rng(5)
    model = dwa_ref.Dwa()
    rows = []
    for index in range(200):
        therm = int(rng.integers(0, 128))
        pd = int(index % 67 == 40)
        cycle = model.step(therm, pd=bool(pd))
        rows.append({"pd": pd, "therm": therm, "pointer": cycle.pointer, "sel": cycle.sel,
                     "next": cycle.next_pointer, "dout": cycle.dout})
    values, output = run_rtl(tmp_path, rows)
    assert values["cycles"] == 200
    assert values["failures"] == 0, output


def test_rtl_bench_catches_a_wrong_row(tmp_path):
    rows = load_table()
    rows[10] = dict(rows[10], sel=rows[10]["sel"] ^ 0b0000100)
    values, _ = run_rtl(tmp_path, rows)
    assert values["failures"] == 1


def test_rtl_lints_clean():
    verilator = shutil.which("verilator")
    assert verilator, "Verilator is not on PATH"
    run = subprocess.run([verilator, "--lint-only", "-Wall", "-sv", "--top-module", "dwa_cosim",
                          str(ROOT / "benches" / "cosim" / "dwa_cosim.sv"), str(ROOT / "rtl" / "dwa.sv")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "%Warning" not in run.stderr, run.stderr
