"""Tests of the flow report reader."""

import shutil
from pathlib import Path

import pytest

from measure import flow
from measure.flow import FlowError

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
}
RESULTS = {
    "6_final.v": "flow_final.v",
}
NETLIST = CASES / "flow_ctrl.spice"


def work_folder(tmp_path, changes=None):
    """Work folder of one run, with some files taken from other cases or left out (None)."""
    changes = changes or {}
    assert set(changes) <= set(LOGS) | set(REPORTS) | set(RESULTS)
    for folder, files in zip(flow.folders(tmp_path), (LOGS, REPORTS, RESULTS)):
        folder.mkdir(parents=True)
        for name, case in files.items():
            case = changes.get(name, case)
            if case is not None:
                shutil.copy(CASES / case, folder / name)
    return tmp_path


def test_good_run_gives_known_figures(tmp_path):
    figures = flow.read_figures(work_folder(tmp_path), NETLIST)
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(0.1234)
    assert figures["hold_slack_ns"] == pytest.approx(0.0550)
    assert figures["derate_pct"] == pytest.approx(5.0)


def test_main_prints_four_figures(tmp_path, capsys):
    flow.main([str(work_folder(tmp_path)), str(NETLIST)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "route_violations = 0",
        "setup_slack_ns = 0.1234",
        "hold_slack_ns = 0.0550",
        "derate_pct = 5.00",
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


def test_driver_other_than_simulated_fails(tmp_path):
    # Take the good netlist with PRE_N's driver one size down
    text = (CASES / "flow_final.v").read_text().replace("sg13g2_buf_16 drive_pre_n", "sg13g2_buf_8 drive_pre_n")
    work = work_with(tmp_path, 2, "6_final.v", text)
    with pytest.raises(FlowError, match="drive_pre_n is sg13g2_buf_16 in .*, sg13g2_buf_8 in"):
        flow.read_figures(work, NETLIST)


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
