#!/usr/bin/env python3
# ============================================================================
# dwa_reset.py  --  reset test of the DWA logic in Icarus
# ============================================================================
"""Unknown bits of sel and dout after pd, from Icarus's all-unknown start.

The clocks are held low through the first part of power-down, as clkbuf
holds them, so only pd's own edge can clear the registers there.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dwa_bench import RTL, ROOT, BenchError, compile_bench, simulate  # noqa: E402

SEED = 20261221
STOPPED_CHECKS = 16
HELD_CYCLES = 4
FIRST_CYCLES = 200
PULSE_CYCLES = 3
SECOND_CYCLES = 100
CHECKS_A_CYCLE = 4

# ----------------------------------------------------------------------------
# Testbench
# ----------------------------------------------------------------------------
# Cycles as in the DWA bench: inputs at 0.30 ns, ckf rises at 1.20 ns, clk
# falls at 3.125 ns and ckf at 4.325 ns. Outputs are read at 0.60, 2.50, 3.60
# and 6.00 ns. pd falls at 2.00 ns the first time and 5.50 ns the second, and
# rises at 4.00 ns for the second pulse, clear of every clock edge.
TESTBENCH = """\
// tb_dwa_reset.sv, written by tools/dwa_reset.py
`timescale 1ns / 1ps

module tb_dwa_reset;

    logic       clk;
    logic       clk_flash;
    logic       pd;
    logic [6:0] therm;
    logic [6:0] sel;
    logic [2:0] dout;

    int seed;
    int checks = 0;
    int stopped, held, first, pulse, second;

    dwa dut (.clk(clk), .clk_flash(clk_flash), .pd(pd), .therm(therm), .sel(sel), .dout(dout));

    task automatic check();
        $display("chk %0d %b %b", checks, sel, dout);
        checks++;
    endtask

    function automatic logic [6:0] word();
        return 7'($urandom(seed));
    endfunction

    // one clock cycle; pd takes pd_level at pd_at ns, with a known word there
    task automatic cycle(input logic known, input logic pd_level, input real pd_at);
        clk = 1'b1;
        #0.30 therm = known ? word() : 7'bx;
        #0.30 check();
        #0.60 clk_flash = 1'b1;
        if (pd_at > 1.20 && pd_at < 2.50) begin
            #(pd_at - 1.20) pd = pd_level;
            therm = word();
            #(2.50 - pd_at) check();
        end else begin
            #1.30 check();
        end
        #0.625 clk = 1'b0;
        #0.475 check();
        if (pd_at > 3.60 && pd_at < 4.325) begin
            #(pd_at - 3.60) pd = pd_level;
            #(4.325 - pd_at) clk_flash = 1'b0;
        end else begin
            #0.725 clk_flash = 1'b0;
        end
        if (pd_at > 4.325 && pd_at < 6.00) begin
            #(pd_at - 4.325) pd = pd_level;
            therm = word();
            #(6.00 - pd_at) check();
        end else begin
            #1.675 check();
        end
        #0.25;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed) || !$value$plusargs("stopped=%d", stopped)
            || !$value$plusargs("held=%d", held) || !$value$plusargs("first=%d", first)
            || !$value$plusargs("pulse=%d", pulse) || !$value$plusargs("second=%d", second)) begin
            $display("error: missing plusargs");
            $finish(1);
        end

        // power-down from an unknown start, clocks held low
        #1.0 pd = 1'b1;
        #0.5 clk = 1'b0;
        clk_flash = 1'b0;
        for (int k = 0; k < stopped; k++)
            #1.0 check();
        #2.0;

        // clocks running, word unknown, then release with a known word
        for (int k = 0; k < held; k++)
            cycle(1'b0, 1'b1, 0.0);
        cycle(1'b0, 1'b0, 2.00);
        for (int k = 0; k < first; k++)
            cycle(1'b1, 1'b0, 0.0);

        // second pulse with the clocks running
        cycle(1'b1, 1'b1, 4.00);
        for (int k = 0; k < pulse; k++)
            cycle(1'b0, 1'b1, 0.0);
        cycle(1'b0, 1'b0, 5.50);
        for (int k = 0; k < second; k++)
            cycle(1'b1, 1'b0, 0.0);

        $display("end %0d", checks);
        $finish(0);
    end

endmodule
"""

CHECK = re.compile(r"^chk (\d+) ([01xz]{7}) ([01xz]{3})$")


def expected_checks():
    cycles = HELD_CYCLES + 1 + FIRST_CYCLES + 1 + PULSE_CYCLES + 1 + SECOND_CYCLES
    return STOPPED_CHECKS + CHECKS_A_CYCLE * cycles


def count_unknown(text, checks):
    """Unknown bits of sel and dout over all check points; short or garbled output raises."""
    unknown = 0
    seen = 0
    closed = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("chk"):
            match = CHECK.match(line)
            if not match or closed:
                raise BenchError(f"garbled check line: {line!r}")
            if int(match.group(1)) != seen:
                raise BenchError(f"check {match.group(1)} where check {seen} was due")
            unknown += sum(bit in "xz" for bit in match.group(2) + match.group(3))
            seen += 1
        elif line.startswith("end"):
            if line != f"end {checks}":
                raise BenchError(f"closing line {line!r} where 'end {checks}' was due")
            closed = True
        elif line.startswith("error"):
            raise BenchError(f"testbench: {line}")
    if not closed or seen != checks:
        raise BenchError(f"{seen} of {checks} check points, closing line {'read' if closed else 'missing'}")
    return unknown


def run_rtl(folder, rtl=RTL):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tb_dwa_reset.sv"
    bench.write_text(TESTBENCH)
    image = compile_bench(folder, [rtl, bench], bench.name)
    arguments = [f"+seed={SEED}", f"+stopped={STOPPED_CHECKS}", f"+held={HELD_CYCLES}",
                 f"+first={FIRST_CYCLES}", f"+pulse={PULSE_CYCLES}", f"+second={SECOND_CYCLES}"]
    return simulate(folder, image, arguments, "dwa_reset_sim.log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic" / "dwa_reset"))
    try:
        unknown = count_unknown(run_rtl(folder), expected_checks())
    except BenchError as error:
        print(f"dwa_reset: {error}", file=sys.stderr)
        return 1
    print(f"check_points = {expected_checks()}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
