"""Tests of the strike sources, charge integration and upset judgement."""

import numpy as np
import pytest

from measure import strike
from measure.wrdata import TableError

VDD = 1.2


def test_charge_of_the_waveform():
    # I0 times (164 ps - 50 ps)
    assert strike.strike_charge() == pytest.approx(0.27e-3 * 114e-12)
    assert strike.strike_charge() * 1e15 == pytest.approx(30.78, abs=0.01)


def test_pwl_vertices_carry_at_least_30_fc():
    points = np.array(strike.pwl_points([1e-9]))
    charge = np.trapezoid(points[:, 1], points[:, 0])
    assert 30e-15 <= charge <= 30.8e-15
    offsets = points[2:-1, 0] - 1e-9
    steps = np.diff(offsets)
    assert np.max(steps[offsets[1:] <= strike.FINE + 1e-15]) <= strike.STEP * 1.0001
    assert np.all(steps[1:] <= steps[:-1] * strike.GROWTH * 1.0001)
    assert offsets[-1] == pytest.approx(strike.SPAN)


def test_peak_near_86_ps():
    time = np.linspace(0, 500e-12, 5001)
    current = strike.strike_current(time)
    assert time[np.argmax(current)] == pytest.approx(86e-12, abs=2e-12)
    assert np.max(current) == pytest.approx(0.112e-3, rel=0.01)


def test_48_cases_each_node_direction_mode_and_value():
    cases = strike.cases()
    assert len(cases) == 48
    keys = {(case.stored, case.node, case.direction, case.mode) for case in cases}
    assert len(keys) == 48
    # The retention slots are 16 to 31, where the deck collapses VDDP
    assert [case.number for case in cases if case.mode == "retain"] == list(range(16, 32))
    # Every strike has at least 2 ns of run before its check
    assert all(case.check_time - case.strike_time >= 2e-9 for case in cases)


def test_sources_meter_both_directions_positive():
    text = strike.sources()
    assert "vstrike_xr1c1_q1_up 0 m_xr1c1_q1_up 0" in text
    assert "istrike_xr1c1_q1_up m_xr1c1_q1_up xtile.xr1c1.q1 pwl(" in text
    assert "vstrike_xr1c1_q1_down m_xr1c1_q1_down 0 0" in text
    assert "istrike_xr1c1_q1_down xtile.xr1c1.q1 m_xr1c1_q1_down pwl(" in text


def synthetic_table(scale=1.0, flip=None):
    """A run in which every strike delivers its waveform and every node holds."""
    cases = strike.cases()
    end = strike.end_time()
    time = np.union1d(np.linspace(0, end, 20001),
                      np.concatenate([case.strike_time + np.arange(0, 1.3e-9, 5e-12) for case in cases]))
    table = {"_scale": time, "time": time}
    for case in cases:
        name = f"i({case.meter})"
        table.setdefault(name, np.zeros_like(time))
        table[name] = table[name] + scale * strike.strike_current(time - case.strike_time) * (
            time <= case.strike_time + strike.SPAN)
    for cell, column, stored in strike.CELLS:
        for node in strike.NODES:
            table[f"v({cell}.{node})"] = np.full_like(time, VDD * strike.node_value(stored, node))
    # Latches: every read of column c returns the tile pattern
    for column in strike.COLUMNS:
        table[f"v(dout{column})"] = np.zeros_like(time)
        table[f"v(xsense{column}.set_n)"] = np.full_like(time, VDD)
        table[f"v(xsense{column}.reset_n)"] = np.full_like(time, VDD)
    reads = [(case.slot_start + 2 * strike.CYCLE, {case.column: case.stored}) for case in cases if case.mode == "read"]
    pattern = strike.tile_pattern()
    reads += [(edge2, {column: pattern[(row, column)] for column in strike.COLUMNS}) for row, edge2 in strike.final_reads()]
    for edge2, bits in reads:
        window = (time > edge2 + 0.4e-9) & (time < edge2 + 2e-9)
        settled = time > edge2 + 0.6e-9
        for column, value in bits.items():
            latch = "set_n" if value else "reset_n"
            table[f"v(xsense{column}.{latch})"][window] = 0.0
            following = settled & (time < edge2 + 8e-9)
            table[f"v(dout{column})"][following] = VDD * value
    if flip is not None:
        cell, node, after = flip
        level = table[f"v({cell}.{node})"]
        table[f"v({cell}.{node})"] = np.where(time > after, VDD - level, level)
    return table


def test_clean_run_has_no_upset_and_full_charge():
    upsets, charge, read_errors = strike.judge(synthetic_table(), VDD)
    assert upsets == 0
    assert read_errors == 0
    assert charge * 1e15 == pytest.approx(30.75, abs=0.05)


def test_half_charge_is_reported():
    _, charge, _ = strike.judge(synthetic_table(scale=0.5), VDD)
    assert charge * 1e15 == pytest.approx(15.37, abs=0.05)


def test_reversed_meter_gives_negative_charge():
    _, charge, _ = strike.judge(synthetic_table(scale=-1.0), VDD)
    assert charge < 0


def test_flipped_node_is_an_upset():
    case = strike.cases()[5]
    table = synthetic_table(flip=(case.cell, "qn1", case.strike_time + 0.2e-9))
    upsets, _, _ = strike.judge(table, VDD)
    assert upsets >= 1


def test_missing_meter_counts_the_case():
    table = synthetic_table()
    del table[f"i({strike.cases()[0].meter})"]
    upsets, charge, _ = strike.judge(table, VDD)
    assert upsets >= 2  # both cases on that meter
    assert charge == 0.0


def test_run_that_stops_early_fails():
    table = synthetic_table()
    keep = table["_scale"] < strike.end_time() - 10e-9
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(TableError):
        strike.judge(short, VDD)
