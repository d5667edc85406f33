#!/usr/bin/env python3
# ============================================================================
# trim.py  --  integrator unity-gain trim search
# ============================================================================
"""Pick the capacitor trim code of an integrator from its simulated unity-gain frequency.

Each code's unity-gain frequency Gm/(2 pi C) is taken from an AC run at
1 MHz as f / Im(vin/vout), which removes the integrator's finite output
resistance. Code 1 is the nominal code of captrim.

Both integrators run as in the modulator (benches/core.inc): Gm1 and Gm2 from
the bias block, v1 loaded by Gm2, Gm3, the DAC1 cells and compensation, v2 by
Gm3, the DAC2 cells, compensation and the seven comparators. The DAC switches
are held in their return-to-zero state, and v2 is held small by an rppd so
that the loop needs no clock.
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

# ----------------------------------------------------------------------------
# Integrators
# ----------------------------------------------------------------------------
NOMINAL_CODE = 1
CODES = range(4)
PROBE_HZ = 1e6

INPUT_CM = 0.90
VREF = 0.60
CELLS = ["bias", "vtoi", "ladder", "gm1", "gm2", "gm3", "captrim", "dacarray", "daccell", "dacpcomp",
         "dumpbuf", "comparator"]
FIXTURE = spicerun.ROOT / "benches" / "core.inc"

# Each block's figure is f / Im(input / output) of its own stage
# "hold" is the rppd length across v2. For int1 about 936 Ohm holds v2 near
# zero, so Gm3 feeds nothing back into v1. For int2, v2 is the measured node:
# about 94 kOhm sits near C2's own admittance at 1 MHz, because 936 Ohm, 290
# times that admittance, multiplied Gm2's phase lag into a reading 16% low.
BLOCKS = {
    "int1": {"gm": 0.4993e-3, "cnom": 9.9e-12, "input": ("ip", "in"), "output": ("op", "on"), "hold": "3.6u"},
    "int2": {"gm": 300e-6, "cnom": 1.17e-12, "input": ("op", "on"), "output": ("wp", "wn"), "hold": "360u"},
}


def nominal_hz(block):
    spec = BLOCKS[block]
    return spec["gm"] / (2 * math.pi * spec["cnom"])


def pick(ugfs_hz, target_hz):
    """Index of the unity-gain frequency closest to the target, in relative terms."""
    if not ugfs_hz:
        raise ValueError("no unity-gain frequencies to choose from")
    for value in ugfs_hz:
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"unusable unity-gain frequency {value!r}")
    errors = [abs(value / target_hz - 1) for value in ugfs_hz]
    return errors.index(min(errors))


def error_pct(ugf_hz, target_hz):
    return abs(ugf_hz / target_hz - 1) * 100


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------
def deck(block, header, cells):
    spec = BLOCKS[block]
    lines = [
        f"* trim search, {block}",
        f'.include "{header}"',
        f'.include "{cells}"',
        f'.include "{FIXTURE}"',
        "vdda  vdda  0  {vdd}",
        "vddd  vddd  0  {vddd}",
        "vpd   pd    0  0",
        f"vrefs vrefs 0  {VREF}",
    ]
    for code in CODES:
        t0 = "vddd" if code & 1 else "0"
        t1 = "vddd" if code & 2 else "0"
        taps = " ".join(f"t{code}_{tap}" for tap in range(7))
        lines += [
            f"rref{code}  vrefs  vref{code}  1k",
            f"vsp{code}  sp{code}  0  dc {INPUT_CM} ac 0.5",
            f"vsn{code}  sn{code}  0  dc {INPUT_CM} ac -0.5",
            f"rsp{code}  sp{code}  ip{code}  100",
            f"rsn{code}  sn{code}  in{code}  100",
            f"xcore{code}  vdda 0 vddd ip{code} in{code} vref{code} pd {t0} {t1} {t0} {t1} op{code} on{code} "
            f"wp{code} wn{code} cma{code} cmb{code} {taps} 0 0 vddd vddd 0 hodrin_core",
            f"xfl{code}  vddd 0 wp{code} wn{code} {taps} flash_idle",
            f"xrw{code}  wp{code} wn{code} 0 rppd w=1u l={spec['hold']}",
        ]
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    (inp, inn), (outp, outn) = spec["input"], spec["output"]
    for code in CODES:
        lines.append(f"let ugf{code} = {PROBE_HZ:g} / imag((v({inp}{code}) - v({inn}{code})) / "
                     f"(v({outp}{code}) - v({outn}{code})))")
    lines += ["print " + " ".join(f"ugf{code}" for code in CODES), ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log):
    values = []
    for code in CODES:
        found = re.search(rf"^ugf{code}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise spicerun.SpiceError(f"no ugf{code} in the log")
        try:
            value = float(found.group(1))
        except ValueError:
            raise spicerun.SpiceError(f"ugf{code} is not a number: {found.group(1)}")
        if not (math.isfinite(value) and value > 0):
            raise spicerun.SpiceError(f"ugf{code} is unusable: {value}")
        values.append(value)
    return values


def simulate(block, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = spicerun.header(folder)
    cells = spicerun.netlist(folder, CELLS)
    log = spicerun.run(deck(block, header, cells), folder, f"trim_{block}", shared=True)
    return parse(log)


def search(block, folder):
    """Best trim code of block ("int1" or "int2") at the corner of the environment."""
    ugfs = simulate(block, folder)
    target = nominal_hz(block)
    code = pick(ugfs, target)
    return {"code": code, "ugf_hz": ugfs[code], "nominal_hz": target, "untrimmed_hz": ugfs[NOMINAL_CODE]}


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------
def main(argv):
    if argv[1:] != ["ugf"]:
        print("usage: trim.py ugf", file=sys.stderr)
        return 2
    folder = spicerun.work_folder("ugf_trim")
    result = search("int1", folder)
    print(f"trim_code = {result['code']}")
    print(f"ugf_trimmed_mhz = {result['ugf_hz'] / 1e6:.4f}")
    print(f"ugf_untrimmed_mhz = {result['untrimmed_hz'] / 1e6:.4f}")
    print(f"trimmed_error_pct = {error_pct(result['ugf_hz'], result['nominal_hz']):.3f}")
    print(f"untrimmed_error_pct = {error_pct(result['untrimmed_hz'], result['nominal_hz']):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
