#!/usr/bin/env python3
# ============================================================================
# spectrum.py  --  output spectrum of the whole modulator on transistors
# ============================================================================
"""Sine into the whole modulator from power-up; SNDR, HD2 and HD3 of its codes.

Each harmonic is printed beside the noise of the bins around it, so a
harmonic can be told from the floor it sits on.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop       # noqa: E402
import modulator  # noqa: E402
import rawfile    # noqa: E402
import sndr       # noqa: E402
import spicerun   # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--amplitude", type=float, default=-6.0, help="sine in dBFS")
    parser.add_argument("--points", type=int, default=512, help="codes in the record")
    parser.add_argument("--signal-cycles", type=int, default=5, help="sine periods in the record, prime")
    parser.add_argument("--settle", type=int, default=64, help="codes dropped after power-up")
    parser.add_argument("--trim", type=int, nargs=2, metavar=("TRIM1", "TRIM2"), help="skip the search")
    parser.add_argument("--options", default=".option reltol=1e-3")
    arguments = parser.parse_args(argv)

    # HD3 must fall in band to be judged
    band = arguments.points // (2 * loop.OSR)
    if not sndr.DC_BINS + sndr.SIGNAL_SIDE <= arguments.signal_cycles <= band - sndr.SIGNAL_SIDE:
        parser.error(f"signal bin {arguments.signal_cycles} lies outside the band of {arguments.points} points")
    if 3 * arguments.signal_cycles > band:
        parser.error(f"the third harmonic of bin {arguments.signal_cycles} lies beyond the band edge, bin {band}")

    folder = spicerun.work_folder("spectrum")
    vdd, vddd = spicerun.supply()
    trims = modulator.trim_codes(folder, arguments.trim)
    header = spicerun.header(folder)
    netlist = spicerun.netlist(folder)
    total = arguments.settle + arguments.points
    frequency = arguments.signal_cycles / (arguments.points * modulator.PERIOD)
    amplitude = 10.0 ** (arguments.amplitude / 20.0)
    text = modulator.deck(header, netlist, modulator.top_netlist(), vdd, vddd, trims, 0.0,
                          (total + 2) * modulator.PERIOD, options=arguments.options,
                          sine=(amplitude, frequency))

    transient = spicerun.start(text, folder, "spectrum")
    spicerun.finish(transient)
    cpu = transient.cpu_s
    codes = modulator.read_codes(rawfile.read(folder / "modulator.raw"), vddd, total)
    np.savetxt(folder / "codes.txt", codes, fmt="%d")
    record = loop.code_to_y(codes[arguments.settle:])
    result = sndr.sndr(record, arguments.signal_cycles, loop.OSR, harmonics=(2, 3))

    print(f"corner {spicerun.corner_name()}, trim codes {trims[0]} {trims[1]}")
    print(f"input_dbfs = {arguments.amplitude:g}")
    print(f"input_mhz = {frequency / 1e6:.6g}")
    print(f"points = {arguments.points}")
    print(f"sndr_db = {result.sndr_db:.2f}")
    for order in (2, 3):
        print(f"hd{order}_dbc = {result.harmonics_dbc[order]:.2f}")
        print(f"hd{order}_floor_dbc = {result.floors_dbc[order]:.2f}")
    print(f"transient_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
