#!/usr/bin/env python3
# ============================================================================
# trim.py  --  integrator unity-gain trim search
# ============================================================================
"""Pick the capacitor trim code of an integrator from its simulated unity-gain frequency.

Each code's unity-gain frequency Gm/(2 pi C) is taken from an AC run at
1 MHz as f / Im(vin/vout), which removes the integrator's finite output
resistance. Code 1 is the nominal code of captrim.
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

BLOCKS = {
    "int1": {"cell": "gm1", "gm": 0.4993e-3, "cnom": 9.9e-12, "input_cm": 0.90, "pin": "vcm1"},
    "int2": {"cell": "gm2", "gm": 300e-6, "cnom": 1.17e-12, "input_cm": 0.60, "pin": "vcm2"},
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
        "vdda  vdda  0  {vdd}",
        "vddd  vddd  0  {vddd}",
        "vpd   pd    0  0",
    ]
    for code in CODES:
        t0 = "vddd" if code & 1 else "0"
        t1 = "vddd" if code & 2 else "0"
        lines += [
            f"ib{code}   vdda  ib{code}  10u",
            f"vsp{code}  sp{code}  0  dc {spec['input_cm']} ac 0.5",
            f"vsn{code}  sn{code}  0  dc {spec['input_cm']} ac -0.5",
            f"rsp{code}  sp{code}  ip{code}  100",
            f"rsn{code}  sn{code}  in{code}  100",
            f"xgm{code}  vdda 0 ip{code} in{code} op{code} on{code} cm{code} ib{code} pd {spec['cell']}",
            f"xcp{code}  op{code} 0 {t0} {t1} captrim cnom={spec['cnom']:.4g}",
            f"xcn{code}  on{code} 0 {t0} {t1} captrim cnom={spec['cnom']:.4g}",
        ]
    lines += [".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}"]
    for code in CODES:
        lines.append(f"let ugf{code} = {PROBE_HZ:g} / imag((v(ip{code}) - v(in{code})) / (v(op{code}) - v(on{code})))")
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
    cells = spicerun.netlist(folder, [BLOCKS[block]["cell"], "captrim"])
    log = spicerun.run(deck(block, header, cells), folder, f"trim_{block}")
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
