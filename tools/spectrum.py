#!/usr/bin/env python3
# ============================================================================
# spectrum.py  --  output spectrum of the transistors and the model
# ============================================================================
"""Sine into the whole modulator from power-up; SNDR, HD2 and HD3 of its codes,
with the model on the same stimulus and corner beside them.

Each harmonic is printed beside the noise of the bins around it, so a
harmonic can be told from the floor it sits on. A record of 512 codes holds
16 in-band bins, so its SNDR is a draw: the model gives the spread of the
same record's SNDR over start phases, against which the transistors' figure
is read.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import loop         # noqa: E402
import model        # noqa: E402
import model_bench  # noqa: E402
import modulator    # noqa: E402
import rawfile      # noqa: E402
import sndr         # noqa: E402
import spicerun     # noqa: E402

PHASES = 20


def report(name, result):
    lines = [f"{name}_sndr_db = {result.sndr_db:.2f}"]
    for order in (2, 3):
        lines.append(f"{name}_hd{order}_dbc = {result.harmonics_dbc[order]:.2f}")
        lines.append(f"{name}_hd{order}_floor_dbc = {result.floors_dbc[order]:.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--amplitude", type=float, default=-6.0, help="sine in dBFS")
    parser.add_argument("--points", type=int, default=512, help="codes in the record")
    parser.add_argument("--signal-cycles", type=int, default=5, help="sine periods in the record, prime")
    parser.add_argument("--settle", type=int, default=64, help="codes dropped after power-up")
    parser.add_argument("--phases", type=int, default=PHASES, help="start phases of the model's spread")
    parser.add_argument("--options", default="",
                        help="simulator options of the transient; none keeps the header's")
    parser.add_argument("--trim", type=int, nargs=2, metavar=("TRIM1", "TRIM2"),
                        help="trim codes of the transistors in place of the model's search")
    parser.add_argument("--codes", type=Path,
                        help="codes.txt of an earlier transistor run on the same stimulus, in place of the transient")
    parser.add_argument("--no-model", action="store_true", help="transistors only; needs --trim")
    parser.add_argument("--no-transistors", action="store_true", help="model only")
    arguments = parser.parse_args(argv)
    if arguments.no_model and not arguments.trim:
        parser.error("--no-model needs the transistors' trim codes (--trim)")
    if arguments.no_model and arguments.no_transistors:
        parser.error("nothing to run")

    # HD3 must fall in band to be judged
    band = arguments.points // (2 * loop.OSR)
    if not sndr.DC_BINS + sndr.SIGNAL_SIDE <= arguments.signal_cycles <= band - sndr.SIGNAL_SIDE:
        parser.error(f"signal bin {arguments.signal_cycles} lies outside the band of {arguments.points} points")
    if 3 * arguments.signal_cycles > band:
        parser.error(f"the third harmonic of bin {arguments.signal_cycles} lies beyond the band edge, bin {band}")

    folder = spicerun.work_folder("spectrum")
    corner_name = spicerun.corner_name()
    vdd, vddd = spicerun.supply()
    header = spicerun.header(folder)
    netlist = spicerun.netlist(folder)
    total = arguments.settle + arguments.points
    frequency = arguments.signal_cycles / (arguments.points * modulator.PERIOD)
    amplitude = 10.0 ** (arguments.amplitude / 20.0)

    # block runs of the model, which also give the trim codes
    corner = None
    if not arguments.no_model:
        try:
            corner, _, _ = model_bench.measure(folder / "blocks")
        except model_bench.BlockError as error:
            print(f"spectrum: {error}", file=sys.stderr)
            return 1
    trims = tuple(arguments.trim) if arguments.trim else (corner.code1, corner.code2)
    lines = []

    # transistors, code n at rising edge n
    cpu = None
    if arguments.no_transistors:
        pass
    elif arguments.codes is None:
        text = modulator.deck(header, netlist, modulator.top_netlist(), vdd, vddd, trims, 0.0,
                              (total + 2) * modulator.PERIOD, options=arguments.options,
                              sine=(amplitude, frequency), corner=corner_name)
        transient = spicerun.start(text, folder, "spectrum")
        try:
            spicerun.finish(transient)
        finally:
            transient.stop()
        cpu = transient.cpu_s
        codes = modulator.read_codes(rawfile.read(folder / "modulator.raw"), vddd, total)
        np.savetxt(folder / "codes.txt", codes, fmt="%d")
    else:
        codes = np.loadtxt(arguments.codes, dtype=int)
        if codes.ndim != 1 or codes.size != total or np.any((codes < 0) | (codes > 7)):
            raise SystemExit(f"spectrum: {arguments.codes} does not hold {total} codes of 0 to 7")
    if not arguments.no_transistors:
        measured = sndr.sndr(loop.code_to_y(codes[arguments.settle:]), arguments.signal_cycles, loop.OSR,
                             harmonics=(2, 3))
        lines += [f"transistors from {'this run' if arguments.codes is None else arguments.codes}, "
                  f"trim codes {trims[0]} {trims[1]}", *report("transistors", measured)]

    # the model on the same stimulus, its code j at rising edge j
    if corner is not None:
        parameters = corner.parameters()
        behaviour = model.Model(parameters)
        u = model.sine(model.dbfs_to_volts(arguments.amplitude), frequency, 0.0, total + 1, behaviour.steps)
        modelled_codes = behaviour.run(u).codes[1:total + 1]
        np.savetxt(folder / "model_codes.txt", modelled_codes, fmt="%d")
        modelled = sndr.sndr(loop.code_to_y(modelled_codes[arguments.settle:]), arguments.signal_cycles,
                             loop.OSR, harmonics=(2, 3))
        lines += [f"model trim codes {corner.code1} {corner.code2}, noise a .noise estimate",
                  *report("model", modelled)]

        # the transistors' transient has no device noise, so the spread is also given without it
        quiet = corner.parameters(tuple(name for name in model.IMPAIRMENTS if name != "noise"))
        for name, chosen in (("model", parameters), ("model_quiet", quiet)):
            spread = model.sndr_spread(chosen, arguments.amplitude, frequency, arguments.points,
                                       phases=arguments.phases, settle=arguments.settle)
            lines += [f"{name}_spread_min_db = {spread['min']:.2f}",
                      f"{name}_spread_mean_db = {spread['mean']:.2f}",
                      f"{name}_spread_max_db = {spread['max']:.2f}"]
        lines.append(f"model_spread_phases = {arguments.phases}")

    print(f"corner {corner_name}")
    print(f"input_dbfs = {arguments.amplitude:g}")
    print(f"input_mhz = {frequency / 1e6:.6g}")
    print(f"points = {arguments.points}")
    for line in lines:
        print(line)
    if cpu is not None:
        print(f"transient_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
