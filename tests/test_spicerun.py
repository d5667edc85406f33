# ============================================================================
# test_spicerun.py  --  shared runs of identical decks
# ============================================================================

import os
import shutil

import pytest

import spicerun

DIVIDER = """* divider
.include "{cells}"
vs in 0 {volts}
xr in out 0 divider
.control
op
wrdata out.txt v(out)
print v(out)
.endc
.end
"""

CELLS = """* cells, {note}
.subckt divider a b c
r1 a b 1k
r2 b c 3k
.ends
"""


@pytest.fixture
def shared(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    monkeypatch.setattr(spicerun, "SHARED", tmp_path / "shared")
    return tmp_path


def write_cells(folder, note="first"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.spice"
    path.write_text(CELLS.format(note=note))
    return path


def deck(cells, volts=4.0):
    return DIVIDER.format(cells=cells, volts=volts)


def test_same_content_elsewhere_gives_same_key(shared):
    one = write_cells(shared / "a", "bench one")
    two = write_cells(shared / "b", "bench two")
    assert spicerun.deck_key(deck(one), shared) == spicerun.deck_key(deck(two), shared)


def test_any_change_gives_another_key(shared):
    cells = write_cells(shared / "a")
    assert spicerun.deck_key(deck(cells, 4.0), shared) != spicerun.deck_key(deck(cells, 2.0), shared)
    before = spicerun.deck_key(deck(cells), shared)
    cells.write_text(CELLS.format(note="first").replace("3k", "1k"))
    assert spicerun.deck_key(deck(cells), shared) != before


def test_second_bench_takes_a_copy(shared):
    first, second = shared / "first", shared / "second"
    log = spicerun.run(deck(write_cells(first, "one")), first, "divider", shared=True)
    assert "v(out) = 3" in log
    again = spicerun.start(deck(write_cells(second, "two")), second, "divider", shared=True)
    assert again.reused
    assert spicerun.finish(again) == log
    assert (second / "out.txt").read_text() == (first / "out.txt").read_text()
    assert float((second / "out.txt").read_text().split()[-1]) == pytest.approx(3.0)


def test_other_deck_runs_again(shared):
    first, second = shared / "first", shared / "second"
    spicerun.run(deck(write_cells(first)), first, "divider", shared=True)
    job = spicerun.start(deck(write_cells(second), 2.0), second, "divider", shared=True)
    assert not job.reused
    assert float(spicerun.finish(job).split("v(out) = ")[1].split()[0]) == pytest.approx(1.5)


def test_failed_run_leaves_nothing_to_reuse(shared):
    folder = shared / "broken"
    cells = write_cells(folder)
    broken = deck(cells).replace("xr in out 0 divider", "xr in out 0 nosuchcell")
    for _ in range(2):
        with pytest.raises(spicerun.SpiceError):
            spicerun.run(broken, folder, "broken", shared=True)
    assert not [entry for entry in os.listdir(spicerun.SHARED) if not entry.endswith((".lock", ".work"))]


def test_missing_include_fails(shared):
    with pytest.raises(FileNotFoundError):
        spicerun.deck_key(deck(shared / "absent.spice"), shared)


def test_relative_include_is_refused(shared):
    folder = shared / "relative"
    write_cells(folder)
    with pytest.raises(spicerun.SpiceError, match="relative"):
        spicerun.start(deck("cells.spice"), folder, "divider", shared=True)
