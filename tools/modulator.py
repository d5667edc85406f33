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
DECISION_SMALL = 0.1e-3
DECISION_CYCLES = 7       # two flips of the centre comparator from the fourth edge on
DECISION_FIRST = 4
SETTLE_SPAN = 8

# Routed path from the clk_flash pin to the sel pins (dwa_flow, slow and fast
# Liberty with a 5% derate, run of 2026-12-21). The slow figure also serves
# tt, which the flow does not time, because it is the later one for sel's setup.
LOGIC_DELAY_NS = {"slow": 1.820, "fast": 0.395}
# The logic's power from the same run's report at the typical Liberty, each
# therm bit toggling every other cycle: an estimate, the logic runs in Verilator
LOGIC_POWER_MW = 0.652
ADC_BRIDGE_NS = 0.05
DAC_EDGE_NS = 0.1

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


def logic_corner(corner):
    """The flow corner whose path delay a process corner takes."""
    return "fast" if corner.startswith("ff") else "slow"


def logic_delays(corner):
    """adc_bridge delay, d_cosim delay and dac_bridge edge that add up to the routed path."""
    total = LOGIC_DELAY_NS[logic_corner(corner)]
    cosim = total - ADC_BRIDGE_NS - DAC_EDGE_NS / 2
    if cosim <= 0:
        raise ValueError(f"routed path of {total} ns is shorter than the bridges alone")
    return ADC_BRIDGE_NS, cosim, DAC_EDGE_NS


def deck(header, netlist, top, vdd, vddd, trims, level, stop, step="100p", options="", probes=(), sine=None,
         corner="tt"):
    bits = {f"trim1_{b}": (trims[0] >> b) & 1 for b in range(2)} | {f"trim2_{b}": (trims[1] >> b) & 1 for b in range(2)}
    trim_sources = "\n".join(f"vt_{name} {name}_s 0 pwl(0 0 {RAMP} {bit * vddd})\nrt_{name} {name}_s {name} 1k"
                             for name, bit in bits.items())
    therm = " ".join(f"therm{k}" for k in range(7))
    sel = " ".join(f"sel{k}" for k in range(7))
    digital_in = " ".join(f"d_therm{k}" for k in reversed(range(7)))
    digital_out = " ".join(f"d_sel{k}" for k in reversed(range(7)))
    saved = " ".join(f"v({name})" for name in [*SAVED, *probes])
    adc_ns, cosim_ns, edge_ns = logic_delays(corner)
    path_ns = adc_ns + cosim_ns + edge_ns / 2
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

* DWA logic, {logic_corner(corner)} corner: adc_bridge {adc_ns:g} ns + d_cosim {cosim_ns:g} ns + half of the
* {edge_ns:g} ns dac_bridge edge = {path_ns:g} ns, the routed path from ckf to sel.
* The logic registers the flash word on ckf, which the replica comparators give.
abridge_in [pd ckl ckf] [d_pd d_ckl d_ckf] logic_in
abridge_th [{" ".join(f"therm{k}" for k in reversed(range(7)))}] [{digital_in}] logic_in
adwa       [d_pd d_ckl d_ckf {digital_in}] [d_dout2 d_dout1 d_dout0 {digital_out}] dwa_logic
abridge_out [d_dout2 d_dout1 d_dout0 {digital_out}] [dout2 dout1 dout0 {" ".join(f"sel_l{k}" for k in reversed(range(7)))}] logic_out
.model logic_in  adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay={adc_ns:g}n fall_delay={adc_ns:g}n)
.model dwa_logic d_cosim(simulation="{ROOT}/build/cosim/dwa_cosim.so" delay={cosim_ns:g}n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f t_rise={edge_ns:g}n t_fall={edge_ns:g}n)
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


def decision_deck(header, netlist, vdd, vddd, cycles=DECISION_CYCLES, overdrive=DECISION_OVERDRIVE):
    """The flash and its clock on the real ladder, with v2 held a small overdrive from the centre threshold.

    v2 is one pair of nodes with C2 on each side under all seven comparators,
    as in the modulator. The overdrive changes sign every two cycles, so the
    centre comparator flips on every second edge, its slowest case. The centre
    threshold is zero by symmetry, so the overdrive is the one it sees.
    """
    half = overdrive / 2
    comparators = "\n".join(f"xcmp{k} vddd 0 ckc v2p v2n t{k} t{6 - k} q{k} qb{k} comparator\ncq{k}  q{k} 0 2f"
                            for k in range(7))
    saved = "v(clk) v(ckl) v(ckf) v(q3)"
    return f"""* flash decision at {overdrive * 1e3:g} mV overdrive against the flash clock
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
xvtoi vdda 0 vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+     p1s p1c p2s p2c t6 vtoi
* the units sink from vdda in place of their cells; the ring units feed the compensation lines
xarr  vgdac 0 vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda vdda
+     p1s p1s p1c p1c p2s p2s p2c p2c dacarray
xlad  0 t0 t1 t2 t3 t4 t5 t6 ladder
xclk  vddd 0 clk pd ckc ck ckb ckl clkbuf
xfck  vddd 0 ckc t6 t0 t3 ckf flashclk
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
    logic = waves.crossings(t, plot["v(ckl)"], vddd / 2, +1)
    delays = [float(flash[flash > edge][0] - edge) for edge in edges]
    lags = [float(flash[flash > edge][0] - logic[logic > edge][0]) for edge in edges]
    latest = max(flips)
    return {"cmp_decision_ns": latest * 1e9,
            "flash_clock_ns": min(delays) * 1e9,
            "flash_after_ckl_ns": max(lags) * 1e9,
            "flash_margin_ns": (min(delays) - latest) * 1e9}


def miss_overdrive(decision_ns, small_ns, flash_ns, overdrive=DECISION_OVERDRIVE, small=DECISION_SMALL):
    """Overdrive below which a decision comes after ckf, and the regeneration time constant.

    The decision time near the threshold is t0 + tau ln(1 / overdrive), so
    two overdrives give tau, and ckf's edge gives the overdrive that meets it.
    """
    if not small < overdrive:
        raise ValueError("the small overdrive must be below the other")
    if not small_ns > decision_ns:
        raise ValueError(f"the decision at {small * 1e3:g} mV ({small_ns:.4g} ns) is not later than at "
                         f"{overdrive * 1e3:g} mV ({decision_ns:.4g} ns)")
    tau_ns = (small_ns - decision_ns) / np.log(overdrive / small)
    return overdrive * np.exp(-(flash_ns - decision_ns) / tau_ns), tau_ns


def read_codes(plot, vddd, count):
    """Codes 1 to count, code n taken at the n-th rising clock edge."""
    edges = np.arange(1, count + 1) * PERIOD
    # dout moves up to about 2.3 ns after the falling edge that follows edge n,
    # because d_cosim gives every output the routed sel path's delay
    at = edges + 0.5 * PERIOD + 4.0e-9
    return waves.codes(plot.scale, [plot["v(dout0)"], plot["v(dout1)"], plot["v(dout2)"]], at, vddd / 2)


def settled_edge(codes, first=FIRST, last=LAST, span=SETTLE_SPAN):
    """First rising edge from which the mean of every span codes ending there stays within one
    code of the mean of codes first to last (code n is taken at edge n)."""
    codes = np.asarray(codes, dtype=float)
    if codes.size < last or span < 1 or span > first:
        raise ValueError(f"{codes.size} codes cannot give a running mean of {span} up to code {last}")
    settled = np.mean(codes[first - 1:last])
    running = np.convolve(codes[:last], np.ones(span) / span, mode="valid")
    outside = np.flatnonzero(np.abs(running - settled) > 1.0)
    # running[i] is the mean of codes i + 1 to i + span
    return span if outside.size == 0 else int(outside[-1]) + span + 1


def figures(plot, vdd, vddd, level):
    t = plot.scale
    codes = read_codes(plot, vddd, LAST)
    chosen = codes[FIRST - 1:LAST]
    start, stop = FIRST * PERIOD, LAST * PERIOD

    supply = -(plot["i(vdda)"] * vdd + plot["i(vddd)"] * vddd)
    v1p, v1n, v2p, v2n = (plot[f"v(xtop.{name})"] for name in ("v1p", "v1n", "v2p", "v2n"))
    sel = [plot[f"v(sel{k})"] for k in range(7)]
    margins = waves.setup_margins(t, sel, plot["v(xtop.ck)"], vddd / 2, start, stop)
    if not margins.size:
        raise waves.WaveError("no sel line moved in the window, so sel's setup is not measured")
    widths = waves.low_widths(t, plot["v(xtop.ck)"], vddd / 2, start, stop)
    taps = waves.average(t, plot["v(xtop.t6)"] - plot["v(xtop.t0)"], start, stop)
    values = {
        "mean_code": float(np.mean(chosen)),
        "dc_error_pct_fs": loop.dc_error_pct(chosen, target=level),
        "power_analog_mw": waves.average(t, supply, start, stop) * 1e3,
        "logic_power_mw": LOGIC_POWER_MW,
        "power_mw": waves.average(t, supply, start, stop) * 1e3 + LOGIC_POWER_MW,
        "v1_cm_pp_mv": waves.peak_to_peak(t, (v1p + v1n) / 2, start, stop) * 1e3,
        "v2_cm_pp_mv": waves.peak_to_peak(t, (v2p + v2n) / 2, start, stop) * 1e3,
        "v2_cm_t3_pp_mv": waves.peak_to_peak(t, (v2p + v2n) / 2 - plot["v(xtop.t3)"], start, stop) * 1e3,
        "v1_min_v": min(waves.window(t, v, start, stop)[1].min() for v in (v1p, v1n)),
        "v1_max_v": max(waves.window(t, v, start, stop)[1].max() for v in (v1p, v1n)),
        "v2_min_v": min(waves.window(t, v, start, stop)[1].min() for v in (v2p, v2n)),
        "v2_max_v": max(waves.window(t, v, start, stop)[1].max() for v in (v2p, v2n)),
        "tap_step_mv": taps / 3 * 1e3,
        "pulse_width_ps": float(np.mean(widths)) * 1e12,
        "sel_margin_ns": float(margins.min()) * 1e9,
        # pd is low from the start, so power-up is also pd falling
        "settle_from_pd_ns": settled_edge(codes) * PERIOD * 1e9,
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
    corner = spicerun.corner_name()
    text = deck(header, netlist, top_netlist(), vdd, vddd, trims, arguments.level, arguments.cycles * PERIOD,
                arguments.step, arguments.options, arguments.probe, corner=corner)

    # the decision decks run beside the transient, one after the other on a core of their own
    transient = spicerun.start(text, folder, "modulator")
    try:
        decisions = {}
        for name, overdrive in (("decision", DECISION_OVERDRIVE), ("decision_small", DECISION_SMALL)):
            where = folder / name
            where.mkdir(exist_ok=True)
            spicerun.run(decision_deck(header, netlist, vdd, vddd, overdrive=overdrive), where, "decision",
                         shared=True)
            decisions[name] = decision_figures(rawfile.read(where / "decision.raw"), vddd)
        spicerun.finish(transient)
    finally:
        transient.stop()
    small_ns = decisions["decision_small"]["cmp_decision_ns"]
    decisions = decisions["decision"]
    limit, tau_ns = miss_overdrive(decisions["cmp_decision_ns"], small_ns, decisions["flash_clock_ns"])
    decisions |= {"cmp_decision_small_ns": small_ns, "regeneration_tau_ps": tau_ns * 1e3,
                  "miss_overdrive_mv": limit * 1e3,
                  "logic_path_ns": LOGIC_DELAY_NS[logic_corner(corner)]}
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
