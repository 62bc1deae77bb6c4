"""Tests of the pair critical charge search."""

import numpy as np
import pytest

from measure import pair
from measure.strike import strike_current
from measure.wrdata import TableError

VDD = 1.2


def threshold_trial(critical):
    """A cell that upsets when I0 reaches the critical value; charge is I0 x 114 ps."""
    def trial(peak):
        return peak >= critical, peak * 114e-12
    return trial


def test_search_brackets_the_threshold():
    least, trials = pair.search(threshold_trial(0.2e-3))
    assert least == pytest.approx(0.2e-3 * 114e-12, rel=0.03)
    assert least >= 0.2e-3 * 114e-12
    assert len(trials) == pair.HALVINGS + 1


def test_search_never_upset_gives_none():
    least, trials = pair.search(threshold_trial(2e-3))
    assert least is None
    assert len(trials) == 1


def test_lower_threshold_gives_lower_charge():
    low, _ = pair.search(threshold_trial(0.05e-3))
    high, _ = pair.search(threshold_trial(0.5e-3))
    assert low < high / 5


def pair_table(case, peak, flipped):
    time = np.linspace(0, pair.CHECK_TIME, 3001)
    table = {"_scale": time, "time": time}
    for node in case.nodes:
        table[f"i({pair.meter(case, node)})"] = strike_current(time - pair.STRIKE_TIME, peak)
    for node in pair.NODES:
        value = pair.node_value(case.stored, node)
        if flipped:
            value = 1 - value
        table[f"v({case.cell}.{node})"] = np.full_like(time, VDD * value)
    return table


def test_charge_and_upset_of_a_table():
    case = pair.CASES[0]
    table = pair_table(case, 0.1e-3, flipped=False)
    assert pair.pair_charge(table, case) == pytest.approx(0.1e-3 * 114e-12, rel=0.01)
    assert not pair.upset(table, case, VDD)
    assert pair.upset(pair_table(case, 0.1e-3, flipped=True), case, VDD)


def test_smaller_of_the_two_node_charges():
    case = pair.CASES[0]
    table = pair_table(case, 0.1e-3, flipped=False)
    first, second = (f"i({pair.meter(case, node)})" for node in case.nodes)
    table[second] = table[second] / 2
    assert pair.pair_charge(table, case) == pytest.approx(0.05e-3 * 114e-12, rel=0.01)
    table[second], table[first] = table[first], table[second]
    assert pair.pair_charge(table, case) == pytest.approx(0.05e-3 * 114e-12, rel=0.01)


def test_missing_meter_fails():
    case = pair.CASES[1]
    table = pair_table(case, 0.1e-3, flipped=False)
    del table[f"i({pair.meter(case, case.nodes[0])})"]
    with pytest.raises(TableError):
        pair.pair_charge(table, case)


def test_sources_push_the_right_way():
    down = "\n".join(pair.strike_lines(pair.CASES[0], 1e-4))
    up = "\n".join(pair.strike_lines(pair.CASES[2], 1e-4))
    assert "ipair_q1 xtile.xr1c2.q1 m_q1 exp(" in down
    assert "ipair_q1 m_q1 xtile.xr1c1.q1 exp(" in up


def test_extracted_netlist_is_told_from_the_schematic(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt lk_tile WWL0 VDD VSS\nX0 xr0c0_q1 xr0c0_qn2 VDD VDD sg13_lv_pmos\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt lk_tile WWL0 VDD VSS\nXr0c0 WWL0 VDD VSS lk_cell\n.ends\n")
    assert pair.is_extracted(flat)
    assert not pair.is_extracted(nested)


def test_netlist_without_the_tile_fails(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt lk_cell WWL VDD VSS\n.ends\n")
    with pytest.raises(RuntimeError):
        pair.is_extracted(other)
    with pytest.raises(RuntimeError):
        pair.is_extracted(tmp_path / "none.spice")
