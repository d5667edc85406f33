#!/usr/bin/env python3
# ============================================================================
# dwa_flow.py  --  DWA logic through the stock OpenROAD flow
# ============================================================================
"""Route and timing figures of rtl/dwa.sv from the stock flow on ihp-sg13g2.

Each corner is timed in an OpenROAD session of its own, slow with the SDC's
slow ckf edge and fast with its fast one, because one SDC cannot hold both.
"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "dwa"
CONFIG = FLOW / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "dwa"
NUM_CORES = 2

# therm words from a loop in motion flip each bit about every other cycle
ACTIVITY = 0.5

# corner: (Liberty list in the flow, ckf edge of the SDC)
SESSIONS = {
    "slow": ("SLOW_LIB_FILES", "slow"),
    "fast": ("FAST_LIB_FILES", "fast"),
    "typ":  ("TYP_LIB_FILES", "slow"),
}


class FlowError(RuntimeError):
    """A step of the flow failed, or a report it needs is missing or unreadable."""


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    return Path(home)


def make_command(home, folder, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
            f"NUM_CORES={NUM_CORES}", *targets]


def environment():
    # Yosys's abc hangs with a long TMPDIR or where TERM is unset or dumb
    settings = dict(os.environ, TMPDIR="/tmp")
    if settings.get("TERM", "dumb") == "dumb":
        settings["TERM"] = "xterm"
    return settings


def run_flow(home, folder):
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    with open(folder / "flow.log", "w") as log:
        run = subprocess.run(make_command(home, folder), cwd=folder, env=environment(),
                             stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise FlowError(f"the flow exited with {run.returncode}; see {folder / 'flow.log'}")


def flow_variable(home, folder, name):
    run = subprocess.run(make_command(home, folder, f"print-{name}"), cwd=folder, env=environment(),
                         capture_output=True, text=True)
    for line in run.stdout.splitlines():
        if line.startswith(f"{name}:"):
            values = line.split(":", 1)[1].split()
            if values:
                return values
    raise FlowError(f"the flow gives no {name}")


def paths(folder):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    found = {"odb": results / "6_final.odb", "spef": results / "6_final.spef",
             "route": logs / "5_2_route.json", "final": logs / "6_report.json"}
    for name, path in found.items():
        if not path.is_file():
            raise FlowError(f"the flow left no {path.name} ({name})")
    return found


def time_corners(home, folder, found):
    out = folder / "timing"
    out.mkdir(exist_ok=True)
    for corner, (libraries, edge) in SESSIONS.items():
        settings = dict(environment(), DWA_CORNER=corner, DWA_OUT=str(out), DWA_ODB=str(found["odb"]),
                        DWA_SPEF=str(found["spef"]), DWA_SDC=str(FLOW / "constraint.sdc"),
                        DWA_LIBS=" ".join(flow_variable(home, folder, libraries)),
                        DWA_CKF_EDGE=edge, DWA_ACTIVITY=str(ACTIVITY))
        with open(out / f"{corner}.log", "w") as log:
            run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "report.tcl")],
                                 cwd=folder, env=settings, stdout=log, stderr=subprocess.STDOUT)
        if run.returncode != 0:
            raise FlowError(f"timing at {corner} exited with {run.returncode}; see {out / (corner + '.log')}")
    return out


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"report {path} is missing") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"report {path} is not JSON: {error}") from None


def number(table, key, where):
    try:
        value = float(table[key])
    except (KeyError, TypeError, ValueError):
        raise FlowError(f"{where} has no number under {key}") from None
    return value


def worst_slack_ns(path):
    """Least slack over the checks of a report_checks JSON file."""
    checks = read_json(path).get("checks")
    if not checks:
        raise FlowError(f"{path} holds no timing check")
    return min(number(check, "slack", path) for check in checks) * 1e9


def ckf_path(path):
    """The one path of a report_checks JSON file, with its clock path from the clk_flash pin."""
    checks = read_json(path).get("checks")
    if not checks or len(checks) != 1:
        raise FlowError(f"{path} should hold one path launched by ckf")
    check = checks[0]
    clock_path = check.get("source_clock_path") or []
    if check.get("source_clock") != "ckf" or not clock_path or clock_path[0].get("pin") != "clk_flash":
        raise FlowError(f"{path} does not start at the clk_flash pin")
    return check, number(clock_path[0], "arrival", path)


def clock_to_sel_ns(path):
    """Arrival at the sel pin less the arrival at the clk_flash pin.

    Both are read from the path's own points, because a hold check's data
    arrival time is moved by a period to face its capture edge.
    """
    check, edge = ckf_path(path)
    data_path = check.get("source_path") or []
    if not data_path or not str(data_path[-1].get("pin", "")).startswith("sel["):
        raise FlowError(f"{path} does not end at a sel pin")
    return (number(data_path[-1], "arrival", path) - edge) * 1e9


def latest_ckf_ns(path):
    """ckf edge at which the worst path from ckf into ckl would have zero slack."""
    check, edge = ckf_path(path)
    return (edge + number(check, "slack", path)) * 1e9


def power_mw(path):
    table = read_json(path)
    return number(table.get("Total", {}), "total", path) * 1e3


def unchecked(path):
    """Warnings of check_setup: unconstrained endpoints, unclocked registers, loops."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise FlowError(f"report {path} is missing") from None
    return [line for line in text.splitlines() if line.strip()]


def route_violations(route):
    """Detailed-route DRC errors and antenna nets left after the last iteration."""
    table = read_json(route)
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        total += int(number(table, key, route))
    return total


def cell_count(final):
    return int(number(read_json(final), "finish__design__instance__count", final))


def figures(found, timing):
    setup = {corner: worst_slack_ns(timing / f"{corner}_setup.json") for corner in ("slow", "fast")}
    hold = {corner: worst_slack_ns(timing / f"{corner}_hold.json") for corner in ("slow", "fast")}
    for corner in ("slow", "fast"):
        lines = unchecked(timing / f"{corner}_check_setup.txt")
        if lines:
            raise FlowError(f"check_setup at {corner}: " + "; ".join(lines[:5]))
    return {
        "route_violations": route_violations(found["route"]),
        "setup_slack_ns": min(setup.values()),
        "hold_slack_ns": min(hold.values()),
        "setup_slack_slow_ns": setup["slow"],
        "setup_slack_fast_ns": setup["fast"],
        "hold_slack_slow_ns": hold["slow"],
        "hold_slack_fast_ns": hold["fast"],
        "ckf_to_sel_slow_ns": clock_to_sel_ns(timing / "slow_sel_late.json"),
        "ckf_to_sel_fast_ns": clock_to_sel_ns(timing / "fast_sel_early.json"),
        "ckf_latest_slow_ns": latest_ckf_ns(timing / "slow_ckf_to_ckl.json"),
        "cell_count": cell_count(found["final"]),
        "logic_power_mw": power_mw(timing / "typ_power.json"),
    }


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "dwa_flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        home = flow_home()
        run_flow(home, folder)
        found = paths(folder)
        values = figures(found, time_corners(home, folder, found))
    except FlowError as error:
        print(f"dwa_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"power_activity = {ACTIVITY}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
