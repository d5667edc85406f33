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
DECISION_OVERDRIVE = 1e-3
DECISION_CYCLES = 10
DECISION_FIRST = 4

SAVED = ["clk", "dout0", "dout1", "dout2", "xtop.ck",
         "xtop.v1p", "xtop.v1n", "xtop.v2p", "xtop.v2n", "xtop.t0", "xtop.t3", "xtop.t6",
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


def deck(header, netlist, top, vdd, vddd, trims, level, stop, step="100p", options="", probes=(), sine=None):
    bits = {f"trim1_{b}": (trims[0] >> b) & 1 for b in range(2)} | {f"trim2_{b}": (trims[1] >> b) & 1 for b in range(2)}
    trim_sources = "\n".join(f"vt_{name} {name}_s 0 pwl(0 0 {RAMP} {bit * vddd})\nrt_{name} {name}_s {name} 1k"
                             for name, bit in bits.items())
    therm = " ".join(f"therm{k}" for k in range(7))
    sel = " ".join(f"sel{k}" for k in range(7))
    digital_in = " ".join(f"d_therm{k}" for k in reversed(range(7)))
    digital_out = " ".join(f"d_sel{k}" for k in reversed(range(7)))
    saved = " ".join(f"v({name})" for name in [*SAVED, *probes])
    if sine is None:
        half = level * FULL_SCALE / 2
        inputs = (f"* DC input of {level:g} FS through the driver's impedance\n"
                  f"vinp  inp_s 0 {VCM_IN + half}\nvinn  inn_s 0 {VCM_IN - half}")
    else:
        amplitude, frequency = sine
        half = amplitude * FULL_SCALE / 2
        inputs = (f"* sine of {amplitude:g} FS peak at {frequency:g} Hz through the driver's impedance\n"
                  f"vinp  inp_s 0 sin({VCM_IN} {half} {frequency})\nvinn  inn_s 0 sin({VCM_IN} {-half} {frequency})")
    return f"""* modulator transient from power-up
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

{inputs}
rinp  inp_s inp 50
rinn  inn_s inn 50

* trim codes
{trim_sources}

* the modulator
xtop  vdda 0 vddd 0 inp inn vref clk pd trim1_0 trim1_1 trim2_0 trim2_1
+     {therm}
+     {sel} ckl ckf hodrin

* DWA logic: adc_bridge 0.2 ns + d_cosim 0.7 ns + half of the 0.2 ns dac_bridge edge = 1.0 ns.
* The logic registers the flash word on ckf, the delayed clock from clkbuf.
abridge_in [pd ckl ckf] [d_pd d_ckl d_ckf] logic_in
abridge_th [{" ".join(f"therm{k}" for k in reversed(range(7)))}] [{digital_in}] logic_in
adwa       [d_pd d_ckl d_ckf {digital_in}] [d_dout2 d_dout1 d_dout0 {digital_out}] dwa_logic
abridge_out [d_dout2 d_dout1 d_dout0 {digital_out}] [dout2 dout1 dout0 {" ".join(f"sel_l{k}" for k in reversed(range(7)))}] logic_out
.model logic_in  adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=0.2n fall_delay=0.2n)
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


def decision_deck(header, netlist, vdd, vddd, cycles=DECISION_CYCLES):
    """The flash on the real ladder and clock, with v2 held 1 mV from the centre threshold.

    v2 is one pair of nodes with C2 on each side under all seven comparators,
    as in the modulator. The overdrive changes sign every two cycles, so the
    centre comparator flips on every second edge, its slowest case. The centre
    threshold is zero by symmetry, so 1 mV is the overdrive it sees.
    """
    half = DECISION_OVERDRIVE / 2
    comparators = "\n".join(f"xcmp{k} vddd 0 ckc v2p v2n t{k} t{6 - k} q{k} qb{k} comparator\ncq{k}  q{k} 0 2f"
                            for k in range(7))
    saved = "v(clk) v(ckf) v(q3)"
    return f"""* flash decision at 1 mV overdrive against the flash clock
.include "{header}"
.include "{netlist}"

vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vpd   pd   0 0
vref  vref_s 0 {VREF}
rref  vref_s vref 1k
vclk  clk_s 0 pulse(0 {vddd} {PERIOD - 25e-12} 50p 50p {PERIOD / 2 - 50e-12} {PERIOD})
rclk  clk_s clk 50

* bias, V-to-I, ladder and clock as in the modulator
xbias vdda 0 pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xvtoi vdda 0 vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 t6 vtoi
xlad  0 t0 t1 t2 t3 t4 t5 t6 ladder
xclk  vddd 0 clk pd ckc ck ckb ckl ckf clkbuf
cckl  ckl 0 2f
cckf  ckf 0 2f

* v2 follows the centre tap through a 1 us filter, so the kickback on the tap
* does not reach it as well; the sign changes in the low half of every
* second cycle
rft3  t3 ft3 100k
cft3  ft3 0 10p
vsign sign 0 pulse(-1 1 {1.75 * PERIOD} 50p 50p {2 * PERIOD - 50e-12} {4 * PERIOD})
bv2p  v2ps 0 v = v(ft3) + {half} * v(sign)
bv2n  v2ns 0 v = v(ft3) - {half} * v(sign)
rv2p  v2ps v2p 1k
rv2n  v2ns v2n 1k
xc2p  v2p 0 cap_cmim w=27.9u l=27.9u
xc2n  v2n 0 cap_cmim w=27.9u l=27.9u

{comparators}

.option reltol=1e-4 abstol=1e-10 chgtol=1e-15
.control
set num_threads=1
set filetype=binary
save {saved}
tran 5p {cycles * PERIOD + PERIOD / 2}
write decision.raw {saved}
.endc
.end
"""


def decision_figures(plot, vddd, first=DECISION_FIRST):
    """Latest decision of the centre comparator and the flash clock edge, both after clk, in ns."""
    t = plot.scale
    edges = waves.crossings(t, plot["v(clk)"], vddd / 2, +1)[first - 1:-1]
    q = plot["v(q3)"]
    moves = np.sort(np.concatenate([waves.crossings(t, q, vddd / 2, +1), waves.crossings(t, q, vddd / 2, -1)]))
    flips = []
    for edge in edges:
        after = moves[(moves > edge) & (moves < edge + PERIOD / 2)]
        if after.size:
            flips.append(float(after[0] - edge))
    # the sign changes every second cycle, so half the edges must flip
    if len(flips) < len(edges) // 2 or not flips:
        raise waves.WaveError(f"the centre comparator flipped on {len(flips)} of {len(edges)} edges")
    flash = waves.crossings(t, plot["v(ckf)"], vddd / 2, +1)
    delays = [float(flash[flash > edge][0] - edge) for edge in edges]
    latest = max(flips)
    return {"cmp_decision_ns": latest * 1e9,
            "flash_clock_ns": min(delays) * 1e9,
            "flash_margin_ns": (min(delays) - latest) * 1e9}


def read_codes(plot, vddd, count):
    """Codes 1 to count, code n taken at the n-th rising clock edge."""
    edges = np.arange(1, count + 1) * PERIOD
    # dout moves about 1.3 ns after the falling edge that follows edge n
    at = edges + 0.5 * PERIOD + 2.2e-9
    return waves.codes(plot.scale, [plot["v(dout0)"], plot["v(dout1)"], plot["v(dout2)"]], at, vddd / 2)


def figures(plot, vdd, vddd, level):
    t = plot.scale
    codes = read_codes(plot, vddd, LAST)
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
        "v2_cm_t3_pp_mv": waves.peak_to_peak(t, (v2p + v2n) / 2 - plot["v(xtop.t3)"], start, stop) * 1e3,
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

    # the decision deck runs beside the transient, on a core of its own
    decision = spicerun.start(decision_deck(header, netlist, vdd, vddd), folder, "decision")
    transient = spicerun.start(text, folder, "modulator")
    try:
        spicerun.finish(decision)
        decisions = decision_figures(rawfile.read(folder / "decision.raw"), vddd)
        spicerun.finish(transient)
    finally:
        transient.stop()
    cpu = transient.cpu_s
    plot = rawfile.read(folder / "modulator.raw")
    codes, values = figures(plot, vdd, vddd, arguments.level)

    print(f"corner {spicerun.corner_name()}, trim codes {trims[0]} {trims[1]}")
    print("codes 1 to 128: " + "".join(str(code) for code in codes))
    print(f"trim1 = {trims[0]}")
    print(f"trim2 = {trims[1]}")
    for name, value in {**values, **decisions}.items():
        print(f"{name} = {value:.6g}")
    print(f"transient_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
