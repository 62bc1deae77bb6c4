"""Figures of the stock OpenROAD flow on lk_ctrl."""

import json
import math
import re
import sys
from pathlib import Path

from measure.wrdata import fail

STAGE_FOLDER = Path("ihp-sg13g2/lk_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Worst slack of one corner, as flow/corners.tcl writes it
CORNER_LINE = re.compile(r"corner (\S+) (\S+) (\S+)")
# Port declarations and cell instances of the flow's final Verilog
VERILOG_PORT = re.compile(r"^\s*(?:input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", re.MULTILINE)
VERILOG_CELL = re.compile(r"^\s*(\w+)\s+\\?(\S+)\s*\(", re.MULTILINE)
DRIVER_PREFIX = "drive_"
# OpenSTA reports a corner with no constrained path as a slack of 1e30
NO_PATH = 1e20
# The corner report rounds to 0.1 ps, and is held to the flow's own metrics within 1 ps
AGREEMENT_NS = 1e-3

DERATE_SIDES = ("early", "late")
DERATE_KINDS = ("cell", "net")
DERATE_PATHS = ("clock", "data")


class FlowError(RuntimeError):
    """A flow that failed, or a report that is missing or cannot be read."""


def folders(work):
    """Log, report and result folders of a flow run under its work folder."""
    work = Path(work)
    return work / "logs" / STAGE_FOLDER, work / "reports" / STAGE_FOLDER, work / "results" / STAGE_FOLDER


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text()


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: no number for {key}")
    return value


def check_finished(log_folder):
    """Fail when the final report is missing or any step logged an error."""
    log_folder = Path(log_folder)
    read_text(log_folder / "6_report.log")
    for log in sorted(log_folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            if line.startswith("[ERROR"):
                raise FlowError(f"{log}: {line.strip()}")


def route_violations(metrics_path, drc_path):
    """Violations left by detailed routing, from its metrics and its DRC report."""
    count = metric(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise FlowError(f"{metrics_path}: violation count {count} is not a count")
    listed = sum(1 for line in read_text(drc_path).splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"{drc_path}: lists {listed} violations, the route metrics {int(count)}")
    return int(count)


def corner_slacks(text, source="corner report"):
    """Worst slack by corner and check from the corner report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = CORNER_LINE.fullmatch(line.strip())
        if not match:
            raise FlowError(f"{source}:{number}: unreadable line {line.strip()!r}")
        corner, check, value = match.groups()
        if check not in CHECKS:
            raise FlowError(f"{source}:{number}: unknown check {check!r}")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{source}:{number}: slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise FlowError(f"{source}:{number}: no constrained path at {corner} ({value})")
        if (corner, check) in slacks:
            raise FlowError(f"{source}:{number}: {check} at {corner} given twice")
        slacks[corner, check] = slack
    return slacks


def worst_slacks(slacks, corners=CORNERS, source="corner report"):
    """Worst setup and hold slack over the corners, each of which must be present."""
    missing = [f"{check} at {corner}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{source}: no slack for {', '.join(missing)}")
    return tuple(min(slacks[corner, check] for corner in corners) for check in CHECKS)


def derate_pct(text, source="constraints"):
    """Least derate in percent over early and late, cell and net, clock and data delays.

    Reads the global set_timing_derate commands that write_sdc gave for the timer's
    final state. A delay that no command derates counts as 0%.
    """
    factors = {}
    found = False
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word[1:] for word in words[1:] if word.startswith("-")}
        rest = [word for word in words[1:] if not word.startswith("-")]
        if len(rest) != 1:
            # Derates on named cells or instances do not set the global figure
            continue
        try:
            factor = float(rest[0])
        except ValueError:
            raise FlowError(f"{source}:{number}: derate {rest[0]!r} is not a number") from None
        unknown = flags - {"early", "late", "rise", "fall", "clock", "data", "cell_delay", "net_delay", "cell_check"}
        if unknown:
            raise FlowError(f"{source}:{number}: unknown derate option -{sorted(unknown)[0]}")
        found = True
        if flags & {"cell_check"} and not flags & {"cell_delay", "net_delay"}:
            continue
        sides = [side for side in DERATE_SIDES if side in flags] or list(DERATE_SIDES)
        kinds = [kind for kind in DERATE_KINDS if f"{kind}_delay" in flags] or list(DERATE_KINDS)
        paths = [path for path in DERATE_PATHS if path in flags] or list(DERATE_PATHS)
        for side in sides:
            for kind in kinds:
                for path in paths:
                    factors.setdefault((side, kind, path), []).append(factor)
    if not found:
        raise FlowError(f"{source}: no set_timing_derate")

    least = math.inf
    for side in DERATE_SIDES:
        for kind in DERATE_KINDS:
            for path in DERATE_PATHS:
                values = factors.get((side, kind, path), [1.0])
                if side == "early":
                    least = min(least, min((1 - value) * 100 for value in values))
                else:
                    least = min(least, min((value - 1) * 100 for value in values))
    return least


def spice_ports_and_drivers(text, name="lk_ctrl", source="netlist"):
    """Ports and output driver cells of one subcircuit of a SPICE netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, drivers = None, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
        elif ports is not None and keyword.startswith(".ends"):
            return set(ports) - {"VDD", "VSS"}, drivers
        elif ports is not None and keyword.startswith(f"x{DRIVER_PREFIX}"):
            drivers[words[0][1:]] = words[-1]
    raise FlowError(f"{source}: no complete .subckt {name}")


def verilog_ports_and_drivers(text, source="final netlist"):
    """Ports, with buses split into bits, and output driver cells of the flow's Verilog."""
    ports = set()
    for high, low, port in VERILOG_PORT.findall(text):
        if high:
            ports.update(f"{port}{index}" for index in range(min(int(low), int(high)), max(int(low), int(high)) + 1))
        else:
            ports.add(port)
    if not ports:
        raise FlowError(f"{source}: no ports")
    drivers = {name: cell for cell, name in VERILOG_CELL.findall(text) if name.startswith(DRIVER_PREFIX)}
    return ports, drivers


def netlist_mismatches(spice_text, verilog_text, spice_source="netlist", verilog_source="final netlist"):
    """Where the flow's block differs from the simulated lk_ctrl in its ports or sized drivers."""
    spice_ports, spice_drivers = spice_ports_and_drivers(spice_text, source=spice_source)
    verilog_ports, verilog_drivers = verilog_ports_and_drivers(verilog_text, verilog_source)
    if not spice_drivers:
        raise FlowError(f"{spice_source}: lk_ctrl has no output drivers")
    mismatches = []
    if spice_ports != verilog_ports:
        mismatches.append(f"ports differ: {' '.join(sorted(spice_ports ^ verilog_ports))}")
    for name in sorted(set(spice_drivers) | set(verilog_drivers)):
        if spice_drivers.get(name) != verilog_drivers.get(name):
            mismatches.append(f"{name} is {spice_drivers.get(name)} in {spice_source}, "
                              f"{verilog_drivers.get(name)} in {verilog_source}")
    return mismatches


def read_figures(work, netlist):
    """The four figures of a finished flow run, whose block must match the netlist's lk_ctrl."""
    log_folder, report_folder, result_folder = folders(work)
    check_finished(log_folder)

    final_netlist = result_folder / "6_final.v"
    mismatches = netlist_mismatches(read_text(netlist), read_text(final_netlist), netlist, final_netlist)
    if mismatches:
        raise FlowError(f"the flow's lk_ctrl differs from {netlist}: {'; '.join(mismatches)}")

    violations = route_violations(log_folder / "5_2_route.json", report_folder / "5_route_drc.rpt")

    corner_report = report_folder / "6_corners.rpt"
    slacks = corner_slacks(read_text(corner_report), corner_report)
    setup, hold = worst_slacks(slacks, source=corner_report)

    # Hold the corner report to the flow's own worst slack of the same OpenROAD run
    final_metrics = log_folder / "6_report.json"
    metrics = read_metrics(final_metrics)
    for check, worst in zip(CHECKS, (setup, hold)):
        flow_worst = metric(metrics, f"finish__timing__{check}__ws", final_metrics)
        if abs(flow_worst - worst) > AGREEMENT_NS:
            raise FlowError(f"{corner_report}: worst {check} slack {worst:.4f} ns, the flow's metrics "
                            f"{flow_worst:.4f} ns")

    constraints = report_folder / "6_corners.sdc"
    derate = derate_pct(read_text(constraints), constraints)
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        fail("usage: python3 -m measure.flow WORK_FOLDER NETLIST")
    work, netlist = Path(argv[0]), Path(argv[1])
    print(f"flow: reading the reports under {work}, checking the block against {netlist}", file=sys.stderr)
    try:
        figures = read_figures(work, netlist)
    except FlowError as error:
        fail(str(error))
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")


if __name__ == "__main__":
    main()
