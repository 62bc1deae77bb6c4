"""Tests of the strike read timing, sources, charge integration and upset judgement."""

from pathlib import Path

import numpy as np
import pytest

from measure import strike, strike_timing
from measure.strike_timing import TimingError
from measure.wrdata import TableError

VDD = 1.2
CASES = Path(__file__).parent / "cases"
TT_LOG = (CASES / "strike_timing_tt.log").read_text()

# Read timing of the run on the extracted tile at tt, in ns after each edge
TT_TIMING = strike_timing.parse(TT_LOG)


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


def test_timing_of_the_typical_run():
    assert TT_TIMING.at("rwl_rise") == pytest.approx(0.540277e-9)
    assert TT_TIMING.at("sae_rise") == pytest.approx(0.1245e-9)
    assert TT_TIMING.at("rwl_rise", 0.9) == pytest.approx(0.641153e-9)
    assert TT_TIMING.at("rwl_fall", 0.1) == pytest.approx(1.09173e-9)
    assert TT_TIMING.development == pytest.approx(2e-9 + 0.1245e-9 - 0.540277e-9)


def test_timing_with_each_figure_missing_fails():
    for name in strike_timing.required_figures():
        lines = [line for line in TT_LOG.splitlines() if not line.startswith(f"fig {name} ")]
        with pytest.raises(TimingError, match=name):
            strike_timing.parse("\n".join(lines))


def test_timing_with_no_figures_fails():
    with pytest.raises(TimingError):
        strike_timing.parse("Total analysis time (seconds) = 17.5\n")


def swapped(log, first, second):
    """The log with the values of two figures exchanged."""
    values = {}
    for line in log.splitlines():
        if line.startswith("fig "):
            name, value = line[4:].split(" = ")
            values[name] = value
    swap = {first: values[second], second: values[first]}
    return "\n".join(f"fig {line[4:].split(' = ')[0]} = {swap[line[4:].split(' = ')[0]]}"
                     if line.startswith("fig ") and line[4:].split(" = ")[0] in swap else line
                     for line in log.splitlines())


def test_timing_with_crossings_out_of_order_fails():
    # A rising edge crosses 10% before 90%, a falling edge 90% before 10%
    with pytest.raises(TimingError, match="rwl_rise crossings out of order"):
        strike_timing.parse(swapped(TT_LOG, "rwl_rise_10", "rwl_rise_90"))
    with pytest.raises(TimingError, match="sae_fall crossings out of order"):
        strike_timing.parse(swapped(TT_LOG, "sae_fall_10", "sae_fall_90"))


def test_timing_with_sense_before_wordline_fails():
    log = TT_LOG.replace("fig rwl_rise_10 = 0.467977", "fig rwl_rise_10 = 2.25") \
        .replace("fig rwl_rise_50 = 0.540277", "fig rwl_rise_50 = 2.3") \
        .replace("fig rwl_rise_90 = 0.641153", "fig rwl_rise_90 = 2.35")
    with pytest.raises(TimingError, match="SAE rises before RWL"):
        strike_timing.parse(log)


def test_timing_edge_outside_two_cycles_fails():
    log = TT_LOG.replace("fig pre_rise_90 = 0.38582", "fig pre_rise_90 = 4.1")
    with pytest.raises(TimingError, match="pre_rise lies outside"):
        strike_timing.parse(log)
    log = TT_LOG.replace("fig pre_rise_10 = 0.325528", "fig pre_rise_10 = -0.1")
    with pytest.raises(TimingError, match="pre_rise lies outside"):
        strike_timing.parse(log)


def test_garbled_timing_fails():
    with pytest.raises(TimingError, match="pre_fall_90"):
        strike_timing.parse((CASES / "strike_timing_garbled.log").read_text())
    with pytest.raises(TimingError, match="unreadable"):
        strike_timing.parse(TT_LOG.replace("fig sae_rise_50 = 0.1245", "fig sae_rise_50 = 0.12#45"))
    with pytest.raises(TimingError, match="not finite"):
        strike_timing.parse(TT_LOG.replace("fig sae_rise_50 = 0.1245", "fig sae_rise_50 = nan"))
    with pytest.raises(TimingError, match="twice"):
        strike_timing.parse(TT_LOG + "\nfig sae_rise_50 = 0.1245\n")


def test_timing_deck_copies_the_read_path_of_the_macro():
    text = strike_timing.deck("header.spice", "cells.spice", strike_timing.MACRO.read_text())
    assert "Xfire_sae CLK sae_window SAE VDDP VSS lk_fire" in text
    assert "+ RWL0 RWL1 RWL2" in text
    assert sum(line.endswith(" lk_ctrl") for line in text.splitlines()) == 1


def test_timing_deck_without_a_read_path_element_fails():
    macro = strike_timing.MACRO.read_text()
    cut = "\n".join(line for line in macro.splitlines() if not line.startswith("Xfire_ren"))
    with pytest.raises(TimingError, match="xfire_ren"):
        strike_timing.deck("header.spice", "cells.spice", cut)
    with pytest.raises(TimingError, match="no lk_macro"):
        strike_timing.deck("header.spice", "cells.spice", "* empty\n")


def test_80_cases_each_node_direction_mode_moment_and_value():
    cases = strike.cases(TT_TIMING)
    assert len(cases) == 80
    keys = {(case.stored, case.node, case.direction, case.mode, case.moment) for case in cases}
    assert len(keys) == 80
    # The retention slots are 16 to 31, where the schedule collapses VDDP
    assert [case.number for case in cases if case.mode == "retain"] == list(range(16, 32))
    # Every strike has at least 2 ns of run before its check
    assert all(case.check_time - case.strike_time >= 2e-9 for case in cases)


def test_read_strikes_follow_the_timing():
    cases = [case for case in strike.cases(TT_TIMING) if case.mode == "read"]
    for case in cases:
        after_edge1 = case.strike_time - strike.edge(case.slot, 1)
        expected = {"wordline": 0.540277e-9, "develop": (0.540277e-9 + 2.1245e-9) / 2,
                    "sense": 2.1245e-9 - 0.1e-9}[case.moment]
        assert after_edge1 == pytest.approx(expected, abs=1e-15)
    # Both cells of one slot are struck at once
    assert len({case.slot for case in cases}) == len(cases) // 2


def test_sources_meter_both_directions_positive():
    text = strike.sources(TT_TIMING)
    assert "vstrike_xr1c1_q1_up 0 m_xr1c1_q1_up 0" in text
    assert "istrike_xr1c1_q1_up m_xr1c1_q1_up xtile.xr1c1.q1 pwl(" in text
    assert "vstrike_xr1c1_q1_down m_xr1c1_q1_down 0 0" in text
    assert "istrike_xr1c1_q1_down xtile.xr1c1.q1 m_xr1c1_q1_down pwl(" in text
    assert f".param t_stop = {strike.end_time():.7e}" in text


def pwl_vertices(text, name):
    """(time, share of VDD) vertices of one PWL source in a schedule."""
    lines = text.splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith(f"{name} "))
    fields = []
    for line in lines[first + 1:]:
        if line == "+ )":
            break
        fields += line[2:].split()
    return [(float(time), float(level.strip("{}").split("*")[0])) for time, level in zip(fields[::2], fields[1::2])]


def test_wordline_source_crosses_half_at_the_timing():
    vertices = np.array(pwl_vertices(strike.sources(TT_TIMING), "vrwl1"))
    slot = strike.HOLD_SLOTS
    rise = np.interp(0.5, vertices[(vertices[:, 0] > strike.edge(slot, 1)) & (vertices[:, 0] < strike.edge(slot, 2))][:, 1],
                     vertices[(vertices[:, 0] > strike.edge(slot, 1)) & (vertices[:, 0] < strike.edge(slot, 2))][:, 0])
    assert rise - strike.edge(slot, 1) == pytest.approx(0.540277e-9, abs=1e-14)
    # Rows other than 1 rise only in the final reads
    assert len(pwl_vertices(strike.sources(TT_TIMING), "vrwl0")) == 1 + 10


def test_overlapping_transitions_fail():
    crossings = dict(TT_TIMING.crossings)
    # PRE_N falling 2.5 ns after edge 3 overlaps its rise 0.36 ns after the next access's edge 0
    crossings["pre_fall"] = (2.6e-9, 2.5e-9, 2.4e-9)
    with pytest.raises(TimingError, match="vpre"):
        strike.sources(strike_timing.ReadTiming(crossings))


def synthetic_table(scale=1.0, flip=None, read_wrong=None):
    """A run in which every strike delivers its waveform and every node holds.

    read_wrong names a read slot and column whose latch decides the wrong value.
    """
    cases = strike.cases(TT_TIMING)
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
    reads = [(strike.edge(slot, 2), slot, strike.row_pattern(1))
             for slot in range(strike.HOLD_SLOTS, strike.HOLD_SLOTS + strike.READ_SLOTS)]
    reads += [(edge2, None, strike.row_pattern(row)) for row, edge2 in strike.final_reads()]
    for edge2, slot, bits in reads:
        window = (time > edge2 + 0.4e-9) & (time < edge2 + 2e-9)
        settled = time > edge2 + 0.6e-9
        for column, value in bits.items():
            if read_wrong == (slot, column):
                value = 1 - value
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
    upsets, charge, read_errors = strike.judge(synthetic_table(), VDD, TT_TIMING)
    assert upsets == 0
    assert read_errors == 0
    assert charge * 1e15 == pytest.approx(30.75, abs=0.05)


def test_half_charge_is_reported():
    _, charge, _ = strike.judge(synthetic_table(scale=0.5), VDD, TT_TIMING)
    assert charge * 1e15 == pytest.approx(15.37, abs=0.05)


def test_reversed_meter_gives_negative_charge():
    _, charge, _ = strike.judge(synthetic_table(scale=-1.0), VDD, TT_TIMING)
    assert charge < 0


def test_flipped_node_is_an_upset():
    case = strike.cases(TT_TIMING)[5]
    table = synthetic_table(flip=(case.cell, "qn1", case.strike_time + 0.2e-9))
    upsets, _, _ = strike.judge(table, VDD, TT_TIMING)
    assert upsets >= 1


def test_wrong_read_of_a_kept_cell_is_a_read_error_not_an_upset():
    # Slot 38 strikes qn1 downwards at RWL rise; column 1 stores 0
    slot = strike.HOLD_SLOTS + 3
    upsets, _, read_errors = strike.judge(synthetic_table(read_wrong=(slot, 1)), VDD, TT_TIMING)
    assert upsets == 0
    assert read_errors == 1
    # A wrong read of an unstruck column counts too
    _, _, read_errors = strike.judge(synthetic_table(read_wrong=(slot, 3)), VDD, TT_TIMING)
    assert read_errors == 1


def test_wrong_final_read_is_an_upset():
    # Column 2 reads wrong in each of the four final reads
    upsets, _, read_errors = strike.judge(synthetic_table(read_wrong=(None, 2)), VDD, TT_TIMING)
    assert upsets == len(strike.ROWS)
    assert read_errors == 0


def test_missing_meter_counts_the_case():
    table = synthetic_table()
    meter = strike.cases(TT_TIMING)[0].meter
    del table[f"i({meter})"]
    upsets, charge, _ = strike.judge(table, VDD, TT_TIMING)
    assert upsets == sum(case.meter == meter for case in strike.cases(TT_TIMING))
    assert charge == 0.0


def test_missing_latch_fails():
    table = synthetic_table()
    del table["v(xsense0.set_n)"]
    with pytest.raises(KeyError):
        strike.judge(table, VDD, TT_TIMING)


def test_run_that_stops_early_fails():
    table = synthetic_table()
    keep = table["_scale"] < strike.end_time() - 10e-9
    short = {name: values[keep] for name, values in table.items()}
    with pytest.raises(TableError):
        strike.judge(short, VDD, TT_TIMING)


def test_bench_times_read_from_the_first_read():
    table = synthetic_table()
    slot = strike.HOLD_SLOTS
    time = table["_scale"]
    table["v(rwl1)"] = np.where(time > strike.edge(slot, 1) + 0.56e-9, VDD, 0.0)
    table["v(sae)"] = np.where(time > strike.edge(slot, 2) + 0.14e-9, VDD, 0.0)
    rwl, sae = strike.bench_times(table, VDD)
    assert rwl == pytest.approx(0.56e-9, abs=20e-12)
    assert sae == pytest.approx(0.14e-9, abs=20e-12)
    table["v(sae)"] = np.zeros_like(time)
    with pytest.raises(TableError, match="never rises"):
        strike.bench_times(table, VDD)
