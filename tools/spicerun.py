#!/usr/bin/env python3
# ============================================================================
# spicerun.py  --  corner headers and ngspice runs for command benches
# ============================================================================
"""Corner headers, cell netlists and checked ngspice runs for the command benches.

Under the sign-off tool the header and the cell netlist come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST. By hand, the same corner table as
the specification's is written out here.
"""

import fcntl
import hashlib
import os
import re
import shutil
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


INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.I)

# Runs that several benches make with the same deck, under the project's build folder
SHARED = Path(os.environ.get("HODRIN_SHARED_RUNS", ROOT / "build" / "run" / "shared"))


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

    def __init__(self, process, path, log, lock=None, key=None):
        self.process, self.path, self.log = process, path, log
        self.lock, self.key = lock, key
        self.cpu_s = None
        self.reused = False

    def stop(self):
        """Kill the process if it still runs, so a failed bench leaves none behind."""
        if self.process is not None and self.process.returncode is None:
            self.process.kill()
            self.process.wait()
        self._release()

    def _release(self):
        if self.lock is not None:
            fcntl.flock(self.lock, fcntl.LOCK_UN)
            self.lock.close()
            self.lock = None


def _expanded(text, base, seen):
    """Deck text with its includes put in place, relative to base, and its comment lines left out."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        if found := INCLUDE.match(line):
            path = (Path(base) / found.group(1)).resolve()
            if path in seen:
                raise SpiceError(f"{path} includes itself")
            lines.append(_expanded(path.read_text(), path.parent, seen | {path}))
        else:
            lines.append(line)
    return "\n".join(lines)


def deck_key(deck, folder):
    """Digest of a deck with every included file in place, and of the simulator's own setup.

    Two decks that differ only in where their header and cell files lie, or in
    comment lines, give the same key; any other difference gives another.
    """
    digest = hashlib.sha256(_expanded(deck, folder, frozenset()).encode())
    init = Path(os.environ.get("SPICE_USERINIT_DIR", ROOT / "spice")) / ".spiceinit"
    if init.exists():
        digest.update(init.read_bytes())
    return digest.hexdigest()[:32]


def _reuse(entry, folder, stem, path):
    """Copy a finished shared run into folder under stem; returns its Job."""
    for item in entry.iterdir():
        if item.name in ("run.sp", "run.log", "cpu_s"):
            continue
        shutil.copy2(item, Path(folder) / item.name)
    log = Path(folder) / f"{stem}.log"
    shutil.copy2(entry / "run.log", log)
    job = Job(None, path, log)
    job.cpu_s = float((entry / "cpu_s").read_text())
    job.reused = True
    return job


def start(deck, folder, stem, shared=False):
    """Write a deck into folder and start ngspice on it without waiting.

    A shared deck runs once for every bench of the same build: a second bench
    that asks for the same key waits for the first and takes a copy of its
    files. The lock is held from the start of the run to its end.
    """
    folder = Path(folder)
    path = folder / f"{stem}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment["SPICE_USERINIT_DIR"] = str(ROOT / "spice")
    log = folder / f"{stem}.log"
    if not shared:
        with open(log, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                       stdout=stream, stderr=subprocess.STDOUT, text=True)
        return Job(process, path, log)

    # the shared run goes in a folder of its own, where a relative path would point elsewhere
    for line in deck.splitlines():
        if (found := INCLUDE.match(line)) and not Path(found.group(1)).is_absolute():
            raise SpiceError(f"shared deck {path} includes the relative path {found.group(1)}")
    key = deck_key(deck, folder)
    SHARED.mkdir(parents=True, exist_ok=True)
    lock = open(SHARED / f"{key}.lock", "w")
    fcntl.flock(lock, fcntl.LOCK_EX)
    entry = SHARED / key
    if entry.is_dir():
        fcntl.flock(lock, fcntl.LOCK_UN)
        lock.close()
        return _reuse(entry, folder, stem, path)
    work = SHARED / f"{key}.work"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    (work / "run.sp").write_text(deck)
    with open(work / "run.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=work, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT, text=True)
    return Job(process, path, log, lock=lock, key=key)


def finish(job):
    """Wait for a job. Returns its log and sets job.cpu_s; raises SpiceError on any failure."""
    if job.reused:
        return job.log.read_text()
    try:
        # wait4 gives this child's own CPU time, so two runs may overlap
        _, status, usage = os.wait4(job.process.pid, 0)
        job.process.returncode = os.waitstatus_to_exitcode(status)
        job.cpu_s = usage.ru_utime + usage.ru_stime
        if job.key is not None:
            work = SHARED / f"{job.key}.work"
            log = (work / "run.log").read_text()
            job.log.write_text(log)
        else:
            log = job.log.read_text()
        if job.process.returncode != 0:
            raise SpiceError(f"ngspice exited with {job.process.returncode} on {job.path}")
        if found := ERRORS.search(log):
            raise SpiceError(f"ngspice on {job.path}: {found.group(0).strip()}")
        if job.key is not None:
            (work / "cpu_s").write_text(f"{job.cpu_s}\n")
            work.rename(SHARED / job.key)
            _reuse(SHARED / job.key, job.path.parent, job.path.stem, job.path)
        return log
    finally:
        job._release()


def run(deck, folder, stem, shared=False):
    """Run a deck text in folder. Returns the log; raises SpiceError on any failure."""
    return finish(start(deck, folder, stem, shared))
