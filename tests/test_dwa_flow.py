# ============================================================================
# test_dwa_flow.py  --  DWA flow: reading the routed logic's reports
# ============================================================================

import json

import pytest

import dwa_flow


def check(slack, source="ckf", start_arrival=1.95e-9, end_pin="sel[1]", end_arrival=3.527e-9,
          data_arrival=None):
    return {
        "type": "output_delay",
        "source_clock": source,
        "source_clock_path": [{"pin": "clk_flash" if source == "ckf" else "clk", "arrival": start_arrival},
                              {"pin": "flash[0]$_DFF_PP0_/CLK", "arrival": start_arrival + 0.35e-9}],
        "source_path": [{"pin": "flash[0]$_DFF_PP0_/Q", "arrival": start_arrival + 0.67e-9},
                        {"pin": end_pin, "arrival": end_arrival}],
        "data_arrival_time": end_arrival if data_arrival is None else data_arrival,
        "endpoint": end_pin,
        "slack": slack,
    }


def write(path, table):
    path.write_text(json.dumps(table))
    return path


def timing_folder(tmp_path, setup=(-0.5e-9, 0.2e-9), hold=(0.7e-9, 0.3e-9)):
    """Reports of a routed run as report.tcl writes them, slow then fast."""
    timing = tmp_path / "timing"
    timing.mkdir()
    for corner, setup_slack, hold_slack in zip(("slow", "fast"), setup, hold):
        write(timing / f"{corner}_setup.json", {"checks": [check(2.2e-9), check(setup_slack)]})
        write(timing / f"{corner}_hold.json", {"checks": [check(3.6e-9), check(hold_slack)]})
        (timing / f"{corner}_check_setup.txt").write_text("")
    write(timing / "slow_sel_late.json", {"checks": [check(-0.55e-9)]})
    write(timing / "fast_sel_early.json",
          {"checks": [check(4.1e-9, start_arrival=0.7e-9, end_arrival=1.116e-9, data_arrival=7.366e-9)]})
    write(timing / "slow_ckf_to_ckl.json", {"checks": [check(-0.58e-9)]})
    write(timing / "typ_power.json", {"Total": {"internal": 5.91e-4, "switching": 3.21e-4, "total": 9.12e-4}})
    logs = tmp_path / "logs"
    logs.mkdir()
    found = {
        "route": write(logs / "5_2_route.json", {"detailedroute__route__drc_errors": 0,
                                                 "detailedroute__antenna__violating__nets": 0}),
        "final": write(logs / "6_report.json", {"finish__design__instance__count": 172}),
    }
    return found, timing


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_of_a_known_run(tmp_path):
    values = dwa_flow.figures(*timing_folder(tmp_path))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.5)
    assert values["hold_slack_ns"] == pytest.approx(0.3)
    assert values["ckf_to_sel_slow_ns"] == pytest.approx(1.577)
    assert values["ckf_to_sel_fast_ns"] == pytest.approx(0.416)
    assert values["ckf_latest_slow_ns"] == pytest.approx(1.37)
    assert values["cell_count"] == 172
    assert values["logic_power_mw"] == pytest.approx(0.912)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_taken_from_either_corner(tmp_path, order):
    setup = (-0.5e-9, 0.2e-9)[::order]
    hold = (0.7e-9, 0.3e-9)[::order]
    values = dwa_flow.figures(*timing_folder(tmp_path, setup, hold))
    assert values["setup_slack_ns"] == pytest.approx(-0.5)
    assert values["hold_slack_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("slacks", [[2.2e-9, -0.3e-9, 0.1e-9], [-0.3e-9, 0.1e-9, 2.2e-9]])
def test_worst_slack_of_a_report(tmp_path, slacks):
    path = write(tmp_path / "setup.json", {"checks": [check(slack) for slack in slacks]})
    assert dwa_flow.worst_slack_ns(path) == pytest.approx(-0.3)


def test_route_violations_add_drc_and_antenna(tmp_path):
    path = write(tmp_path / "route.json", {"detailedroute__route__drc_errors": 2,
                                           "detailedroute__antenna__violating__nets": 1})
    assert dwa_flow.route_violations(path) == 3


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["slow_setup.json", "fast_hold.json", "slow_sel_late.json",
                                  "fast_sel_early.json", "slow_ckf_to_ckl.json", "typ_power.json",
                                  "fast_check_setup.txt"])
def test_missing_report_fails(tmp_path, name):
    found, timing = timing_folder(tmp_path)
    (timing / name).unlink()
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.figures(found, timing)


@pytest.mark.parametrize("text", ["", "{\"checks\": [", "{\"checks\": []}", "{\"checks\": [{\"slack\": \"n/a\"}]}"])
def test_garbled_timing_report_fails(tmp_path, text):
    path = tmp_path / "setup.json"
    path.write_text(text)
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.worst_slack_ns(path)


def test_route_report_without_its_count_fails(tmp_path):
    path = write(tmp_path / "route.json", {"detailedroute__route__drc_errors": 0})
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.route_violations(path)


def test_unconstrained_endpoint_fails(tmp_path):
    found, timing = timing_folder(tmp_path)
    (timing / "slow_check_setup.txt").write_text("Warning: There is 1 unconstrained endpoint.\n  sel[3]\n")
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.figures(found, timing)


@pytest.mark.parametrize("path_check", [
    check(-0.5e-9, source="ckl"),
    check(-0.5e-9, end_pin="dout[1]$_DFF_NP0_/D"),
])
def test_sel_path_from_elsewhere_fails(tmp_path, path_check):
    path = write(tmp_path / "sel.json", {"checks": [path_check]})
    with pytest.raises(dwa_flow.FlowError):
        dwa_flow.clock_to_sel_ns(path)


def test_missing_flow_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    assert dwa_flow.main() != 0
    assert "=" not in capsys.readouterr().out
