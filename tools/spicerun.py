#!/usr/bin/env python3
# ============================================================================
# spicerun.py  --  corner headers and ngspice runs for command benches
# ============================================================================
"""Corner headers, cell netlists and checked ngspice runs for the command benches.

Under the sign-off tool the header and the cell netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand, the same corner table as
the specification's is written out here.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Corners of the specification, for hand runs only
CORNERS = {
    "tt":      {"process": "tt", "vdd": 1.2,  "temp": 27,  "res": "typ", "cap": "typ"},
    "ss_hot":  {"process": "ss", "vdd": 1.08, "temp": 85,  "res": "wcs", "cap": "wcs"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"},
}

LEAVES = ["bias", "vtoi", "gm1", "gm2", "gm3", "captrim", "ladder", "comparator",
          "dacarray", "daccell", "dacpcomp", "dumpbuf", "retime", "clkbuf", "flashclk"]

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|too (few|many) parameters|could not find",
                    re.I | re.M)


class SpiceError(RuntimeError):
    """ngspice failed, or printed an error that voids its results."""


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", os.environ.get("HODRIN_CORNER", "tt"))


def supply():
    """Analog and digital supply of the corner."""
    if "SIGNOFF_VDD" in os.environ:
        vdd = float(os.environ["SIGNOFF_VDD"])
        return vdd, float(os.environ.get("SIGNOFF_VDDD", vdd))
    vdd = CORNERS[corner_name()]["vdd"]
    return vdd, vdd


def header(folder):
    """Path of a header that loads the corner's models, temperature and supplies."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"])
    corner = CORNERS[corner_name()]
    lines = [
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner['res']}",
        f".lib cornerCAP.lib cap_{corner['cap']}",
        ".option method=gear reltol=1e-4",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']} vddd={corner['vdd']}",
    ]
    path = Path(folder) / "header.spice"
    path.write_text("* hand-run header, corner " + corner_name() + "\n" + "\n".join(lines) + "\n")
    return path


def netlist(folder, cells=LEAVES):
    """Path of a file holding the leaf blocks' subcircuits."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"])
    path = Path(folder) / "cells.spice"
    path.write_text("".join(f'.include "{ROOT / "ip" / (cell + ".spice")}"\n' for cell in cells))
    return path


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / name / corner_name()))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


class Job:
    """One ngspice process in the background, with its deck and log paths."""

    def __init__(self, process, path, log):
        self.process, self.path, self.log = process, path, log
        self.cpu_s = None

    def stop(self):
        """Kill the process if it still runs, so a failed bench leaves none behind."""
        if self.process.returncode is None:
            self.process.kill()
            self.process.wait()


def start(deck, folder, stem):
    """Write a deck into folder and start ngspice on it without waiting."""
    folder = Path(folder)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(ROOT / "spice")
    log = folder / f"{stem}.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT, text=True)
    return Job(process, path, log)


def finish(job):
    """Wait for a job. Returns its log and sets job.cpu_s; raises SpiceError on any failure."""
    # wait4 gives this child's own CPU time, so two runs may overlap
    _, status, usage = os.wait4(job.process.pid, 0)
    job.process.returncode = os.waitstatus_to_exitcode(status)
    job.cpu_s = usage.ru_utime + usage.ru_stime
    log = job.log.read_text()
    if job.process.returncode != 0:
        raise SpiceError(f"ngspice exited with {job.process.returncode} on {job.path}")
    if found := ERRORS.search(log):
        raise SpiceError(f"ngspice on {job.path}: {found.group(0).strip()}")
    return log


def run(deck, folder, stem):
    """Run a deck text in folder. Returns the log; raises SpiceError on any failure."""
    return finish(start(deck, folder, stem))
