"""Tests of the flow report reader."""

import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.flow import FlowError

import spef_cases

CASES = Path(__file__).resolve().parent / "cases"

# Case file of each log and report of a finished run
LOGS = {
    "6_report.log": "flow_report.log",
    "6_report.json": "flow_report.json",
    "5_2_route.json": "flow_route.json",
}
REPORTS = {
    "5_route_drc.rpt": "flow_route_drc.rpt",
    "6_corners.rpt": "flow_corners.rpt",
    "6_corners.sdc": "flow_constraints.sdc",
    "6_latency.rpt": "flow_latency.rpt",
}
RESULTS = {
    "6_final.v": "flow_final.v",
    "6_final.spef": "flow_final.spef",
}
NETLIST = CASES / "flow_ctrl.spice"
# SPEF cases, kept as text in tests/spef_cases.py
SPEF_CASES = {"flow_final.spef": spef_cases.FLOW_FINAL}


def work_folder(tmp_path, changes=None):
    """Work folder of one run, with some files taken from other cases or left out (None)."""
    changes = changes or {}
    assert set(changes) <= set(LOGS) | set(REPORTS) | set(RESULTS)
    for folder, files in zip(flow.folders(tmp_path), (LOGS, REPORTS, RESULTS)):
        folder.mkdir(parents=True)
        for name, case in files.items():
            case = changes.get(name, case)
            if case is not None:
                if case in SPEF_CASES:
                    spef_cases.written(name, SPEF_CASES[case], folder)
                else:
                    shutil.copy(CASES / case, folder / name)
    return tmp_path


def test_good_run_gives_known_figures(tmp_path):
    figures = flow.read_figures(work_folder(tmp_path), NETLIST)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.1234)
    assert figures["hold_slack_ns"] == pytest.approx(0.0550)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["clock_latency_ns"] == pytest.approx({
        ("BUSY", "slow"): 0.3650, ("PRE_N", "slow"): 0.3613,
        ("BUSY", "fast"): 0.1520, ("PRE_N", "fast"): 0.1498,
    })


def test_main_prints_four_figures(tmp_path, capsys):
    flow.main([str(work_folder(tmp_path)), str(NETLIST)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0",
        "setup_slack_ns = 0.1234",
        "hold_slack_ns = 0.0550",
        "derate_pct = 5.00",
        "clock_latency_BUSY_fast = 0.1520",
        "clock_latency_BUSY_slow = 0.3650",
        "clock_latency_PRE_N_fast = 0.1498",
        "clock_latency_PRE_N_slow = 0.3613",
    ]


def test_garbled_corner_report_fails(tmp_path):
    with pytest.raises(FlowError, match="unreadable line"):
        flow.read_figures(work_folder(tmp_path, {"6_corners.rpt": "flow_corners_garbled.rpt"}), NETLIST)


def test_missing_corner_fails(tmp_path):
    with pytest.raises(FlowError, match="setup at fast, hold at fast"):
        flow.read_figures(work_folder(tmp_path, {"6_corners.rpt": "flow_corners_no_fast.rpt"}), NETLIST)


def test_missing_file_fails_with_a_message(tmp_path, capsys):
    work = work_folder(tmp_path, {"6_corners.sdc": None})
    with pytest.raises(SystemExit) as stop:
        flow.main([str(work), str(NETLIST)])
    assert stop.value.code != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "6_corners.sdc: no such file" in output.err


def work_with(tmp_path, kind, name, text):
    """Work folder of the good case with one file of its logs (0), reports (1) or results (2) replaced."""
    work = work_folder(tmp_path)
    (flow.folders(work)[kind] / name).write_text(text)
    return work


def test_failed_flow_fails(tmp_path):
    work = work_with(tmp_path, 0, "5_1_grt.log", "[ERROR GRT-0116] Global routing finished with congestion.\n")
    with pytest.raises(FlowError, match="GRT-0116"):
        flow.read_figures(work, NETLIST)


def test_unfinished_flow_fails(tmp_path):
    with pytest.raises(FlowError, match="6_report.log: no such file"):
        flow.read_figures(work_folder(tmp_path, {"6_report.log": None}), NETLIST)


def test_route_violations_are_counted(tmp_path):
    work = work_folder(tmp_path, {"5_2_route.json": "flow_route_two.json",
                                  "5_route_drc.rpt": "flow_route_two_drc.rpt"})
    assert flow.read_figures(work, NETLIST)["route_violations"] == 2


def test_route_metrics_against_drc_report_fail(tmp_path):
    work = work_folder(tmp_path, {"5_2_route.json": "flow_route_two.json"})
    with pytest.raises(FlowError, match="lists 0 violations, the route metrics 2"):
        flow.read_figures(work, NETLIST)


def test_corner_report_against_flow_metrics_fails(tmp_path):
    work = work_with(tmp_path, 0, "6_report.json",
                     '{"finish__timing__setup__ws": 0.2, "finish__timing__hold__ws": 0.055}')
    with pytest.raises(FlowError, match="worst setup slack"):
        flow.read_figures(work, NETLIST)


def test_cell_other_than_simulated_fails(tmp_path):
    # Take the routed netlist with PRE_N's driver one size down
    text = (CASES / "flow_final.v").read_text().replace("sg13g2_buf_16 drive_pre_n", "sg13g2_buf_8 drive_pre_n")
    work = work_with(tmp_path, 2, "6_final.v", text)
    with pytest.raises(FlowError, match="only in .*flow_ctrl.spice: Xdrive_pre_n PRE_N run VDD VSS sg13g2_buf_16"):
        flow.read_figures(work, NETLIST)


def test_capacitance_other_than_simulated_fails(tmp_path):
    text = spef_cases.FLOW_FINAL.replace("*D_NET *7 0.0015", "*D_NET *7 0.0016")
    work = work_with(tmp_path, 2, "6_final.spef", text)
    with pytest.raises(FlowError, match="only in the routed netlist: Crun run VSS 1.6000f"):
        flow.read_figures(work, NETLIST)


def test_simulated_netlist_with_other_ports_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(NETLIST.read_text().replace("CLK A0 A1 PRE_N BUSY", "CLK A1 A0 PRE_N BUSY"))
    with pytest.raises(FlowError, match="ports differ"):
        flow.read_figures(work_folder(tmp_path / "work"), netlist)


def test_simulated_netlist_read_through_an_include(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{NETLIST}"\n')
    assert flow.read_figures(work_folder(tmp_path / "work"), netlist)["route_violations"] == 0


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(FlowError, match="6_final.spef: no such file"):
        flow.read_figures(work_folder(tmp_path, {"6_final.spef": None}), NETLIST)


def test_latency_picks_the_latest_flop_in_either_order():
    text = (CASES / "flow_latency.rpt").read_text()
    latencies = flow.clock_latencies(text, {"BUSY", "PRE_N"})
    # At slow the later flop comes second, at fast first
    assert latencies["BUSY", "slow"] == pytest.approx(0.3650)
    assert latencies["BUSY", "fast"] == pytest.approx(0.1520)


def test_latency_of_a_bus_is_its_worst_bit():
    text = (CASES / "flow_latency.rpt").read_text()
    text = text.replace("Endpoint: BUSY", "Endpoint: A_Q[1]").replace("Endpoint: PRE_N", "Endpoint: A_Q[0]")
    latencies = flow.clock_latencies(text, {"A_Q"})
    assert latencies == pytest.approx({("A_Q", "slow"): 0.3650, ("A_Q", "fast"): 0.1520})


def test_garbled_latency_report_fails():
    text = (CASES / "flow_latency.rpt").read_text()
    with pytest.raises(FlowError, match="no clock pin"):
        flow.clock_latencies(text.replace("run$_DFF_PN0_/CLK", "run$_DFF_PN0_/CK ???"), {"BUSY", "PRE_N"})
    with pytest.raises(FlowError, match="no single readable endpoint and corner"):
        flow.clock_latencies(text.replace("Corner: fast", "Corner:"), {"BUSY", "PRE_N"})
    with pytest.raises(FlowError, match="text before the first path"):
        flow.clock_latencies("report_checks\n" + text, {"BUSY", "PRE_N"})
    with pytest.raises(FlowError, match="no flop-launched path to PRE_N at fast"):
        flow.clock_latencies(text.rsplit("Startpoint:", 1)[0], {"BUSY", "PRE_N"})
    with pytest.raises(FlowError, match="WEN at slow, WEN at fast"):
        flow.clock_latencies(text, {"BUSY", "PRE_N", "WEN"})
    with pytest.raises(FlowError, match="no flop-launched path"):
        flow.clock_latencies("", {"BUSY"})


def test_missing_latency_report_fails(tmp_path):
    with pytest.raises(FlowError, match="6_latency.rpt: no such file"):
        flow.read_figures(work_folder(tmp_path, {"6_latency.rpt": None}), NETLIST)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FlowError, match="no such file"):
        flow.read_figures(work_folder(tmp_path), tmp_path / "lk_ctrl.spice")


def test_split_derate_gives_the_least():
    text = (CASES / "flow_constraints_split.sdc").read_text()
    assert flow.derate_pct(text) == pytest.approx(3.0)


def test_missing_derate_fails():
    text = (CASES / "flow_constraints_no_derate.sdc").read_text()
    with pytest.raises(FlowError, match="no set_timing_derate"):
        flow.derate_pct(text)
