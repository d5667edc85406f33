#!/usr/bin/env python3
# ============================================================================
# dwa_bench.py  --  self-checking Icarus bench of the DWA logic
# ============================================================================
"""Icarus run of rtl/dwa.sv against tools/dwa_ref.py, cycle by cycle.

The testbench only drives and records; the comparison is made here, so that
it can be tested on records of known content.
"""

import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dwa_ref  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "dwa.sv"

RANDOM_SEED = 20261221
RANDOM_CYCLES = 20000
BUBBLE_SHARE = 0.25
PD_START_SHARE = 0.005
PD_LONGEST = 3
SHOWN = 5

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
# One cycle of 6.25 ns from clk's rising edge: inputs move at 0.30 ns, ckf
# rises at 1.20 ns, sel is read at 2.90 ns, clk falls at 3.125 ns, and sel and
# dout are read again at 6.00 ns. pd pulses start and end at 0.30 ns.
TESTBENCH = """\
// tb_dwa_bench.sv, written by tools/dwa_bench.py
`timescale 1ns / 1ps

module tb_dwa_bench;

    localparam int MAX_CYCLES = 1 << 20;

    logic       clk = 1'b1;
    logic       clk_flash = 1'b0;
    logic       pd = 1'b0;
    logic [6:0] therm = 7'd0;
    logic [6:0] sel;
    logic [2:0] dout;
    logic [6:0] sel_high;

    logic [7:0] vectors [0:MAX_CYCLES - 1];
    string      path;
    int         cycles;

    dwa dut (.clk(clk), .clk_flash(clk_flash), .pd(pd), .therm(therm), .sel(sel), .dout(dout));

    initial begin
        if (!$value$plusargs("vectors=%s", path) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("error: missing +vectors or +cycles");
            $finish(1);
        end
        $readmemh(path, vectors, 0, cycles - 1);

        // pd rises after time zero, because a value set at time zero is no edge
        #1 pd = 1'b1;
        #2 pd = 1'b0;
        #7;
        for (int cycle = 0; cycle < cycles; cycle++) begin
            clk = 1'b1;
            #0.30 pd = vectors[cycle][7];
            therm = vectors[cycle][6:0];
            #0.90 clk_flash = 1'b1;
            #1.70 sel_high = sel;
            #0.225 clk = 1'b0;
            #1.20 clk_flash = 1'b0;
            #1.675 $display("rec %0d %b %b %b %b %b", cycle, pd, therm, sel_high, sel, dout);
            #0.25;
        end
        $display("end %0d", cycles);
        $finish(0);
    end

endmodule
"""

RECORD = re.compile(r"^rec (\d+) ([01xz]) ([01xz]{7}) ([01xz]{7}) ([01xz]{7}) ([01xz]{3})$")


class BenchError(RuntimeError):
    """The bench could not run, or its output cannot be read."""


@dataclass
class Record:
    cycle: int
    pd: str
    therm: str
    sel_high: str
    sel_low: str
    dout: str


@dataclass
class Mismatch:
    cycle: int
    pd: int
    therm: int
    sel: int
    dout: int
    record: Record

    def __str__(self):
        return (f"cycle {self.cycle}: pd {self.pd} therm {dwa_ref.bits(self.therm)}, "
                f"expected sel {dwa_ref.bits(self.sel)} dout {self.dout:03b}, "
                f"got sel {self.record.sel_high} then {self.record.sel_low} dout {self.record.dout}")


# ----------------------------------------------------------------------------
# Vectors
# ----------------------------------------------------------------------------
def sweep():
    """Every flash word from every pointer, each led in by a clean word that sets the pointer."""
    vectors = []
    pointer = 0
    for target in range(dwa_ref.CELLS):
        for word in range(1 << dwa_ref.CELLS):
            step = (target - pointer) % dwa_ref.CELLS
            vectors.append((0, dwa_ref.thermometer(step)))
            vectors.append((0, word))
            pointer = (target + dwa_ref.ones(word)) % dwa_ref.CELLS
    return vectors


def random_run(seed=RANDOM_SEED, cycles=RANDOM_CYCLES):
    """Clean words with bubbles and pd pulses of one to PD_LONGEST cycles, from a fixed seed."""
    chance = random.Random(seed)
    vectors = []
    held = 0
    for _ in range(cycles):
        if held == 0 and chance.random() < PD_START_SHARE:
            held = chance.randint(1, PD_LONGEST)
        if chance.random() < BUBBLE_SHARE:
            word = chance.randrange(1 << dwa_ref.CELLS)
        else:
            word = dwa_ref.thermometer(chance.randint(0, dwa_ref.CELLS))
        vectors.append((int(held > 0), word))
        held = max(held - 1, 0)
    return vectors


def expect(vectors):
    """Reference model cycles for (pd, therm) pairs, from reset."""
    model = dwa_ref.Dwa()
    return [model.step(therm, pd=bool(pd)) for pd, therm in vectors]


def sweep_pairs(vectors, cycles):
    """(pointer, word) pairs met outside pd."""
    return {(cycle.pointer, therm) for (pd, therm), cycle in zip(vectors, cycles) if not pd}


def write_vectors(path, vectors):
    path.write_text("".join(f"{(pd << 7) | therm:02x}\n" for pd, therm in vectors))


def write_expected(path, vectors, cycles):
    lines = ["# expected cycles from tools/dwa_ref.py: cycle pd therm pointer sel dout"]
    for index, ((pd, therm), cycle) in enumerate(zip(vectors, cycles)):
        lines.append(f"{index} {pd} {dwa_ref.bits(therm)} {cycle.pointer} "
                     f"{dwa_ref.bits(cycle.sel)} {cycle.dout}")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def icarus():
    """Paths of iverilog and vvp."""
    tools = [shutil.which("iverilog"), shutil.which("vvp")]
    if not all(tools):
        raise BenchError("Icarus Verilog (iverilog, vvp) is not on PATH")
    return tools


def compile_bench(folder, sources, name):
    """Compile sources with the testbench text in name; returns the vvp image."""
    iverilog, _ = icarus()
    image = folder / f"{Path(name).stem}.vvp"
    run = subprocess.run([iverilog, "-g2012", "-o", str(image), *map(str, sources)],
                         capture_output=True, text=True)
    (folder / f"{Path(name).stem}_compile.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed:\n{run.stdout}{run.stderr}")
    return image


def simulate(folder, image, arguments, log_name):
    """Run a compiled image; returns its standard output."""
    _, vvp = icarus()
    run = subprocess.run([vvp, "-n", str(image), *arguments], capture_output=True, text=True,
                         cwd=folder)
    (folder / log_name).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")
    return run.stdout


def run_rtl(folder, vectors, rtl=RTL):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tb_dwa_bench.sv"
    bench.write_text(TESTBENCH)
    stimulus = folder / "dwa_bench_vectors.hex"
    write_vectors(stimulus, vectors)
    image = compile_bench(folder, [rtl, bench], bench.name)
    return simulate(folder, image, [f"+vectors={stimulus.name}", f"+cycles={len(vectors)}"],
                    "dwa_bench_sim.log")


# ----------------------------------------------------------------------------
# Records and comparison
# ----------------------------------------------------------------------------
def parse_records(text, cycles):
    """Records of cycles 0 .. cycles-1 and the closing line; anything short or garbled raises."""
    records = []
    closed = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("rec"):
            if closed:
                raise BenchError(f"record after the closing line: {line!r}")
            match = RECORD.match(line)
            if not match:
                raise BenchError(f"garbled record: {line!r}")
            cycle = int(match.group(1))
            if cycle != len(records):
                raise BenchError(f"record of cycle {cycle} where cycle {len(records)} was due")
            records.append(Record(cycle, *match.group(2, 3, 4, 5, 6)))
        elif line.startswith("end"):
            if line != f"end {cycles}":
                raise BenchError(f"closing line {line!r} where 'end {cycles}' was due")
            closed = True
        elif line.startswith("error"):
            raise BenchError(f"testbench: {line}")
    if not closed:
        raise BenchError(f"no closing line after {len(records)} of {cycles} records")
    if len(records) != cycles:
        raise BenchError(f"{len(records)} records for {cycles} cycles")
    return records


def compare(records, vectors, cycles):
    """Cycles whose sel (read twice) or dout differ from the model."""
    if not len(records) == len(vectors) == len(cycles):
        raise BenchError(f"{len(records)} records, {len(vectors)} vectors, {len(cycles)} model cycles")
    mismatches = []
    for record, (pd, therm), cycle in zip(records, vectors, cycles):
        if record.pd != str(pd) or record.therm != dwa_ref.bits(therm):
            raise BenchError(f"cycle {record.cycle} applied pd {record.pd} therm {record.therm}, "
                             f"not pd {pd} therm {dwa_ref.bits(therm)}")
        sel = dwa_ref.bits(cycle.sel)
        if record.sel_high != sel or record.sel_low != sel or record.dout != f"{cycle.dout:03b}":
            mismatches.append(Mismatch(record.cycle, pd, therm, cycle.sel, cycle.dout, record))
    return mismatches


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------
def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic" / "dwa_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def main():
    folder = work_folder()
    swept = sweep()
    vectors = swept + random_run()
    cycles = expect(vectors)
    write_expected(folder / "dwa_bench_expected.txt", vectors, cycles)

    pairs = sweep_pairs(swept, cycles[:len(swept)])
    try:
        if len(pairs) != dwa_ref.CELLS << dwa_ref.CELLS:
            raise BenchError(f"the sweep meets {len(pairs)} (pointer, word) pairs, not 896")
        output = run_rtl(folder, vectors)
        mismatches = compare(parse_records(output, len(vectors)), vectors, cycles)
    except BenchError as error:
        print(f"dwa_bench: {error}", file=sys.stderr)
        return 1

    print(f"cycles = {len(vectors)}")
    print(f"sweep_pairs = {len(pairs)}")
    print(f"pd_cycles = {sum(pd for pd, _ in vectors)}")
    print(f"bubble_words = {sum(1 for _, therm in vectors if (therm + 1) & therm)}")
    for mismatch in mismatches[:SHOWN]:
        print(f"mismatch {mismatch}")
    print(f"failures = {len(mismatches)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
