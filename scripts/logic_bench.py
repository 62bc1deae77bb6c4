#!/usr/bin/env python3
"""lk_ctrl logic bench in Icarus Verilog."""

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = Path("benches/logic")
NETLIST = Path("build/ctrl/lk_ctrl.v")
SPICE = Path("build/ctrl/lk_ctrl.spice")
KIT_VERILOG = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")

# Planned checks of tb_lk_ctrl and the least number of evaluations each must reach
PLAN = {
    "data_readback": 47,
    "precharge_before_wordline": 77,
    "precharge_after_wordline": 73,
    "sense_after_wordline": 48,
    "write_drive_cover": 54,
    "enable_pulse_width": 122,
    "phase_outputs": 304,
    "idle_outputs": 96,
    "back_to_back": 2,
    "busy_ignore": 2,
    "reset_phase0": 2,
    "reset_phase1": 2,
    "reset_phase2": 2,
    "reset_phase3": 2,
    "reset_outputs": 39,
    "wordline_driven": 28,
    "isolated_request": 2,
    "release_request": 2,
    "array_clean": 1,
}
RESET_SAMPLES = 14
SHOWN_REPORTS = 10

CHECK_LINE = re.compile(r"CHECK (\S+) (\d+) (\d+)")
RESET_LINE = re.compile(r"RESET_(UNKNOWNS|SAMPLES) (\d+)")
INCLUDE_LINE = re.compile(r"\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)
VERILOG_CELL = re.compile(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", re.MULTILINE)
VERILOG_PORT = re.compile(r"^\s*(?:input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", re.MULTILINE)


class BenchError(RuntimeError):
    """A bench that could not run or whose output cannot be read."""


def finished(text, bench):
    lines = text.splitlines()
    if any(line.startswith("TIMEOUT") for line in lines):
        raise BenchError(f"{bench} timed out")
    if "BENCH_DONE" not in lines:
        raise BenchError(f"{bench} stopped before BENCH_DONE")
    return lines


def protocol_failures(text, plan=PLAN, bench="tb_lk_ctrl"):
    """Count the planned checks that did not run often enough or did not pass."""
    results = {}
    for line in finished(text, bench):
        if not line.startswith("CHECK"):
            continue
        match = CHECK_LINE.fullmatch(line.strip())
        if not match:
            raise BenchError(f"{bench}: unreadable line {line!r}")
        name, evaluated, failed = match.group(1), int(match.group(2)), int(match.group(3))
        if name not in plan:
            raise BenchError(f"{bench}: check {name} is not planned")
        if name in results:
            raise BenchError(f"{bench}: check {name} reported twice")
        results[name] = (evaluated, failed)

    failures = []
    for name, least in plan.items():
        if name not in results:
            failures.append(f"{name} did not run")
            continue
        evaluated, failed = results[name]
        if evaluated < least:
            failures.append(f"{name} ran {evaluated} times of {least}")
        elif failed:
            failures.append(f"{name} failed {failed} of {evaluated}")
    return failures


def reset_unknowns(text, bench="tb_lk_ctrl_reset"):
    """Return the number of output bits that the reset test saw unknown."""
    values = {}
    for line in finished(text, bench):
        match = RESET_LINE.fullmatch(line.strip())
        if match:
            values[match.group(1)] = int(match.group(2))
    if "UNKNOWNS" not in values or "SAMPLES" not in values:
        raise BenchError(f"{bench}: no RESET_UNKNOWNS or RESET_SAMPLES line")
    if values["SAMPLES"] < RESET_SAMPLES:
        raise BenchError(f"{bench}: {values['SAMPLES']} samples of {RESET_SAMPLES}")
    return values["UNKNOWNS"]


def spice_subcircuit(path, name="lk_ctrl", depth=0):
    """Return the ports and the cell counts of one .subckt, following includes."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    if depth > 4:
        raise BenchError(f"{path}: includes nest too deep")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, cells = None, Counter()
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name.lower():
                ports = fields[2:]
            elif keyword == ".include":
                match = INCLUDE_LINE.match(line.strip())
                included = Path(match.group(1)) if match else None
                if included is None:
                    raise BenchError(f"{path}: unreadable line {line!r}")
                if not included.is_absolute():
                    included = path.parent / included
                if included.name != "sg13g2_stdcell.spice":
                    found = spice_subcircuit(included, name, depth + 1)
                    if found:
                        return found
        elif keyword.startswith(".ends"):
            return ports, cells
        elif keyword.startswith("x"):
            cells[fields[-1]] += 1
    if ports is not None:
        raise BenchError(f"{path}: .subckt {name} has no .ends")
    return None


def netlist_mismatches(spice_path, verilog_text):
    """Compare the transistor netlist of lk_ctrl with the gate netlist in Verilog."""
    found = spice_subcircuit(spice_path)
    if not found:
        raise BenchError(f"{spice_path}: no .subckt lk_ctrl")
    spice_ports, spice_cells = found
    verilog_cells = Counter(VERILOG_CELL.findall(verilog_text))
    if not verilog_cells:
        raise BenchError("the Verilog netlist has no kit cells")
    verilog_ports = set()
    for high, low, port in VERILOG_PORT.findall(verilog_text):
        if high:
            verilog_ports.update(f"{port}{index}" for index in range(int(low), int(high) + 1))
        else:
            verilog_ports.add(port)

    mismatches = []
    for kind in sorted(set(spice_cells) | set(verilog_cells)):
        if spice_cells[kind] != verilog_cells[kind]:
            mismatches.append(f"{kind}: {spice_cells[kind]} in SPICE, {verilog_cells[kind]} in Verilog")
    ports = set(spice_ports) - {"VDD", "VSS"}
    if ports != verilog_ports:
        mismatches.append(f"ports differ: {sorted(ports ^ verilog_ports)}")
    return mismatches


def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH")
    return path


def simulate(name, top, sources, work, gate_level):
    """Compile and run one bench, returning what it printed."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{source}: no such file")
    image = work / f"{name}.vvp"
    command = [tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    if gate_level:
        command.append("-gno-specify")
    print(f"logic_bench: compiling {name}", flush=True)
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise BenchError(f"{name} did not compile")

    print(f"logic_bench: running {name}", flush=True)
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (work / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.stdout.write(run.stdout + run.stderr)
        raise BenchError(f"{name} exited with {run.returncode}")
    reports = [line for line in run.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in reports[:SHOWN_REPORTS]:
        print(f"logic_bench: {name}: {line}")
    if len(reports) > SHOWN_REPORTS:
        print(f"logic_bench: {name}: {len(reports) - SHOWN_REPORTS} more in {work / (name + '.log')}")
    return run.stdout


def main():
    os.chdir(ROOT)
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        kit = Path(pdk) / KIT_VERILOG
        cells = [kit / "sg13g2_stdcell.v", kit / "sg13g2_udp.v"]
        designs = {
            "rtl": ([Path("rtl/lk_ctrl.sv")], False),
            "netlist": ([NETLIST] + cells, True),
        }

        spice = os.environ.get("SIGNOFF_NETLIST", str(SPICE))
        if not NETLIST.is_file():
            raise BenchError(f"{NETLIST}: no such file; run make ctrl")
        print(f"logic_bench: comparing {spice} with {NETLIST}", flush=True)
        mismatches = netlist_mismatches(spice, NETLIST.read_text())
        for line in mismatches:
            print(f"logic_bench: netlist: {line}")
        failures = 1 if mismatches else 0
        unknowns = 0
        for design, (sources, gate_level) in designs.items():
            text = simulate(f"protocol_{design}", "tb_lk_ctrl",
                            [BENCH / "tb_lk_ctrl.sv", BENCH / "lk_array_model.sv", BENCH / "lk_fire_model.sv"] + sources, work, gate_level)
            missed = protocol_failures(text)
            for line in missed:
                print(f"logic_bench: {design}: {line}")
            print(f"logic_bench: {design}: {len(PLAN) - len(missed)} of {len(PLAN)} checks passed", flush=True)
            failures += len(missed)

            text = simulate(f"reset_{design}", "tb_lk_ctrl_reset",
                            [BENCH / "tb_lk_ctrl_reset.sv"] + sources, work, gate_level)
            count = reset_unknowns(text)
            print(f"logic_bench: {design}: {count} outputs unknown after reset", flush=True)
            unknowns += count
    except BenchError as error:
        print(f"logic_bench: error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
