# ============================================================================
# test_dwa_bench.py  --  DWA bench: vectors, records and comparison
# ============================================================================

import shutil
from pathlib import Path

import pytest

import dwa_bench
import dwa_ref

ROOT = Path(__file__).resolve().parent.parent


def record_text(vectors, cycles, change=None):
    """Testbench output as the model would have it; change(index, fields) edits one record."""
    lines = []
    for index, ((pd, therm), cycle) in enumerate(zip(vectors, cycles)):
        sel = dwa_ref.bits(cycle.sel)
        fields = [str(index), str(pd), dwa_ref.bits(therm), sel, sel, f"{cycle.dout:03b}"]
        if change:
            change(index, fields)
        lines.append("rec " + " ".join(fields))
    lines.append(f"end {len(vectors)}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def small():
    vectors = [(0, 0b0000111), (0, 0b0001011), (1, 0b1111111), (0, 0b0111111), (0, 0b0000001)]
    return vectors, dwa_bench.expect(vectors)


def failures(text, vectors, cycles):
    return len(dwa_bench.compare(dwa_bench.parse_records(text, len(vectors)), vectors, cycles))


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_known_good_record_gives_no_failure(small):
    vectors, cycles = small
    assert failures(record_text(vectors, cycles), vectors, cycles) == 0


@pytest.mark.parametrize("field", [3, 4, 5])
def test_one_planted_mismatch_gives_one_failure(small, field):
    vectors, cycles = small

    def flip(index, fields):
        if index == 3:
            fields[field] = ("1" if fields[field][0] == "0" else "0") + fields[field][1:]

    assert failures(record_text(vectors, cycles, flip), vectors, cycles) == 1


def test_unknown_bit_is_a_failure(small):
    vectors, cycles = small

    def unknown(index, fields):
        if index == 1:
            fields[5] = "x" + fields[5][1:]

    assert failures(record_text(vectors, cycles, unknown), vectors, cycles) == 1


def test_expected_words_of_the_small_case(small):
    _, cycles = small
    assert [dwa_ref.bits(cycle.sel) for cycle in cycles] == \
        ["0000111", "1011000", "0000000", "0111111", "1000000"]
    assert [cycle.dout for cycle in cycles] == [3, 3, 0, 6, 1]


@pytest.mark.parametrize("cut", [
    lambda text: text.replace(text.splitlines()[-1] + "\n", ""),
    lambda text: "\n".join(text.splitlines()[:2]) + "\n",
    lambda text: text[:len(text) // 2],
    lambda text: "",
])
def test_short_output_fails(small, cut):
    vectors, cycles = small
    with pytest.raises(dwa_bench.BenchError):
        failures(cut(record_text(vectors, cycles)), vectors, cycles)


@pytest.mark.parametrize("edit", [
    lambda index, fields: fields.__setitem__(3, "00001110"),
    lambda index, fields: fields.__setitem__(4, "01x2000"),
    lambda index, fields: fields.__setitem__(0, str(index + 1)),
    lambda index, fields: fields.pop(),
])
def test_garbled_record_fails(small, edit):
    vectors, cycles = small

    def once(index, fields):
        if index == 2:
            edit(index, fields)

    with pytest.raises(dwa_bench.BenchError):
        failures(record_text(vectors, cycles, once), vectors, cycles)


def test_inputs_out_of_step_fail(small):
    vectors, cycles = small

    def shift(index, fields):
        if index == 4:
            fields[2] = "0000011"

    with pytest.raises(dwa_bench.BenchError):
        failures(record_text(vectors, cycles, shift), vectors, cycles)


def test_closing_line_with_wrong_count_fails(small):
    vectors, cycles = small
    text = record_text(vectors, cycles).replace(f"end {len(vectors)}", f"end {len(vectors) + 1}")
    with pytest.raises(dwa_bench.BenchError):
        failures(text, vectors, cycles)


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------

def test_sweep_meets_every_word_from_every_pointer():
    vectors = dwa_bench.sweep()
    cycles = dwa_bench.expect(vectors)
    pairs = dwa_bench.sweep_pairs(vectors, cycles)
    assert pairs == {(pointer, word) for pointer in range(7) for word in range(128)}
    assert len(vectors) == 2 * 7 * 128


def test_random_run_is_fixed_and_holds_bubbles_and_pulses():
    first = dwa_bench.random_run()
    assert first == dwa_bench.random_run()
    assert len(first) >= 20000
    pulses = sum(1 for (pd, _), (before, _) in zip(first[1:], first) if pd and not before)
    bubbles = sum(1 for _, therm in first if (therm + 1) & therm)
    assert pulses >= 50
    assert bubbles >= 2000


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def test_rtl_passes_the_sweep(tmp_path):
    vectors = dwa_bench.sweep() + dwa_bench.random_run(cycles=500)
    cycles = dwa_bench.expect(vectors)
    output = dwa_bench.run_rtl(tmp_path, vectors)
    assert failures(output, vectors, cycles) == 0


def test_rotation_the_wrong_way_is_caught(tmp_path):
    text = (ROOT / "rtl" / "dwa.sv").read_text()
    wrong = text.replace("{flash[5:0], flash[6]}", "{flash[0], flash[6:1]}")
    assert wrong != text
    rtl = tmp_path / "dwa.sv"
    rtl.write_text(wrong)
    vectors = dwa_bench.sweep()
    cycles = dwa_bench.expect(vectors)
    assert failures(dwa_bench.run_rtl(tmp_path, vectors, rtl=rtl), vectors, cycles) > 100


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "dwa.sv"
    rtl.write_text((ROOT / "rtl" / "dwa.sv").read_text().replace("endmodule", ""))
    with pytest.raises(dwa_bench.BenchError):
        dwa_bench.run_rtl(tmp_path, [(0, 1)], rtl=rtl)


def test_missing_icarus_fails_without_a_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(shutil, "which", lambda name: None)
    assert dwa_bench.main() != 0
    assert "failures" not in capsys.readouterr().out


def test_command_prints_zero_failures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dwa_bench.main() == 0
    out = capsys.readouterr().out
    assert "failures = 0\n" in out
    assert "sweep_pairs = 896\n" in out
    assert (tmp_path / "dwa_bench_vectors.hex").is_file()
