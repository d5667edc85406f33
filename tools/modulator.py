#!/usr/bin/env python3
# ============================================================================
# modulator.py  --  whole-modulator transient from power-up
# ============================================================================
"""Trim search, then the transistor transient of the whole modulator.

Both supplies and vref ramp from 0 V within 50 ns with pd low and the clock
running; the input holds half-scale DC. Code n is the one taken at the n-th
rising clock edge; codes 65 to 128 give the DC error.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop      # noqa: E402
import rawfile   # noqa: E402
import spicerun  # noqa: E402
import waves     # noqa: E402

ROOT = spicerun.ROOT
PERIOD = 6.25e-9
RAMP = 50e-9
VREF = 0.60
VCM_IN = 0.90
FULL_SCALE = 0.30
FIRST, LAST = loop.WINDOW_FIRST, loop.WINDOW_LAST

SAVED = ["clk", "dout0", "dout1", "dout2", "xtop.ck",
         "xtop.v1p", "xtop.v1n", "xtop.v2p", "xtop.v2n", "xtop.t0", "xtop.t6",
         *(f"sel{k}" for k in range(7))]


def top_netlist():
    """The top level without its .include lines: the leaves come from the cell netlist."""
    text = (ROOT / "ip" / "hodrin.spice").read_text()
    return re.sub(r"(?im)^\.include.*$", "", text)


def trim_codes(folder, given):
    if given is not None:
        return given
    import trim
    return trim.search("int1", folder)["code"], trim.search("int2", folder)["code"]


def deck(header, netlist, top, vdd, vddd, trims, level, stop, step="100p", options="", probes=()):
    bits = {f"trim1_{b}": (trims[0] >> b) & 1 for b in range(2)} | {f"trim2_{b}": (trims[1] >> b) & 1 for b in range(2)}
    trim_sources = "\n".join(f"vt_{name} {name}_s 0 pwl(0 0 {RAMP} {bit * vddd})\nrt_{name} {name}_s {name} 1k"
                             for name, bit in bits.items())
    therm = " ".join(f"therm{k}" for k in range(7))
    sel = " ".join(f"sel{k}" for k in range(7))
    digital_in = " ".join(f"d_therm{k}" for k in reversed(range(7)))
    digital_out = " ".join(f"d_sel{k}" for k in reversed(range(7)))
    saved = " ".join(f"v({name})" for name in [*SAVED, *probes])
    half = level * FULL_SCALE / 2
    return f"""* modulator transient, half-scale DC from power-up
.include "{header}"
.include "{netlist}"
{top}

* supplies and reference ramp from 0 V within 50 ns
vdda  vdda_s 0 pwl(0 0 {RAMP} {vdd})
rdda  vdda_s vdda 0.5
vddd  vddd_s 0 pwl(0 0 {RAMP} {vddd})
rddd  vddd_s vddd 0.5
vref  vref_s 0 pwl(0 0 {RAMP} {VREF})
rref  vref_s vref 1k

* 160 MHz clock, 50 ps edges, rising edge n centred on n T
vclk  clk_s 0 pulse(0 {vddd} {PERIOD - 25e-12} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rclk  clk_s clk 50
vpd   pd 0 0

* half-scale DC input through the driver's impedance
vinp  inp_s 0 {VCM_IN + half}
vinn  inn_s 0 {VCM_IN - half}
rinp  inp_s inp 50
rinn  inn_s inn 50

* trim codes
{trim_sources}

* the modulator
xtop  vdda 0 vddd 0 inp inn vref clk pd trim1_0 trim1_1 trim2_0 trim2_1
+     {therm}
+     {sel} ckl hodrin

* DWA logic: adc_bridge 0.2 ns + d_cosim 0.7 ns + half of the 0.2 ns dac_bridge edge = 1.0 ns.
* d_cosim posts only the last of several output updates made inside one analog
* timestep, so flash bits that arrive a few ps apart lose their sel updates.
* The flash word therefore enters the logic at one instant, sampled 1.1 ns after
* the logic clock's rising edge reaches the bench's bridges.
abridge_in [pd ckl] [d_pd d_ckl] logic_in
abridge_th [{" ".join(f"therm{k}" for k in reversed(range(7)))}] [{" ".join(f"d_raw{k}" for k in reversed(range(7)))}] logic_in
astrobe    d_ckl d_strobe strobe
{chr(10).join(f"asample{k}   d_raw{k} d_strobe NULL NULL d_therm{k} NULL sample" for k in reversed(range(7)))}
adwa       [d_pd d_ckl {digital_in}] [d_dout2 d_dout1 d_dout0 {digital_out}] dwa_logic
abridge_out [d_dout2 d_dout1 d_dout0 {digital_out}] [dout2 dout1 dout0 {" ".join(f"sel_l{k}" for k in reversed(range(7)))}] logic_out
.model logic_in  adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.2n fall_delay=0.2n)
.model strobe    d_buffer(rise_delay=1.1n fall_delay=1.1n)
.model sample    d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model dwa_logic d_cosim(simulation="{ROOT}/build/cosim/dwa_cosim.so" delay=0.7n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise=0.2n t_fall=0.2n)
{chr(10).join(f"rsel{k} sel_l{k} sel{k} 1k" for k in range(7))}
{chr(10).join(f"cdout{k} dout{k} 0 5f" for k in range(3))}

{options}
.control
set num_threads=1
set filetype=binary
save {saved} i(vdda) i(vddd)
tran {step} {stop}
write modulator.raw {saved} i(vdda) i(vddd)
.endc
.end
"""


def figures(plot, vdd, vddd, level):
    t = plot.scale
    edges = np.arange(1, LAST + 1) * PERIOD
    # dout moves about 1.3 ns after the falling edge that follows edge n
    at = edges + 0.5 * PERIOD + 2.2e-9
    codes = waves.codes(t, [plot["v(dout0)"], plot["v(dout1)"], plot["v(dout2)"]], at, vddd / 2)
    chosen = codes[FIRST - 1:LAST]
    start, stop = FIRST * PERIOD, LAST * PERIOD

    supply = -(plot["i(vdda)"] * vdd + plot["i(vddd)"] * vddd)
    v1p, v1n, v2p, v2n = (plot[f"v(xtop.{name})"] for name in ("v1p", "v1n", "v2p", "v2n"))
    sel = [plot[f"v(sel{k})"] for k in range(7)]
    margins = waves.setup_margins(t, sel, plot["v(xtop.ck)"], vddd / 2, start, stop)
    widths = waves.low_widths(t, plot["v(xtop.ck)"], vddd / 2, start, stop)
    taps = waves.average(t, plot["v(xtop.t6)"] - plot["v(xtop.t0)"], start, stop)
    values = {
        "mean_code": float(np.mean(chosen)),
        "dc_error_pct_fs": loop.dc_error_pct(chosen, target=level),
        "power_mw": waves.average(t, supply, start, stop) * 1e3,
        "v1_cm_pp_mv": waves.peak_to_peak(t, (v1p + v1n) / 2, start, stop) * 1e3,
        "v2_cm_pp_mv": waves.peak_to_peak(t, (v2p + v2n) / 2, start, stop) * 1e3,
        "v1_min_v": min(waves.window(t, v, start, stop)[1].min() for v in (v1p, v1n)),
        "v1_max_v": max(waves.window(t, v, start, stop)[1].max() for v in (v1p, v1n)),
        "v2_min_v": min(waves.window(t, v, start, stop)[1].min() for v in (v2p, v2n)),
        "v2_max_v": max(waves.window(t, v, start, stop)[1].max() for v in (v2p, v2n)),
        "tap_step_mv": taps / 3 * 1e3,
        "pulse_width_ps": float(np.mean(widths)) * 1e12,
        "sel_margin_ns": float(margins.min()) * 1e9 if margins.size else float("nan"),
    }
    return codes, values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--trim", type=int, nargs=2, metavar=("TRIM1", "TRIM2"), help="skip the search")
    parser.add_argument("--level", type=float, default=0.5, help="DC input in FS")
    parser.add_argument("--cycles", type=int, default=LAST + 2)
    parser.add_argument("--step", default="100p", help="print step, which also caps the time step")
    # reltol 1e-4 doubled the CPU time of the 130 cycles past the 12 minutes allowed
    parser.add_argument("--options", default=".option reltol=1e-3")
    parser.add_argument("--probe", nargs="*", default=[], help="more nodes to save")
    arguments = parser.parse_args(argv)

    folder = spicerun.work_folder("modulator")
    vdd, vddd = spicerun.supply()
    trims = trim_codes(folder, arguments.trim)
    header = spicerun.header(folder)
    netlist = spicerun.netlist(folder)
    text = deck(header, netlist, top_netlist(), vdd, vddd, trims, arguments.level, arguments.cycles * PERIOD,
                arguments.step, arguments.options, arguments.probe)

    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spicerun.run(text, folder, "modulator")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began
    plot = rawfile.read(folder / "modulator.raw")
    codes, values = figures(plot, vdd, vddd, arguments.level)

    print(f"corner {spicerun.corner_name()}, trim codes {trims[0]} {trims[1]}")
    print("codes 1 to 128: " + "".join(str(code) for code in codes))
    print(f"trim1 = {trims[0]}")
    print(f"trim2 = {trims[1]}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"transient_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
