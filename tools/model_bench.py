#!/usr/bin/env python3
# ============================================================================
# model_bench.py  --  block runs of a corner, then the model's SNDR
# ============================================================================
"""Simulate the blocks the model stands on, then sweep the model's input.

Every figure comes from this run's own simulations at the corner of the
environment, except the mismatch sigmas typed into model/corner.py.
"""

import argparse
import inspect
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import modulator  # noqa: E402
import rawfile    # noqa: E402
import spicerun   # noqa: E402
import trim       # noqa: E402
import waves      # noqa: E402
import model      # noqa: E402

ROOT = spicerun.ROOT
BENCHES = ROOT / "benches"
CORE = BENCHES / "core.inc"
CELLS = ["bias", "vtoi", "gm1", "gm2", "gm3", "captrim", "ladder", "comparator",
         "dacarray", "daccell", "dacpcomp", "dumpbuf", "retime", "clkbuf", "flashclk"]
PARALLEL = 2

# ----------------------------------------------------------------------------
# Sweep and block settings
# ----------------------------------------------------------------------------
AMPLITUDES_DBFS = tuple(range(-12, 1))
POINTS = 8192
SIGNAL_BIN = 73
SETTLE = 256
OVERDRIVES = (1e-4, 1e-3, 1e-2)
VCM_IN = 0.90
VREF = 0.60
V1_CM = 0.60
V2_CM = 0.64                # ladder centre tap, where Gm2 holds v2


class BlockError(RuntimeError):
    """A block run gave a figure that is missing, not finite or garbled."""

    def __init__(self, block, figure, problem):
        super().__init__(f"block {block}, figure {figure}: {problem}")
        self.block, self.figure = block, figure


# ----------------------------------------------------------------------------
# Reading figures
# ----------------------------------------------------------------------------
def number(block, figure, text):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BlockError(block, figure, f"'{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlockError(block, figure, f"{text} is not finite")
    return value


def read_figure(log, block, name):
    """The last value printed as 'name = value' in a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BlockError(block, name, "missing from the log")
    return number(block, name, found[-1])


def read_series(log, block, stem_leak, stem_swing):
    """Points K = 0, 1, ... printed as 'STEM_LEAK_K = x' beside 'STEM_SWING_K = v'."""
    keys = sorted({int(k) for k in re.findall(rf"^\s*{re.escape(stem_leak)}_(\d+)\s*=", log, re.M)})
    if not keys:
        raise BlockError(block, f"{stem_leak}_0", "missing from the log")
    if keys != list(range(len(keys))):
        raise BlockError(block, f"{stem_leak}_K", f"points {keys} are not numbered 0, 1, ...")
    swings = [read_figure(log, block, f"{stem_swing}_{k}") for k in keys]
    leaks = [read_figure(log, block, f"{stem_leak}_{k}") for k in keys]
    if len(set(swings)) != len(swings):
        raise BlockError(block, f"{stem_swing}_K", "two points share one swing")
    for k, leak in zip(keys, leaks):
        if leak < 0:
            raise BlockError(block, f"{stem_leak}_{k}", f"a negative leak {leak}")
    return swings, leaks


def read_table(path, block, figure, columns, rows):
    """A wrdata file of one (x, y) pair a line, checked for its size and values."""
    path = Path(path)
    if not path.exists():
        raise BlockError(block, figure, f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != rows:
        raise BlockError(block, figure, f"{path.name} holds {len(lines)} rows, not {rows}")
    table = []
    for line in lines:
        if len(line) != columns:
            raise BlockError(block, figure, f"{path.name} has a row of {len(line)} columns, not {columns}")
        table.append([number(block, figure, word) for word in line])
    return np.array(table)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def bench_deck(path, header, netlist):
    """A deck under benches/ with its own models and cells replaced by the corner's.

    The deck's .lib lines and .include lines of ../ip/ give way to the header
    and the cell netlist, other relative includes are made absolute, and its
    own vdd and vddd give way to the header's.
    """
    path = Path(path)
    out = []
    placed = False
    for line in path.read_text().splitlines():
        word = line.strip().lower()
        if word.startswith(".lib") or re.match(r"\.include\s+\"?\.\./ip/", word):
            if not placed:
                out += [f'.include "{header}"', f'.include "{netlist}"']
                placed = True
            continue
        include = re.match(r"(\s*\.include\s+)\"?([^\"\s]+)\"?\s*$", line, re.I)
        if include and not Path(include.group(2)).is_absolute():
            line = f'{include.group(1)}"{(path.parent / include.group(2)).resolve()}"'
        if word.startswith(".param"):
            line = re.sub(r"\bvddd?\s*=\s*\S+", "", line, flags=re.I)
            if not line.strip()[len(".param"):].strip():
                continue
        out.append(line)
    if not placed:
        raise BlockError(path.stem, "deck", f"{path.name} loads no models or cells to replace")
    return "\n".join(out) + "\n"


def gm1_deck(header, netlist):
    # v1 sits across about 200 Ohm, so it stays within 20 mV and the sweep
    # reads the input stage; its output conductance against swing is the leak
    return f"""* model bench, Gm1 transfer held by its loads
.include "{header}"
.include "{netlist}"
.include "{CORE}"
vdda  vdda  0 {{vdd}}
vdd1  vddd  0 {{vddd}}
vpd   pd    0 0
vrefs vrefs 0 {VREF}
rref  vrefs vref 1k
vcm   cm    0 {VCM_IN}
vdif  dif   0 0
einp  sp    cm dif 0 0.5
einn  sn    cm dif 0 -0.5
rinp  sp    inp 100
rinn  sn    inn 100
xcore vdda 0 vddd inp inn vref pd vddd 0 vddd 0 v1p v1n v2p v2n vcm1 vcm2
+     t0 t1 t2 t3 t4 t5 t6 0 0 vddd vddd 0 hodrin_core
xfl   vddd 0 v2p v2n t0 t1 t2 t3 t4 t5 t6 flash_idle
xrl   v1p v1n 0 rppd w=4u l=3u
xr2   v2p v2n 0 rppd w=1u l=3.6u
.control
set num_threads=1
dc vdif -0.36 0.36 0.01
let v1d = v(v1p) - v(v1n)
wrdata gm1_sweep.txt v1d
.endc
.end
"""


def gm3_deck(header, netlist):
    return f"""* model bench, Gm3 transfer over the v2 swing
.include "{header}"
.include "{netlist}"
vdda  vdda  0 {{vdd}}
vpd   pd    0 0
xbias vdda  0 pd nc1 nc2 ib3 nc3 nc4 nc5 bias
vcm   cm    0 0.66
vdif  dif   0 0
einp  sp    cm dif 0 0.5
einn  sn    cm dif 0 -0.5
rinp  sp    inp 1k
rinn  sn    inn 1k
xgm3  vdda  0 inp inn o3p o3n ib3 pd gm3
vop   o3p   0 {V1_CM}
von   o3n   0 {V1_CM}
.control
set num_threads=1
dc vdif -0.3 0.3 0.01
let i3 = i(vop) - i(von)
wrdata gm3_sweep.txt i3
.endc
.end
"""


def reference_deck(header, netlist):
    cells1 = "\n".join(f"xs1_{k}  op1 on1 dump1 d1_{k} sp sn sd vgdac vcdac 0 daccell units=3" for k in range(7))
    cells2 = "\n".join(f"xs2_{k}  op2 on2 dump2 d2_{k} sp sn sd vgdac vcdac 0 daccell units=1" for k in range(7))
    units1 = " ".join(f"d1_{k} d1_{k} d1_{k}" for k in range(7))
    units2 = " ".join(f"d2_{k}" for k in range(7))
    return f"""* model bench, ladder taps and DAC currents from one V-to-I
.include "{header}"
.include "{netlist}"
vdda  vdda  0 {{vdd}}
vddd  vddd  0 {{vddd}}
vpd   pd    0 0
vrefs vrefs 0 {VREF}
rref  vrefs vref 1k
xbias vdda 0 pd ib_gm1 ib_gm2 ib_gm3 ib_vtoi ib_dmp1 ib_dmp2 bias
xvtoi vdda 0 vref pd ib_vtoi vgdac vcdac vgpc vcpc vgpc2 vcpc2 vgkeep vgkeep2
+     p1s p1c p2s p2c t6 vtoi
xlad  0 t0 t1 t2 t3 t4 t5 t6 ladder
xarr  vgdac 0 {units1}
+     {units2}
+     p1s p1s p1c p1c p2s p2s p2c p2c dacarray
* every cell steered to its p output, which is held at the integrator's common mode
vsp   sp    0 {{vddd}}
vsn   sn    0 0
vsd   sd    0 0
{cells1}
{cells2}
vop1  op1   0 {V1_CM}
von1  on1   0 {V1_CM}
vdmp1 dump1 0 {V1_CM}
vop2  op2   0 {V2_CM}
von2  on2   0 {V2_CM}
vdmp2 dump2 0 {V2_CM}
.control
set num_threads=1
op
let tap_step_mv = (v(t6) - v(t0)) / 3 * 1e3
let centre_tap_v = v(t3)
let dac1_ua = (i(von1) - i(vop1)) * 1e6
let dac2_ua = (i(von2) - i(vop2)) * 1e6
print tap_step_mv centre_tap_v dac1_ua dac2_ua
.endc
.end
"""


def noise_deck(header, netlist):
    # Cells a (0, 1, 2 and 6) and b (3, 4, 5) of the meter steer to opposite
    # outputs in the pulse state, code 4, so the gate lines' own noise, which
    # all units share, counts at y = 1/7 only.
    group = {k: ("a" if k in (0, 1, 2, 6) else "b") for k in range(7)}
    meter1 = "\n".join(f"xsm{k}  mp mn mdump m1_{k} msp{group[k]} msn{group[k]} msd mgdac mcdac 0 daccell units=3"
                       for k in range(7))
    meter2 = "\n".join(f"xsq{k}  mq mq mdump2 m2_{k} 0 0 vddd mgdac mcdac 0 daccell units=1" for k in range(7))
    units1 = " ".join(f"m1_{k} m1_{k} m1_{k}" for k in range(7))
    units2 = " ".join(f"m2_{k}" for k in range(7))
    sweep = "dec 10 10k 100meg"
    return f"""* model bench, noise of the integrators and of the pulse-half sources
.include "{header}"
.include "{netlist}"
.include "{CORE}"
.csparam vhigh={{vddd}}
.option sparse
vdda  vdda  0 {{vdd}}
vddd  vddd  0 {{vddd}}
vpd   pd    0 0

* integrators as in the trim search, switches held in return-to-zero;
* the source and reference resistors are the bench's and noiseless
vrefs vrefs 0 {VREF}
rref  vrefs vref 1k noisy=0
vcm   cm    0 {VCM_IN}
vin   sp    cm dc 0 ac 1
rsp   sp    inp 50 noisy=0
rsn   cm    inn 50 noisy=0
vsp   xsp   0 0
vsn   xsn   0 0
vsd   xsd   0 {{vddd}}
vck   xck   0 {{vddd}}
vckb  xckb  0 0
xcore vdda 0 vddd inp inn vref pd vddd 0 vddd 0 v1p v1n v2p v2n cma cmb
+     t0 t1 t2 t3 t4 t5 t6 xsp xsn xsd xck xckb hodrin_core
xfl   vddd 0 v2p v2n t0 t1 t2 t3 t4 t5 t6 flash_idle
xrw   v2p v2n 0 rppd w=1u l=3.6u
itest v1p v1n dc 0 ac 0

* meter: DAC1 cells and compensation on their own V-to-I, outputs held
xbm   vdda 0 pd mb1 mb2 mb3 mbv mbd1 mbd2 bias
vrfm  vrfms 0 dc {VREF} ac 0
rrfm  vrfms vrfm 1k noisy=0
xvm   vdda 0 vrfm pd mbv mgdac mcdac mgpc mcpc mgpc2 mcpc2 mgkeep mgkeep2
+     mp1s mp1c mp2s mp2c mt6 vtoi
xlm   0 mt0 mt1 mt2 mt3 mt4 mt5 mt6 ladder
xam   mgdac 0 {units1}
+     {units2}
+     mp1s mp1s mp1c mp1c mp2s mp2s mp2c mp2c dacarray
{meter1}
{meter2}
xpm   vdda mp mn mdump mgpc mcpc mgkeep mck mckb dacpcomp units=3
vmspa mspa  0 0
vmsna msna  0 0
vmspb mspb  0 0
vmsnb msnb  0 0
vmsd  msd   0 {{vddd}}
vmck  mck   0 {{vddd}}
vmckb mckb  0 0
rmp   mp    mpx 1 noisy=0
rmn   mn    mnx 1 noisy=0
vmp   mpx   0 {V1_CM}
vmn   mnx   0 {V1_CM}
vmdp  mdump 0 {V1_CM}
vmq   mq    0 {V2_CM}
vmdq  mdump2 0 {V2_CM}

.control
set num_threads=1

* integrators: input-referred noise, gain and the response to a current on v1
noise v(v1p,v1n) vin {sweep}
setplot noise1
wrdata noise_core.txt inoise_spectrum
ac {sweep}
wrdata gain_core.txt v(v1p,v1n)
alter @vin[acmag] = 0
alter @itest[acmag] = 1
ac {sweep}
wrdata current_core.txt v(v1p,v1n)
alter @itest[acmag] = 0

* meter in return-to-zero, then in the pulse half at code 4
alter @vrfm[acmag] = 1
noise v(mp,mn) vrfm {sweep}
setplot noise3
wrdata noise_rz.txt onoise_spectrum
alter vmspa dc = $&vhigh
alter vmsnb dc = $&vhigh
alter vmsd dc = 0
alter vmck dc = 0
alter vmckb dc = $&vhigh
noise v(mp,mn) vrfm {sweep}
setplot noise5
wrdata noise_pulse.txt onoise_spectrum
.endc
.end
"""


# ----------------------------------------------------------------------------
# Reading the block runs
# ----------------------------------------------------------------------------
def trim_figures(log, block):
    try:
        return trim.parse(log)
    except spicerun.SpiceError as error:
        raise BlockError(f"trim_{block}", "ugf", str(error)) from None


def int_leak_figures(log):
    block = "int_leak"
    values = {name: read_figure(log, block, name) for name in ("int1_leak", "int2_leak", "int1_c_pf", "int2_c_pf")}
    for name in ("int1_c_pf", "int2_c_pf"):
        if values[name] <= 0:
            raise BlockError(block, name, f"{values[name]} pF is not a capacitance")
    values["leak1"] = read_series(log, block, "int1_leak", "dv1")
    values["leak2"] = read_series(log, block, "int2_leak", "dv2")
    return values


def clkbuf_figures(log):
    values = {}
    for name in ("dac1_width_ps", "dac2_width_ps", "comp1_width_ps", "comp2_width_ps"):
        values[name] = read_figure(log, "clkbuf", name)
        if not 0 < values[name] < modulator.PERIOD * 1e12:
            raise BlockError("clkbuf", name, f"{values[name]} ps does not fit in a cycle")
    return values


def reference_figures(log):
    values = {name: read_figure(log, "reference", name)
              for name in ("tap_step_mv", "centre_tap_v", "dac1_ua", "dac2_ua")}
    for name in ("tap_step_mv", "dac1_ua", "dac2_ua"):
        if values[name] <= 0:
            raise BlockError("reference", name, f"{values[name]} is not positive")
    return values


def sweep_figures(folder, block, name, start, stop):
    rows = int(round((stop - start) / 0.01)) + 1
    table = read_table(Path(folder) / name, block, name, 2, rows)
    if abs(table[0, 0] - start) > 1e-6 or abs(table[-1, 0] - stop) > 1e-6:
        raise BlockError(block, name, f"sweep runs from {table[0, 0]} to {table[-1, 0]}, not {start} to {stop}")
    return table[:, 0], table[:, 1]


def noise_figures(folder):
    block = "noise"
    folder = Path(folder)
    rows = 41
    core = read_table(folder / "noise_core.txt", block, "inoise_spectrum", 2, rows)
    gain = read_table(folder / "gain_core.txt", block, "gain", 3, rows)
    current = read_table(folder / "current_core.txt", block, "current response", 3, rows)
    rz = read_table(folder / "noise_rz.txt", block, "meter return-to-zero", 2, rows)
    pulse = read_table(folder / "noise_pulse.txt", block, "meter pulse", 2, rows)
    hz = core[:, 0]
    for name, table in (("gain", gain), ("current response", current), ("meter return-to-zero", rz),
                        ("meter pulse", pulse)):
        if not np.allclose(table[:, 0], hz, rtol=1e-9):
            raise BlockError(block, name, "frequencies differ from the noise run's")
    gain_abs = np.hypot(gain[:, 1], gain[:, 2])
    current_abs = np.hypot(current[:, 1], current[:, 2])
    if np.any(gain_abs <= 0) or np.any(current_abs <= 0):
        raise BlockError(block, "gain", "v1 does not respond to the input or to a current")

    # The meter's outputs sit behind 1 Ohm, so its volts are amperes. Its
    # units and compensation feed v1 only in the pulse half: a 50% square
    # keeps a quarter of the density at each frequency and folds a quarter
    # of the white level into the band.
    extra = np.maximum(pulse[:, 1] ** 2 - rz[:, 1] ** 2, 0.0)
    pulsed = 0.25 * extra + 0.25 * extra[-1]
    # itest drives 1 A out of v1p and into v1n, twice a differential unit
    referred = pulsed * (current_abs / 2.0) ** 2 / gain_abs ** 2
    density = core[:, 1] ** 2 + referred
    return {"hz": hz, "v2_hz": density, "core_v2_hz": core[:, 1] ** 2, "pulse_v2_hz": referred,
            "gm1_ref_s": float(gain_abs[0] / (current_abs[0] / 2.0))}


def decision_fit(overdrives, decisions_ns, flash_clock_ns):
    """Fit t = t0 + tau ln(1/overdrive) and the overdrive at which t reaches the flash clock."""
    overdrives = np.asarray(overdrives, dtype=float)
    decisions_ns = np.asarray(decisions_ns, dtype=float)
    if overdrives.size < 2 or overdrives.size != decisions_ns.size:
        raise BlockError("decision", "cmp_decision_ns", "needs two or more overdrives")
    if np.any(overdrives <= 0) or not np.all(np.isfinite(decisions_ns)):
        raise BlockError("decision", "cmp_decision_ns", "overdrives or decision times unusable")
    tau, t0 = np.polyfit(np.log(1.0 / overdrives), decisions_ns, 1)
    if not tau > 0:
        raise BlockError("decision", "cmp_decision_ns",
                         f"the decision does not slow as the overdrive falls (tau {tau:.4g} ns)")
    limit = math.exp(-(flash_clock_ns - t0) / tau)
    return {"decision_t0_ns": float(t0), "decision_tau_ps": float(tau * 1e3), "decision_overdrive_limit_v": limit}


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
class Run:
    def __init__(self, name, deck, folder, read):
        self.name, self.deck, self.folder, self.read = name, deck, Path(folder), read
        self.cpu_s = 0.0

    def __call__(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        job = spicerun.start(self.deck, self.folder, self.name, shared=True)
        try:
            log = spicerun.finish(job)
        except spicerun.SpiceError as error:
            raise BlockError(self.name, "run", str(error)) from None
        finally:
            job.stop()
            self.cpu_s = job.cpu_s or 0.0
        return self.read(log, self.folder)


def decision_run(header, netlist, vdd, vddd, overdrive, folder):
    accepted = inspect.signature(modulator.decision_deck).parameters
    if "overdrive" not in accepted:
        raise BlockError("decision", "overdrive", "tools/modulator.py decision_deck takes no overdrive")
    deck = modulator.decision_deck(header, netlist, vdd, vddd, overdrive=overdrive)

    def read(log, where):
        try:
            return modulator.decision_figures(rawfile.read(where / "decision.raw"), vddd)
        except (waves.WaveError, rawfile.RawFileError, KeyError) as error:
            raise BlockError("decision", f"overdrive {overdrive * 1e3:g} mV", str(error)) from None

    return Run("decision", deck, folder / f"decision_{overdrive * 1e6:g}uV", read)


def block_runs(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = spicerun.header(folder)
    netlist = spicerun.netlist(folder, CELLS)
    vdd, vddd = spicerun.supply()
    runs = {
        "int_leak": Run("int_leak", bench_deck(BENCHES / "int_leak.sp", header, netlist), folder / "int_leak",
                        lambda log, where: int_leak_figures(log)),
        "clkbuf": Run("clkbuf", bench_deck(BENCHES / "tb_clkbuf.sp", header, netlist), folder / "clkbuf",
                      lambda log, where: clkbuf_figures(log)),
    }
    for overdrive in OVERDRIVES:
        runs[f"decision_{overdrive:g}"] = decision_run(header, netlist, vdd, vddd, overdrive, folder)
    runs.update({
        "trim_int1": Run("trim_int1", trim.deck("int1", header, netlist), folder / "trim",
                         lambda log, where: trim_figures(log, "int1")),
        "trim_int2": Run("trim_int2", trim.deck("int2", header, netlist), folder / "trim",
                         lambda log, where: trim_figures(log, "int2")),
        "gm1": Run("gm1", gm1_deck(header, netlist), folder / "gm1",
                   lambda log, where: sweep_figures(where, "gm1", "gm1_sweep.txt", -0.36, 0.36)),
        "gm3": Run("gm3", gm3_deck(header, netlist), folder / "gm3",
                   lambda log, where: sweep_figures(where, "gm3", "gm3_sweep.txt", -0.3, 0.3)),
        "reference": Run("reference", reference_deck(header, netlist), folder / "reference",
                         lambda log, where: reference_figures(log)),
        "noise": Run("noise", noise_deck(header, netlist), folder / "noise",
                     lambda log, where: noise_figures(where)),
    })
    return runs


def run_blocks(runs):
    """Run every block, two ngspice processes at a time, longest first."""
    results = {}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run) for name, run in runs.items()}
        try:
            for name, future in futures.items():
                results[name] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise
    return results


def measure(folder):
    """Run every block at the corner of the environment; the model's corner and what it stood on."""
    runs = block_runs(folder)
    results = run_blocks(runs)
    corner, figures = corner_from(results)
    figures["block_cpu_s"] = sum(run.cpu_s for run in runs.values())
    return corner, results, figures


def trim_codes(results):
    """Trim codes that the int1 and int2 trim runs pick."""
    return (trim.pick(results["trim_int1"], trim.nominal_hz("int1")),
            trim.pick(results["trim_int2"], trim.nominal_hz("int2")))


def corner_from(results):
    int1 = results["trim_int1"]
    int2 = results["trim_int2"]
    code1, code2 = trim_codes(results)
    leak = results["int_leak"]
    clock = results["clkbuf"]
    reference = results["reference"]
    noise = results["noise"]

    decisions = [results[f"decision_{overdrive:g}"] for overdrive in OVERDRIVES]
    flash_clock = min(d["flash_clock_ns"] for d in decisions)
    fit = decision_fit(OVERDRIVES, [d["cmp_decision_ns"] for d in decisions], flash_clock)

    try:
        corner = model.Corner(
            ugf1_hz=tuple(int1), ugf2_hz=tuple(int2), code1=code1, code2=code2,
            c1_code1=leak["int1_c_pf"] * 1e-12, c2_code1=leak["int2_c_pf"] * 1e-12,
            gm1_sweep=results["gm1"], gm3_sweep=results["gm3"],
            leak1_points=leak["leak1"], leak2_points=leak["leak2"],
            tap_step=reference["tap_step_mv"] * 1e-3,
            dac1=reference["dac1_ua"] * 1e-6, dac2=reference["dac2_ua"] * 1e-6,
            dac1_width=clock["dac1_width_ps"] * 1e-12, dac2_width=clock["dac2_width_ps"] * 1e-12,
            decision_overdrive=fit["decision_overdrive_limit_v"],
            noise_hz=tuple(noise["hz"]), noise_v2_hz=tuple(noise["v2_hz"]))
    except model.ModelError as error:
        raise BlockError("model", "corner", str(error)) from None
    figures = {"flash_clock_ns": flash_clock, **fit}
    for overdrive, decision in zip(OVERDRIVES, decisions):
        figures[f"cmp_decision_{overdrive * 1e6:g}uv_ns"] = decision["cmp_decision_ns"]
    return corner, figures


# ----------------------------------------------------------------------------
# Model figures
# ----------------------------------------------------------------------------
def sweep(corner, amplitudes=AMPLITUDES_DBFS, points=POINTS, bin_=SIGNAL_BIN, settle=SETTLE):
    """Peak SNDR over the amplitudes with every impairment, then each alone at the peak."""
    every = corner.parameters()
    curve = {a: model.record_sndr(every, a, points, bin_, settle) for a in amplitudes}
    peak = max(curve, key=curve.get)
    budget = {"ideal": model.record_sndr(corner.parameters(()), peak, points, bin_, settle)}
    for name in model.IMPAIRMENTS:
        budget[name] = model.record_sndr(corner.parameters((name,)), peak, points, bin_, settle)
    return curve, peak, budget


def block_lines(corner, results, figures):
    leak = results["int_leak"]
    clock = results["clkbuf"]
    reference = results["reference"]
    noise = results["noise"]
    fs = 1.0 / modulator.PERIOD
    inband = corner.noise_inband(2 * fs / POINTS, fs / (2 * model.OSR))
    full_scale = model.hodrin.INPUT_FS / math.sqrt(2)
    # the DAC2 step on v2 against the tap step, over its nominal
    step = corner.dac2 / corner.c2 / corner.tap_step
    quantizer_gain = step / (model.hodrin.DAC2 / model.hodrin.C2 / model.hodrin.TAP_STEP)
    one_mhz = float(np.exp(np.interp(np.log(1e6), np.log(noise["hz"]), np.log(noise["v2_hz"]))))
    return [
        ("trim1", corner.code1),
        ("trim2", corner.code2),
        ("ugf1_mhz", corner.ugf1_hz[corner.code1] / 1e6),
        ("ugf2_mhz", corner.ugf2_hz[corner.code2] / 1e6),
        ("c1_pf", corner.c1 * 1e12),
        ("c2_pf", corner.c2 * 1e12),
        ("gm1_us", corner.gm1 * 1e6),
        ("gm2_us", corner.gm2 * 1e6),
        ("gm3_us", corner.gm3 * 1e6),
        ("int1_leak_max", max(leak["leak1"][1])),
        ("int2_leak_max", max(leak["leak2"][1])),
        ("int1_leak_points", len(leak["leak1"][0])),
        ("int2_leak_points", len(leak["leak2"][0])),
        ("gm1_cubic_per_v2", corner.gm1_cubic / corner.gm1_slope),
        ("gm1_hd3_dbc_at_3dbfs", corner.gm1_hd3_dbc()),
        ("gm3_cubic_per_v2", corner.gm3_cubic / corner.gm3),
        ("gm3_hd3_dbc_at_171mv", corner.gm3_hd3_dbc()),
        ("tap_step_mv", reference["tap_step_mv"]),
        ("centre_tap_v", reference["centre_tap_v"]),
        ("dac1_full_scale_ua", reference["dac1_ua"]),
        ("dac2_full_scale_ua", reference["dac2_ua"]),
        ("quantizer_gain", quantizer_gain),
        ("dac1_width_ps", clock["dac1_width_ps"]),
        ("dac2_width_ps", clock["dac2_width_ps"]),
        ("comp1_width_ps", clock["comp1_width_ps"]),
        ("comp2_width_ps", clock["comp2_width_ps"]),
        *((name, value) for name, value in figures.items() if name != "decision_overdrive_limit_v"),
        ("decision_overdrive_limit_uv", figures["decision_overdrive_limit_v"] * 1e6),
        ("noise_density_nv_1mhz", math.sqrt(one_mhz) * 1e9),
        ("noise_inband_uv", inband * 1e6),
        ("noise_inband_dbfs", 20 * math.log10(inband / full_scale)),
        *((f"cmp{k}_offset_drawn_mv", value * 1e3) for k, value in enumerate(corner.draws()["offsets"])),
        ("gm1_offset_drawn_mv", corner.draws()["gm1_offset"] * 1e3),
        ("jitter_ps", model.JITTER_RMS * 1e12),
        ("dac_unit_sigma_pct", model.DAC_UNIT_SIGMA_PCT),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.parse_args(argv)

    folder = spicerun.work_folder("model")
    try:
        corner, results, figures = measure(folder)
    except BlockError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    block_cpu = figures.pop("block_cpu_s")

    start = time.process_time()
    curve, peak, budget = sweep(corner)
    sweep_cpu = time.process_time() - start

    print(f"corner {spicerun.corner_name()}, trim codes {corner.code1} {corner.code2}")
    print(f"mismatch sigmas typed in from the {model.MISMATCH_SOURCE}")
    print("noise figures are a .noise estimate")
    for name, value in block_lines(corner, results, figures):
        print(f"{name} = {value:.6g}")
    for amplitude, value in curve.items():
        print(f"sndr_at_{'m' if amplitude < 0 else ''}{abs(amplitude)}dbfs_db = {value:.3f}")
    print(f"sndr_peak_db = {curve[peak]:.3f}")
    print(f"sndr_peak_amplitude_dbfs = {peak}")
    for name, value in budget.items():
        print(f"sndr_{name}_db = {value:.3f}")
    print(f"block_cpu_s = {block_cpu:.1f}")
    print(f"sweep_cpu_s = {sweep_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
