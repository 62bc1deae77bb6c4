"""Tests of the logic bench's result reading."""

import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/logic_bench.py"
CASES = ROOT / "tests/cases"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)
BenchError = logic_bench.BenchError


def protocol_log(results=None, done=True):
    """A bench log with every planned check run exactly as often as planned."""
    counts = {name: (least, 0) for name, least in logic_bench.PLAN.items()}
    counts.update(results or {})
    lines = ["tb_lk_ctrl: reset"]
    lines += [f"CHECK {name} {evaluated} {failed}" for name, (evaluated, failed) in counts.items()]
    if done:
        lines.append("BENCH_DONE")
    return "\n".join(lines) + "\n"


def test_clean_log_has_no_failures():
    assert logic_bench.protocol_failures(protocol_log()) == []


def test_failing_evaluations_count_once_per_check():
    missed = logic_bench.protocol_failures(protocol_log({"data_readback": (47, 5)}))
    assert missed == ["data_readback failed 5 of 47"]


def test_recorded_log_with_two_failing_checks():
    text = (CASES / "logic_protocol_two_failing.log").read_text()
    missed = logic_bench.protocol_failures(text)
    assert len(missed) == 2
    assert any(line.startswith("sense_after_wordline") for line in missed)
    assert any(line.startswith("back_to_back") for line in missed)


def test_check_that_did_not_run_counts():
    text = protocol_log().replace("CHECK busy_ignore 2 0\n", "")
    assert logic_bench.protocol_failures(text) == ["busy_ignore did not run"]


def test_check_run_too_few_times_counts():
    missed = logic_bench.protocol_failures(protocol_log({"phase_outputs": (303, 0), "reset_phase2": (0, 0)}))
    assert missed == ["phase_outputs ran 303 times of 304", "reset_phase2 ran 0 times of 2"]


def test_unplanned_or_repeated_check_fails():
    with pytest.raises(BenchError, match="not planned"):
        logic_bench.protocol_failures(protocol_log() + "CHECK surprise 1 0\n")
    with pytest.raises(BenchError, match="twice"):
        logic_bench.protocol_failures("CHECK array_clean 1 0\n" + protocol_log())


def test_garbled_protocol_log_fails():
    with pytest.raises(BenchError, match="unreadable"):
        logic_bench.protocol_failures(protocol_log().replace("CHECK data_readback 47 0", "CHECK data_readback many 0"))
    with pytest.raises(BenchError, match="BENCH_DONE"):
        logic_bench.protocol_failures(protocol_log(done=False))
    with pytest.raises(BenchError, match="timed out"):
        logic_bench.protocol_failures("TIMEOUT at 4000.000 ns\n" + protocol_log())
    with pytest.raises(BenchError):
        logic_bench.protocol_failures("")


def test_reset_unknowns_are_read():
    text = (CASES / "logic_reset_three_unknown.log").read_text()
    assert logic_bench.reset_unknowns(text) == 3
    assert logic_bench.reset_unknowns(text.replace("RESET_UNKNOWNS 3", "RESET_UNKNOWNS 0")) == 0


def test_garbled_reset_log_fails():
    text = (CASES / "logic_reset_three_unknown.log").read_text()
    with pytest.raises(BenchError, match="RESET_UNKNOWNS"):
        logic_bench.reset_unknowns(text.replace("RESET_UNKNOWNS 3\n", ""))
    with pytest.raises(BenchError, match="samples"):
        logic_bench.reset_unknowns(text.replace("RESET_SAMPLES 14", "RESET_SAMPLES 13"))
    with pytest.raises(BenchError, match="BENCH_DONE"):
        logic_bench.reset_unknowns(text.replace("BENCH_DONE\n", ""))


SPICE = """* generated
.include {kit}

.subckt lk_ctrl CLK A0 A1
+ Y VDD VSS
Xc0 n1 CLK VDD VSS sg13g2_inv_1
Xc1 Y n1 VDD VSS sg13g2_buf_8
Xc2 n2 A0 VDD VSS sg13g2_inv_1
.ends lk_ctrl
"""

VERILOG = """module lk_ctrl(A, CLK, Y);
  input [1:0] A;
  input CLK;
  output Y;
  sg13g2_inv_1 _1_ (
    .A(CLK),
    .Y(n1)
  );
  sg13g2_buf_8 drive (
    .A(n1),
    .X(Y)
  );
  sg13g2_inv_1 _2_ (
    .A(A[0]),
    .Y(n2)
  );
endmodule
"""


def spice_files(tmp_path, body=SPICE):
    kit = tmp_path / "sg13g2_stdcell.spice"
    kit.write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    netlist = tmp_path / "lk_ctrl.spice"
    netlist.write_text(body.format(kit=kit))
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{netlist}"\n')
    return cells


def test_matching_netlists_pass(tmp_path):
    assert logic_bench.netlist_mismatches(spice_files(tmp_path), VERILOG) == []


def test_netlists_with_other_cells_differ(tmp_path):
    cells = spice_files(tmp_path, SPICE.replace("Xc2 n2 A0 VDD VSS sg13g2_inv_1\n", ""))
    assert logic_bench.netlist_mismatches(cells, VERILOG) == ["sg13g2_inv_1: 1 in SPICE, 2 in Verilog"]
    cells = spice_files(tmp_path, SPICE.replace("sg13g2_buf_8", "sg13g2_buf_16"))
    assert len(logic_bench.netlist_mismatches(cells, VERILOG)) == 2


def test_netlists_with_other_ports_differ(tmp_path):
    cells = spice_files(tmp_path, SPICE.replace("A0 A1", "A0 A1 A2"))
    assert logic_bench.netlist_mismatches(cells, VERILOG) == ["ports differ: ['A2']"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="no such netlist"):
        logic_bench.netlist_mismatches(tmp_path / "cells.spice", VERILOG)
    cells = spice_files(tmp_path, SPICE.replace("lk_ctrl", "lk_other"))
    with pytest.raises(BenchError, match="no .subckt lk_ctrl"):
        logic_bench.netlist_mismatches(cells, VERILOG)
    cells = spice_files(tmp_path, SPICE.replace(".ends lk_ctrl\n", ""))
    with pytest.raises(BenchError, match="no .ends"):
        logic_bench.netlist_mismatches(cells, VERILOG)
    with pytest.raises(BenchError, match="no kit cells"):
        logic_bench.netlist_mismatches(spice_files(tmp_path), "module lk_ctrl(); endmodule\n")


def copy_project(tmp_path):
    for folder in ("scripts", "benches/logic", "rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path / "scripts/logic_bench.py"


def test_missing_netlist_stops_the_bench(tmp_path):
    script = copy_project(tmp_path)
    run = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "work")})
    assert run.returncode != 0
    assert "lk_ctrl.v" in run.stderr
    assert "failures =" not in run.stdout


def test_missing_simulator_stops_the_bench(tmp_path):
    script = copy_project(tmp_path)
    netlist = tmp_path / "build/ctrl"
    netlist.mkdir(parents=True)
    (netlist / "lk_ctrl.v").write_text(VERILOG)
    (netlist / "lk_ctrl.spice").write_text(SPICE.format(kit="sg13g2_stdcell.spice"))
    run = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                         env={**os.environ, "PATH": str(tmp_path / "nothing"),
                              "SIGNOFF_DIR": str(tmp_path / "work")})
    assert run.returncode != 0
    assert "iverilog is not on PATH" in run.stderr
    assert "failures =" not in run.stdout
