#!/usr/bin/env python3
# ============================================================================
# plots.py  --  datasheet figures from sign-off and spectrum runs
# ============================================================================
"""Draws the datasheet's curves from the files that a run left behind.

    sndr    SNDR against input amplitude, the model bench's sweep at each corner
    spectrum  output spectra of make spectrum, transistors and model

Every PNG carries the run it was drawn from in its metadata and its title.
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import loop  # noqa: E402
import sndr  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
SWEEP = re.compile(r"^sndr_at_(m?)(\d+)dbfs_db = (\S+)$", re.M)
SPEC_SNDR_DB = 57.0
DPI = 100


class PlotError(RuntimeError):
    """A run's files are missing or unreadable."""


def sweep_curve(log_text, source):
    """Amplitudes in dBFS and SNDR in dB, ascending, from a model bench log."""
    points = sorted((-float(value) if sign else float(value), float(db))
                    for sign, value, db in SWEEP.findall(log_text))
    if len(points) < 3:
        raise PlotError(f"{source} holds {len(points)} sweep points, not a model bench sweep")
    amplitudes, values = zip(*points)
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{source} holds an unreadable SNDR")
    return np.array(amplitudes), np.array(values)


def code_spectrum(codes, settle, signal_cycles):
    """Hann-windowed spectrum of the codes after settle, in dBFS, and the record's SNDR."""
    y = loop.code_to_y(np.asarray(codes)[settle:])
    power = sndr.power_spectrum(y)
    full_scale = (y.size / 4.0) ** 2            # a full-scale sine's bin under the Hann window
    result = sndr.sndr(y, signal_cycles, loop.OSR, harmonics=(2, 3))
    return 10 * np.log10(power / full_scale + 1e-30), result


def save(figure, path, run):
    figure.savefig(path, dpi=DPI, metadata={"Software": "tools/plots.py", "Source": run})
    plt.close(figure)


def draw_sndr(run_folder, out):
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for corner in CORNERS:
        log = Path(run_folder) / "spec" / "model" / corner / "command.log"
        if not log.exists():
            raise PlotError(f"no model bench log at {log}")
        amplitudes, values = sweep_curve(log.read_text(), log)
        axes.plot(amplitudes, values, marker="o", markersize=3, label=corner)
    axes.axhline(SPEC_SNDR_DB, color="grey", linestyle="--", linewidth=1, label="57 dB")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 5 MHz (dB)")
    axes.set_title("SNDR against amplitude, model with block runs", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, out, str(run_folder))


SIDES = {"transistors": "codes.txt", "model": "model_codes.txt"}


def draw_spectrum(spectrum_folder, corners, settle, signal_cycles, out, sides=tuple(SIDES)):
    figure, panels = plt.subplots(len(corners), 1, figsize=(6.4, 2.4 * len(corners)), sharex=True,
                                  squeeze=False)
    for axes, corner in zip(panels[:, 0], corners):
        for side, colour in zip(sides, ("C0", "C1")):
            path = Path(spectrum_folder) / corner / SIDES[side]
            if not path.exists():
                raise PlotError(f"no {SIDES[side]} at {path}")
            codes = np.loadtxt(path, dtype=int)
            dbfs, result = code_spectrum(codes, settle, signal_cycles)
            bins = np.arange(dbfs.size) / codes[settle:].size * 160.0
            axes.plot(bins, dbfs, color=colour, linewidth=0.8, label=f"{side}, SNDR {result.sndr_db:.1f} dB")
        axes.axvline(5.0, color="grey", linestyle="--", linewidth=1)
        axes.set_xscale("log")
        axes.set_ylim(-120, 5)
        axes.set_ylabel("dBFS")
        axes.set_title(corner, fontsize=9)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7, loc="lower right")
    panels[-1, 0].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    save(figure, out, str(spectrum_folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="figure", required=True)
    one = sub.add_parser("sndr")
    one.add_argument("run", type=Path, help="sign-off folder, build/signoff/hodrin")
    one.add_argument("out", type=Path)
    two = sub.add_parser("spectrum")
    two.add_argument("run", type=Path, help="make spectrum folder, build/run/spectrum")
    two.add_argument("out", type=Path)
    two.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ss_cold"])
    two.add_argument("--settle", type=int, default=64)
    two.add_argument("--signal-cycles", type=int, default=5)
    two.add_argument("--sides", nargs="+", choices=list(SIDES), default=list(SIDES))
    arguments = parser.parse_args(argv)
    try:
        if arguments.figure == "sndr":
            draw_sndr(arguments.run, arguments.out)
        else:
            draw_spectrum(arguments.run, arguments.corners, arguments.settle, arguments.signal_cycles,
                          arguments.out, arguments.sides)
    except (PlotError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
