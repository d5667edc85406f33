#!/usr/bin/env python3
# ============================================================================
# power.py  --  supply power of each block in the running modulator
# ============================================================================
"""Power of each top-level instance, from a short modulator transient.

The top level is copied with a 0 V meter between each instance's supply pin
and the supply net, so the loop runs as in the modulator bench, and each
meter's current is averaged over whole cycles once the loop has started.
The DWA logic is not on these supplies: its power is the flow's estimate.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import modulator  # noqa: E402
import rawfile    # noqa: E402
import spicerun   # noqa: E402
import waves      # noqa: E402

SUPPLIES = ("vdda", "vddd")
CYCLES = 48
FIRST = 32

# blocks of the datasheet's table, by instance name
GROUPS = [
    ("bias and V-to-I", r"xbias|xvtoi"),
    ("Gm1", r"xgm1"),
    ("Gm3", r"xgm3"),
    ("Gm2", r"xgm2"),
    ("DAC1 compensation and dump buffer", r"xpc1|xdb1"),
    ("DAC2 compensation and dump buffer", r"xpc2|xdb2"),
    ("flash comparators", r"xcmp\d"),
    ("flash clock", r"xfck"),
    ("clock buffer", r"xclk"),
    ("retiming", r"xrt\d"),
]


class PowerError(RuntimeError):
    """The top level cannot be metered or a meter's current is missing."""


def metered_top(text):
    """The top subcircuit with a meter on every instance's supply pins.

    Returns the new text and a list of (instance, supply) pairs, one a meter.
    """
    lines = text.splitlines()
    out, meters, index = [], [], 0
    inside = False
    while index < len(lines):
        line = lines[index]
        index += 1
        word = line.strip().lower()
        if word.startswith(".subckt hodrin"):
            inside = True
        elif word.startswith(".ends"):
            if inside:
                out += [f"vm_{name}_{supply} {supply} {supply}_{name} 0" for name, supply in meters]
            inside = False
        if not inside or not word.startswith("x"):
            out.append(line)
            continue
        statement = [line]
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            statement.append(lines[index])
            index += 1
        name = line.split()[0].lower()
        for supply in SUPPLIES:
            pattern = re.compile(rf"(?<=\s){supply}(?=\s|$)", re.I)
            if any(pattern.search(part) for part in statement):
                statement = [pattern.sub(f"{supply}_{name}", part) for part in statement]
                meters.append((name, supply))
        out += statement
    if not meters:
        raise PowerError("no instance of the top level uses vdda or vddd")
    return "\n".join(out) + "\n", meters


def group_of(name):
    for label, pattern in GROUPS:
        if re.fullmatch(pattern, name):
            return label
    return None


def table(powers):
    """Sum of each group's power, in mW; an instance in no group fails."""
    sums = {label: 0.0 for label, _ in GROUPS}
    for (name, supply), milliwatts in powers.items():
        label = group_of(name)
        if label is None:
            raise PowerError(f"instance {name} on {supply} belongs to no block of the table")
        sums[label] += milliwatts
    return sums


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--level", type=float, default=0.5, help="DC input in FS")
    parser.add_argument("--trim", type=int, nargs=2, default=(1, 1), metavar=("TRIM1", "TRIM2"))
    arguments = parser.parse_args(argv)

    folder = spicerun.work_folder("power")
    vdd, vddd = spicerun.supply()
    header = spicerun.header(folder)
    netlist = spicerun.netlist(folder)
    top, meters = metered_top(modulator.top_netlist())
    corner = spicerun.corner_name()
    text = modulator.deck(header, netlist, top, vdd, vddd, tuple(arguments.trim), arguments.level,
                          (CYCLES + 2) * modulator.PERIOD, options=".option reltol=1e-3", corner=corner)
    # a source inside the top level is v.xtop.NAME to the simulator
    currents = [f"v.xtop.vm_{name}_{supply}#branch" for name, supply in meters]
    saved = "v(clk) " + " ".join(currents)
    text = re.sub(r"(?m)^save .*$", f"save {saved}", text)
    text = re.sub(r"(?m)^write modulator\.raw .*$", f"write power.raw {saved}", text)
    spicerun.run(text, folder, "power")
    plot = rawfile.read(folder / "power.raw")

    t = plot.scale
    start, stop = FIRST * modulator.PERIOD, CYCLES * modulator.PERIOD
    powers = {}
    for (name, supply), current in zip(meters, currents):
        vector = f"i(v.xtop.vm_{name}_{supply})"
        if vector not in plot:
            raise PowerError(f"{vector} is not in power.raw")
        volts = vdd if supply == "vdda" else vddd
        powers[(name, supply)] = waves.average(t, plot[vector], start, stop) * volts * 1e3
    sums = table(powers)
    print(f"corner {corner}, level {arguments.level:g} FS, trim codes {arguments.trim[0]} {arguments.trim[1]}, "
          f"cycles {FIRST} to {CYCLES}")
    for label, milliwatts in sums.items():
        print(f"{label:36s} {milliwatts:8.3f} mW")
    print(f"analog_mw = {sum(p for (n, s), p in powers.items() if s == 'vdda'):.4f}")
    print(f"digital_mw = {sum(p for (n, s), p in powers.items() if s == 'vddd'):.4f}")
    print(f"total_mw = {sum(powers.values()):.4f}")
    print(f"logic_estimate_mw = {modulator.LOGIC_POWER_MW:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
