"""Tests of the routed lk_ctrl netlister."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import spef_cases

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts/ctrl_netlist.py"
VERILOG = ROOT / "tests/cases/ctrl_routed.v"
SPEF = spef_cases.written("ctrl_routed.spef", spef_cases.CTRL_ROUTED)
PORTS = ["CLK", "RST_N", "D", "Q", "Y"]

spec = importlib.util.spec_from_file_location("ctrl_netlist", SCRIPT)
ctrl_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_netlist)
NetlistError = ctrl_netlist.NetlistError


def netlist_of(verilog=VERILOG, spef=SPEF, ports=PORTS):
    return ctrl_netlist.netlist(verilog, spef, ports, top="lk_small")


def edited(tmp_path, path, old, new):
    """A copy of a case with one piece of text replaced."""
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


def instance(text, name):
    lines = [line for line in text.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, f"{name} appears {len(lines)} times"
    return lines[0].split()


def capacitors(text):
    return {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("C")}


def test_header_names_the_sources_and_includes_the_kit():
    lines = netlist_of().splitlines()
    assert "scripts/ctrl_netlist.py from ctrl_routed.v and ctrl_routed.spef" in lines[0]
    keyword, path = lines[1].split()
    assert keyword == ".include"
    assert Path(path).is_absolute() and Path(path).is_file()
    assert path.endswith("sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def test_ports_follow_the_given_order_with_buses_lsb_first():
    assert ".subckt lk_small CLK RST_N D0 D1 Q0 Q1 Y VDD VSS" in netlist_of()
    assert ".subckt lk_small Y Q0 Q1 D0 D1 RST_N CLK VDD VSS" in netlist_of(ports=list(reversed(PORTS)))


def test_pins_are_connected_by_name_in_kit_order():
    text = netlist_of()
    assert instance(text, "XQ_0___DFF_PN0") == ["XQ_0___DFF_PN0", "Q0", "clknet_leaf_CLK", "D0", "RST_N",
                                                "VDD", "VSS", "sg13g2_dfrbpq_1"]
    assert instance(text, "Xclkbuf_leaf_CLK") == ["Xclkbuf_leaf_CLK", "clknet_leaf_CLK", "CLK", "VDD", "VSS",
                                                  "sg13g2_buf_4"]
    assert instance(text, "Xdrive_y") == ["Xdrive_y", "Y", "n1", "VDD", "VSS", "sg13g2_buf_8"]
    assert instance(text, "Xoutput1") == ["Xoutput1", "Q1", "phase_0", "VDD", "VSS", "sg13g2_buf_1"]


def test_open_output_gets_a_node_of_its_own():
    words = instance(netlist_of(), "Xphase_0___DFF_PN0")
    assert words[1] == "phase_0"
    assert words[2] == "open_phase_0___DFF_PN0_Q_N"


def test_cell_without_signal_pins_is_kept_on_the_supplies():
    assert instance(netlist_of(), "XFILLER_0_0") == ["XFILLER_0_0", "VDD", "VSS", "sg13g2_fill_1"]


def test_every_net_carries_its_total_capacitance():
    # Totals of the SPEF case in pF, coupling included, as fF to VSS
    assert capacitors(netlist_of()) == {
        "CLK": "1.0000f", "RST_N": "2.0000f", "Y": "3.0000f", "D0": "0.4000f", "D1": "0.5000f",
        "Q0": "0.6000f", "Q1": "0.7000f", "clknet_leaf_CLK": "4.5000f", "phase_0": "1.2500f",
        "n1": "0.1500f", "net1": "0.1000f",
    }
    assert all(line.split()[2] == "VSS" for line in netlist_of().splitlines() if line.startswith("C"))


def test_capacitance_unit_is_applied(tmp_path):
    spef = edited(tmp_path, SPEF, "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert capacitors(netlist_of(spef=spef))["clknet_leaf_CLK"] == "0.0045f"


def test_every_cell_is_written_once():
    text = netlist_of()
    assert sum(1 for line in text.splitlines() if line.startswith("X")) == 8
    assert text.rstrip().endswith(".ends lk_small")


def test_net_missing_from_the_extraction_fails(tmp_path):
    spef = edited(tmp_path, SPEF, "*D_NET *10 0.00015\n*END\n", "")
    with pytest.raises(NetlistError, match="no capacitance for _1_"):
        netlist_of(spef=spef)


def test_extracted_net_missing_from_the_netlist_fails(tmp_path):
    spef = edited(tmp_path, SPEF, "*D_NET *11 0.00010\n*END\n",
                  "*D_NET *11 0.00010\n*END\n\n*D_NET other_net 0.001\n*END\n")
    with pytest.raises(NetlistError, match="nets not in .*: other_net"):
        netlist_of(spef=spef)


def test_garbled_extraction_fails(tmp_path):
    with pytest.raises(NetlistError, match="not a number"):
        netlist_of(spef=edited(tmp_path, SPEF, "*D_NET *9 0.00125", "*D_NET *9 many"))
    with pytest.raises(NetlistError, match="capacitance unit"):
        netlist_of(spef=edited(tmp_path, SPEF, "*C_UNIT 1 PF", "*C_UNIT 1 PICOFARAD"))
    with pytest.raises(NetlistError, match="name map"):
        netlist_of(spef=edited(tmp_path, SPEF, "*D_NET *9 0.00125", "*D_NET *99 0.00125"))
    with pytest.raises(NetlistError, match="given twice"):
        netlist_of(spef=edited(tmp_path, SPEF, "*D_NET *9 0.00125", "*D_NET *8 0.00125"))
    truncated = tmp_path / "truncated.spef"
    truncated.write_text(SPEF.read_text().rsplit("*END", 1)[0])
    with pytest.raises(NetlistError, match="ends inside a net"):
        netlist_of(spef=truncated)
    empty = tmp_path / "empty.spef"
    empty.write_text("")
    with pytest.raises(NetlistError, match="no \\*C_UNIT or no \\*D_NET"):
        netlist_of(spef=empty)


def test_cell_unknown_to_the_kit_fails(tmp_path):
    verilog = edited(tmp_path, VERILOG, "sg13g2_inv_1 _2_", "nokit_inv_1 _2_")
    with pytest.raises(NetlistError, match="_2_ is a nokit_inv_1"):
        netlist_of(verilog=verilog)


def test_open_input_fails(tmp_path):
    verilog = edited(tmp_path, VERILOG, ".RESET_B(net1)", ".RESET_B()")
    with pytest.raises(NetlistError, match="leaves its input RESET_B open"):
        netlist_of(verilog=verilog)


def test_pin_the_kit_cell_lacks_fails(tmp_path):
    verilog = edited(tmp_path, VERILOG, ".X(Y)", ".X(Y), .B(_1_)")
    with pytest.raises(NetlistError, match="lacks"):
        netlist_of(verilog=verilog)


def test_undeclared_net_fails(tmp_path):
    verilog = edited(tmp_path, VERILOG, ".X(Y)", ".X(stray)")
    with pytest.raises(NetlistError, match="stray, which is not declared"):
        netlist_of(verilog=verilog)


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="assign"):
        netlist_of(verilog=edited(tmp_path, VERILOG, " wire net1;", " wire net1;\n assign net1 = 1'b1;"))
    with pytest.raises(NetlistError, match="constant"):
        netlist_of(verilog=edited(tmp_path, VERILOG, ".RESET_B(net1)", ".RESET_B(1'b1)"))
    with pytest.raises(NetlistError, match="expected"):
        netlist_of(verilog=edited(tmp_path, VERILOG, "endmodule", ""))
    with pytest.raises(NetlistError, match="module lk_other is not lk_small"):
        netlist_of(verilog=edited(tmp_path, VERILOG, "module lk_small", "module lk_other"))


def test_ports_against_the_order_fail():
    with pytest.raises(NetlistError, match="BUSY is missing"):
        netlist_of(ports=PORTS + ["BUSY"])
    with pytest.raises(NetlistError, match="Y is not in the port order"):
        netlist_of(ports=PORTS[:-1])


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(NetlistError, match="no such routed netlist"):
        netlist_of(verilog=tmp_path / "absent.v")
    with pytest.raises(NetlistError, match="no such SPEF"):
        netlist_of(spef=tmp_path / "absent.spef")
    with pytest.raises(NetlistError, match="no such kit netlist"):
        ctrl_netlist.netlist(VERILOG, SPEF, PORTS, top="lk_small", kit_spice=tmp_path / "nokit.spice",
                             kit_verilog=tmp_path / "nokit.v")


def test_command_exit_codes(tmp_path):
    output = tmp_path / "small.spice"
    command = [sys.executable, str(SCRIPT), str(VERILOG), str(SPEF), str(output), "--top", "lk_small"]
    run = subprocess.run(command + ["--ports", " ".join(PORTS)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "8 cells and 11 nets, 14.2 fF of wire" in run.stdout
    assert output.is_file()

    output.unlink()
    run = subprocess.run(command + ["--ports", "CLK RST_N D Q"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "error" in run.stderr
    assert not output.exists()
