#!/usr/bin/env python3
# ============================================================================
# model_match.py  --  model against transistors on one sine
# ============================================================================
"""The whole modulator on transistors and the model, on the same sine and corner.

Both run from power-up on a -3 dBFS sine of one whole period over the
compared window. The figure is the continuous rms of v1p - v1n over the
same whole cycles on both sides.
"""

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import model        # noqa: E402
import model_bench  # noqa: E402
import modulator    # noqa: E402
import rawfile      # noqa: E402
import spicerun     # noqa: E402
import waves        # noqa: E402

AMPLITUDE_DBFS = -3.0
SETTLE = 64
COMPARED = 64
FREQUENCY_HZ = 1.0 / (COMPARED * modulator.PERIOD)


def transistor_rms(plot, first, last):
    """Continuous rms of v1p - v1n between the rising edges first and last, in volts."""
    t = plot.scale
    v1 = plot["v(xtop.v1p)"] - plot["v(xtop.v1n)"]
    return math.sqrt(waves.average(t, v1 ** 2, first * modulator.PERIOD, last * modulator.PERIOD))


def swing_error_pct(model_rms, transistor_rms_v):
    if not (math.isfinite(model_rms) and math.isfinite(transistor_rms_v)) or transistor_rms_v <= 0:
        raise ValueError(f"unusable rms figures {model_rms!r} and {transistor_rms_v!r}")
    return 100.0 * abs(model_rms - transistor_rms_v) / transistor_rms_v


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--options", default=".option reltol=1e-3",
                        help="simulator options of the transient, as the modulator bench's")
    arguments = parser.parse_args(argv)

    folder = spicerun.work_folder("model_match")
    corner_name = spicerun.corner_name()
    vdd, vddd = spicerun.supply()
    header = spicerun.header(folder)
    netlist = spicerun.netlist(folder)

    # The trims come first, so the transistors take the model's own codes, and
    # the other block runs go beside the transient.
    runs = model_bench.block_runs(folder / "blocks")
    trim_names = ("trim_int1", "trim_int2")
    try:
        results = model_bench.run_blocks({name: runs[name] for name in trim_names})
        trims = model_bench.trim_codes(results)
    except model_bench.BlockError as error:
        print(f"model_match: {error}", file=sys.stderr)
        return 1

    cycles = SETTLE + COMPARED
    amplitude = 10.0 ** (AMPLITUDE_DBFS / 20.0)
    text = modulator.deck(header, netlist, modulator.top_netlist(), vdd, vddd, trims, 0.0,
                          (cycles + 2) * modulator.PERIOD, options=arguments.options,
                          sine=(amplitude, FREQUENCY_HZ), corner=corner_name)
    transient = spicerun.start(text, folder, "model_match")
    try:
        try:
            results |= model_bench.run_blocks({name: run for name, run in runs.items() if name not in trim_names})
            corner, _ = model_bench.corner_from(results)
        except model_bench.BlockError as error:
            print(f"model_match: {error}", file=sys.stderr)
            return 1
        spicerun.finish(transient)
    finally:
        transient.stop()
    plot = rawfile.read(folder / "modulator.raw")
    measured = transistor_rms(plot, SETTLE, cycles)

    start = time.process_time()
    behaviour = model.Model(corner.parameters())
    u = model.sine(model.dbfs_to_volts(AMPLITUDE_DBFS), FREQUENCY_HZ, 0.0, cycles, behaviour.steps)
    result = behaviour.run(u)
    modelled = result.v1_rms(SETTLE, cycles)
    model_cpu = time.process_time() - start

    # transistor code n is taken at rising edge n, the model's code j at edge j
    codes = modulator.read_codes(plot, vddd, cycles)[SETTLE - 1:cycles - 1]
    modelled_codes = result.codes[SETTLE:cycles]
    print(f"corner {corner_name}, trim codes {trims[0]} {trims[1]}")
    print("transistors: " + "".join(str(code) for code in codes))
    print("model:       " + "".join(str(code) for code in modelled_codes))
    print(f"input_dbfs = {AMPLITUDE_DBFS:g}")
    print(f"input_mhz = {FREQUENCY_HZ / 1e6:.6g}")
    print(f"cycles_compared = {COMPARED}")
    print(f"v1_rms_transistors_mv = {measured * 1e3:.4f}")
    print(f"v1_rms_model_mv = {modelled * 1e3:.4f}")
    print(f"swing_error_pct = {swing_error_pct(modelled, measured):.3f}")
    print(f"mean_code_transistors = {np.mean(codes):.4f}")
    print(f"mean_code_model = {np.mean(modelled_codes):.4f}")
    print(f"transient_cpu_s = {transient.cpu_s:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
