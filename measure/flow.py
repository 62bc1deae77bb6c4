"""Figures of the stock OpenROAD flow on lk_ctrl."""

import importlib.util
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
# Output declarations of the flow's final Verilog
VERILOG_OUTPUT = re.compile(r"^\s*output\s+(?:\[\d+:\d+\]\s*)?(\w+)\s*;", re.MULTILINE)
# Lines of a path in the latency report
PATH_START = re.compile(r"Startpoint: (\S+) \((.*)\)")
PATH_END = re.compile(r"Endpoint: (\S+) \((.*)\)")
PATH_CORNER = re.compile(r"Corner: (\S+)")
PATH_POINT = re.compile(r"(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+[\^v]\s+(\S+)\s+\((\S+)\)")
BUS_BIT = re.compile(r"(\w+)\[(\d+)\]")
CONVERTER = Path(__file__).resolve().parent.parent / "scripts/ctrl_netlist.py"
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


def clock_latencies(text, outputs, corners=CORNERS, source="latency report"):
    """Worst clock latency of the launching flops of each output, by output and corner.

    Reads report_checks paths with the clock expanded. A bus counts as one output, and
    each output needs a flop-launched path at every corner.
    """
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if blocks[0].strip():
        raise FlowError(f"{source}: text before the first path")
    latencies = {}
    for number, block in enumerate(blocks[1:], start=1):
        # OpenSTA moves the description of a long name onto the next line
        lines = []
        for line in block.splitlines():
            if line.strip().startswith("(") and lines and lines[-1].startswith(("Startpoint:", "Endpoint:")):
                lines[-1] += " " + line.strip()
            else:
                lines.append(line.strip())
        start = PATH_START.fullmatch(lines[0])
        if not start:
            raise FlowError(f"{source}: path {number}: unreadable start {lines[0]!r}")
        ends = [PATH_END.fullmatch(line) for line in lines if line.startswith("Endpoint:")]
        found_corners = [PATH_CORNER.fullmatch(line) for line in lines if line.startswith("Corner:")]
        if len(ends) != 1 or not ends[0] or len(found_corners) != 1 or not found_corners[0]:
            raise FlowError(f"{source}: path {number}: no single readable endpoint and corner")
        if "flip-flop" not in start.group(2):
            continue
        flop = start.group(1)
        endpoint = ends[0].group(1)
        corner = found_corners[0].group(1)
        if corner not in corners:
            raise FlowError(f"{source}: path {number}: unknown corner {corner!r}")
        bit = BUS_BIT.fullmatch(endpoint)
        output = bit.group(1) if bit else endpoint
        if output not in outputs:
            raise FlowError(f"{source}: path {number}: {endpoint} is not an output")

        # The launching flop's clock pin is its first pin on the path, and its output the next
        points = [PATH_POINT.fullmatch(line) for line in lines]
        pins = [point.group(3) if point else None for point in points]
        first = next((index for index, pin in enumerate(pins) if pin and pin.startswith(f"{flop}/")), None)
        latency = None
        if first is not None and first + 1 < len(pins) and (pins[first + 1] or "").startswith(f"{flop}/"):
            latency = float(points[first].group(2))
        if latency is None:
            raise FlowError(f"{source}: path {number}: no clock pin of {flop}")
        key = (output, corner)
        latencies[key] = max(latencies.get(key, -math.inf), latency)

    missing = [f"{output} at {corner}" for output in sorted(outputs) for corner in corners
               if (output, corner) not in latencies]
    if missing:
        raise FlowError(f"{source}: no flop-launched path to {', '.join(missing)}")
    return latencies


def output_ports(text, source="final netlist"):
    outputs = set(VERILOG_OUTPUT.findall(text))
    if not outputs:
        raise FlowError(f"{source}: no outputs")
    return outputs


def subcircuit(path, name="lk_ctrl", depth=0):
    """The lines of one .subckt, joined and stripped, following includes; None if absent."""
    path = Path(path)
    text = read_text(path)
    if depth > 4:
        raise FlowError(f"{path}: includes nest too deep")
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    body = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1] == name:
                body = [" ".join(words)]
            elif keyword == ".include" and len(words) == 2:
                included = Path(words[1].strip("\"'"))
                if not included.is_absolute():
                    included = path.parent / included
                if included.name != "sg13g2_stdcell.spice":
                    found = subcircuit(included, name, depth + 1)
                    if found:
                        return found
        else:
            body.append(" ".join(words))
            if keyword.startswith(".ends"):
                return body
    if body is not None:
        raise FlowError(f"{path}: .subckt {name} has no .ends")
    return None


def load_converter():
    spec = importlib.util.spec_from_file_location("ctrl_netlist", CONVERTER)
    if spec is None or not CONVERTER.is_file():
        raise FlowError(f"{CONVERTER}: no such file")
    converter = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(converter)
    return converter


def netlist_mismatches(netlist, final_netlist, extraction, top="lk_ctrl"):
    """Where the simulated lk_ctrl differs from the one converted from the routed netlist."""
    simulated = subcircuit(netlist, top)
    if simulated is None:
        raise FlowError(f"{netlist}: no .subckt {top}")

    # Take the simulated port order, with buses by base name
    converter = load_converter()
    try:
        ports = converter.read_verilog(final_netlist, top)[0]
    except converter.NetlistError as error:
        raise FlowError(str(error)) from None
    order = []
    for node in simulated[0].split()[2:]:
        base = next((port for port, (_, bits) in ports.items()
                     if node == port or (len(bits) > 1 and re.fullmatch(re.escape(port) + r"\d+", node))), node)
        if base not in order and base not in converter.SUPPLIES:
            order.append(base)
    try:
        text = converter.netlist(final_netlist, extraction, order, top)
    except converter.NetlistError as error:
        raise FlowError(f"converting the routed netlist: {error}") from None
    converted = [" ".join(line.split()) for line in text.splitlines()]
    converted = converted[next(index for index, line in enumerate(converted) if line.startswith(".subckt")):]
    converted = [line for line in converted if line and not line.startswith("*")]

    mismatches = []
    if simulated[0] != converted[0]:
        mismatches.append(f"ports differ: {simulated[0]!r} against {converted[0]!r}")
    only_simulated = sorted(set(simulated[1:]) - set(converted[1:]))
    only_converted = sorted(set(converted[1:]) - set(simulated[1:]))
    for line in only_simulated[:5]:
        mismatches.append(f"only in {netlist}: {line}")
    for line in only_converted[:5]:
        mismatches.append(f"only in the routed netlist: {line}")
    hidden = len(only_simulated) + len(only_converted) - min(len(only_simulated), 5) - min(len(only_converted), 5)
    if hidden:
        mismatches.append(f"{hidden} more lines differ")
    if not mismatches and simulated[1:] != converted[1:]:
        mismatches.append("the same lines in another order or repeated")
    return mismatches


def read_figures(work, netlist):
    """The figures of a finished flow run, whose routed block must be the simulated lk_ctrl."""
    log_folder, report_folder, result_folder = folders(work)
    check_finished(log_folder)

    final_netlist = result_folder / "6_final.v"
    extraction = result_folder / "6_final.spef"
    read_text(final_netlist)
    read_text(extraction)
    mismatches = netlist_mismatches(netlist, final_netlist, extraction)
    if mismatches:
        raise FlowError(f"{netlist} is not the lk_ctrl converted from {final_netlist}: {'; '.join(mismatches)}")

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

    latency_report = report_folder / "6_latency.rpt"
    outputs = output_ports(read_text(final_netlist), final_netlist)
    latencies = clock_latencies(read_text(latency_report), outputs, source=latency_report)
    return {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "derate_pct": derate,
        "clock_latency_ns": latencies,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        fail("usage: python3 -m measure.flow WORK_FOLDER NETLIST")
    work, netlist = Path(argv[0]), Path(argv[1])
    print(f"flow: reading the reports under {work}, checking {netlist} against the routed netlist",
          file=sys.stderr)
    try:
        figures = read_figures(work, netlist)
    except FlowError as error:
        fail(str(error))
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:.2f}")
    for (output, corner), latency in sorted(figures["clock_latency_ns"].items()):
        print(f"clock_latency_{output}_{corner} = {latency:.4f}")


if __name__ == "__main__":
    main()
