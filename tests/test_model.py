"""Tests of the Lilkeep model's equations and of the model bench's decks."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import model as bench
from measure.wrdata import TableError, read_table
from model import lilkeep

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def flat_column(on_ua=20.0, off_ua=0.0, cap_ff=20.0):
    """A column with level-independent currents and capacitance, and a step wordline."""
    levels = np.linspace(-0.2, 1.5, 18)
    return lilkeep.Column(levels, np.full_like(levels, on_ua), np.full_like(levels, off_ua),
                          np.array([0.0, 1.5]), np.array([cap_ff, cap_ff]),
                          np.array([0.0, VDD / 2, VDD / 2 + 1e-6, VDD]), np.array([0.0, 0.0, 1.0, 1.0]))


def idle_cell(step=0.05):
    """A pair with no currents of its own, so only its capacitances hold the strike's charge."""
    levels = np.arange(-0.4, VDD + 0.2 + step / 2, step)
    zeros = np.zeros((len(levels), len(levels)))
    return lilkeep.CellCurrents(levels, zeros, zeros.copy())


# Read bitline
def test_rbl_falls_by_current_times_time_over_capacitance():
    column = flat_column(on_ua=20.0, cap_ff=20.0)
    # 20 uA on 20 fF is 1 V/ns, so 0.5 ns takes 0.5 V off
    level = lilkeep.develop(VDD, 1.0, 1.5, column, share=lambda time: 1.0)
    assert level == pytest.approx(VDD - 0.5, abs=1e-9)


def test_rbl_holds_with_the_wordline_low():
    column = flat_column(on_ua=20.0, off_ua=0.0)
    assert lilkeep.develop(VDD, 0.0, 2.0, column) == pytest.approx(VDD)


def test_rbl_at_sense_counts_kicks_and_development():
    column = flat_column(on_ua=10.0, cap_ff=20.0)
    params = lilkeep.Parameters(vdd_v=VDD, temp_c=27, tclk_ns=2.0, pre_ns=0.3, rwl_ns=0.7, rwl_rise_ps=1e-3,
                                sae_start_ns=0.3, pre_coupling_ff=1.0, rwl_coupling_ff=0.5)
    # Kicks of 1 fF and 0.5 fF at 1.2 V on 20 fF, then 0.5 V/ns for 1.6 ns
    expected = VDD + 1.0 * VDD / 20 + 0.5 * VDD / 20 - 0.5 * 1.6
    assert lilkeep.rbl_at_sense(params, column) == pytest.approx(expected, abs=2e-3)


def test_development_cannot_run_backwards():
    with pytest.raises(lilkeep.ModelError):
        lilkeep.develop(VDD, 2.0, 1.0, flat_column())


# Sense latch
def test_latch_delay_at_a_known_difference():
    # 0.12 V at 1.2 V is ln 10 time constants past t0
    assert lilkeep.latch_delay_ps(0.12, VDD, 100.0, 30.0) == pytest.approx(100.0 + 30.0 * math.log(10))


def test_latch_delay_of_a_wrong_difference_fails():
    with pytest.raises(lilkeep.ModelError):
        lilkeep.latch_delay_ps(-0.01, VDD, 100.0, 30.0)


def test_latch_fit_recovers_t0_and_tau():
    difference = np.array([0.05, 0.1, 0.2, 0.4])
    delay = 120.0 + 25.0 * np.log(VDD / difference)
    t0, tau = lilkeep.fit_latch(difference, delay, VDD)
    assert t0 == pytest.approx(120.0)
    assert tau == pytest.approx(25.0)


def test_latch_fit_needs_two_points():
    with pytest.raises(lilkeep.ModelError):
        lilkeep.fit_latch([0.1], [150.0], VDD)


# Read access
def test_access_is_the_slower_read():
    column = flat_column(on_ua=20.0, cap_ff=20.0)
    hold = flat_column(on_ua=0.0, cap_ff=20.0)
    params = lilkeep.Parameters(vdd_v=VDD, temp_c=27, tclk_ns=2.0, pre_ns=0.3, rwl_ns=0.7, rwl_rise_ps=1e-3,
                                sae_ns=0.3, sae_start_ns=0.25, t0_low_ps=200.0, tau_low_ps=0.0,
                                t0_high_ps=100.0, tau_high_ps=30.0, output_low_ps=180.0, output_high_ps=220.0,
                                sigma_low_mv=50.0, sigma_high_mv=9.0)
    access, reads = lilkeep.access(params, {0: column, 1: hold})
    high_difference = VDD - params.vref_v
    high = 4.0 + 0.3 + (100.0 + 30.0 * math.log(VDD / high_difference) + 220.0) * 1e-3
    assert reads[1].access_ns == pytest.approx(high)
    assert reads[0].access_ns == pytest.approx(4.0 + 0.3 + 0.38)
    assert access == pytest.approx(max(high, 4.68))


# Read margin error rate
def test_error_rate_at_three_sigma():
    assert lilkeep.error_rate(0.3, 0.1) == pytest.approx(1.3499e-3, rel=1e-3)


def test_error_rate_log10_follows_the_tail_past_underflow():
    assert lilkeep.error_rate_log10(0.3, 0.1) == pytest.approx(math.log10(1.3499e-3), abs=1e-3)
    assert lilkeep.error_rate(0.5, 0.01) == 0.0
    # Q(50) is about 1.08e-545
    assert lilkeep.error_rate_log10(0.5, 0.01) == pytest.approx(-544.966, abs=0.01)


def test_margin_sigmas_from_current_and_offset_sigmas():
    # 10 uA on 20 fF for 1.6 ns takes 0.8 V off RBL0, so 10 % of current spreads it by 80 mV,
    # and 1 uA of leakage for 4 ns takes 0.2 V off RBL1, spread by 40 % over sqrt(16) = 10 %.
    params = lilkeep.Parameters(vdd_v=VDD, temp_c=27, tclk_ns=2.0, pre_ns=0.3, rwl_ns=0.7, rwl_rise_ps=1e-3,
                                sae_start_ns=0.3)
    columns = {0: flat_column(on_ua=10.0, cap_ff=20.0), 1: flat_column(on_ua=1.0, off_ua=1.0, cap_ff=20.0)}
    low, high, spreads = lilkeep.margin_sigmas_mv(params, columns, 0.1, 0.4, 30.0)
    assert spreads[0] == pytest.approx(80.0, rel=5e-3)
    assert spreads[1] == pytest.approx(20.0, rel=5e-3)
    assert low == pytest.approx(math.hypot(30.0, 80.0), rel=5e-3)
    assert high == pytest.approx(math.hypot(30.0, 20.0), rel=5e-3)


def test_negative_sigma_fails():
    params = lilkeep.Parameters(vdd_v=VDD, temp_c=27)
    with pytest.raises(lilkeep.ModelError):
        lilkeep.margin_sigmas_mv(params, {0: flat_column(), 1: flat_column()}, -0.1, 0.4, 30.0)


# Pair critical charge
def test_pair_charge_first_order_form():
    # 5 fF over 0.6 V and 15 uA for 164 ps
    assert lilkeep.pair_charge_first_order_fc(5.0, 0.6, 15.0) == pytest.approx(3.0 + 2.46)


def test_strike_charge_is_peak_times_114_ps():
    assert lilkeep.strike_charge_fc(100.0) == pytest.approx(11.4)


def test_pair_charge_of_bare_capacitances():
    # With no currents, q must fall below qn: Q = VDD (Cq Cqn - Cc^2) / (Cqn - Cc) = 7.6 fC,
    # and the low pair struck up needs Q = VDD (Cq Cqn - Cc^2) / (Cq - Cc) = 5.7 fC.
    params = lilkeep.Parameters(vdd_v=VDD, temp_c=27, node_cap_ff=5.0, opposite_cap_ff=4.0, coupling_cap_ff=1.0)
    least, charges = lilkeep.pair_charge(params, idle_cell())
    assert charges["high"] == pytest.approx(7.6, rel=0.02)
    assert charges["low"] == pytest.approx(5.7, rel=0.02)
    assert least == charges["low"]


def test_trip_level_of_a_symmetric_inverter_pair():
    levels = np.arange(-0.4, VDD + 0.2 + 0.025, 0.05)
    q, qn = np.meshgrid(levels, levels, indexing="ij")
    # Each node is pulled toward VDD less the other with 10 uA/V
    cell = lilkeep.CellCurrents(levels, 10.0 * (VDD - qn - q), 10.0 * (VDD - q - qn))
    assert cell.trip_v() == pytest.approx(VDD / 2, abs=1e-6)
    assert cell.restore_ua() == pytest.approx(10.0 * VDD)


# Bench decks
def circuit(deck):
    """Statements of a deck between its title and its control block."""
    return bench.statements("\n".join(deck.split(".control")[0].splitlines()[1:]))


def test_read_deck_is_the_access_bench_with_a_meter_and_more_columns():
    access_text = bench.ACCESS_DECK.read_text()
    deck = bench.read_deck("HEADER", "NETLIST", access_text, bench.MACRO.read_text())
    assert deck.count(".control") == 1
    assert "$ROOT" not in deck
    assert "Vmeter_ctrl VDDP vddp_ctrl 0" in deck
    assert re.search(r"\bvddp_ctrl VSS lk_ctrl", deck)
    assert re.search(rf"^wrdata access.txt .*{re.escape(bench.CTRL_METER)}", deck, re.M)
    # Every element line of the access bench is in the deck
    for word, text in circuit(access_text):
        if not word.startswith("."):
            assert text in deck


def test_read_deck_without_its_macro_fails():
    text = bench.ACCESS_DECK.read_text().replace("$ROOT/circuits/lk_macro.spice", "elsewhere.spice")
    with pytest.raises(bench.RunError):
        bench.read_deck("HEADER", "NETLIST", text, bench.MACRO.read_text())


def test_sequencer_deck_takes_the_macro_periphery_and_the_access_clock():
    macro = bench.MACRO.read_text()
    access_text = bench.ACCESS_DECK.read_text()
    deck = bench.sequencer_deck("HEADER", "NETLIST", macro, access_text)
    for text in bench.pick(bench.statements(bench.macro_body(macro)), ("Xfire_sae", "Xfire_ren", "Csae"), "macro"):
        assert text in deck
    assert bench.pick(bench.statements(access_text), ("Vclk",), "access")[0] in deck
    assert deck.count(" lk_sense") == bench.LATCHES
    assert "xtile" not in deck.lower()


def test_sequencer_deck_without_a_firing_gate_fails():
    macro = bench.MACRO.read_text().replace("Xfire_sae", "Xother_sae")
    with pytest.raises(bench.RunError):
        bench.sequencer_deck("HEADER", "NETLIST", macro, bench.ACCESS_DECK.read_text())


def test_latch_deck_has_real_latches_and_no_ideal_elements():
    deck = bench.latch_deck("HEADER", "NETLIST", bench.ACCESS_DECK.read_text(), bench.MACRO.read_text(), 21.0,
                            [-40.0, -15.0, 0.0, 20.0, 60.0, 90.0], 1.5, [0.1, 0.05, 0.0, 0.02], [1.2, 1.18, 1.16, 1.14])
    words = [word.lower() for word, _ in circuit(deck)]
    assert not [word for word in words if word[0] in "efghsw"]
    assert ".model" not in words
    assert deck.count(" lk_sense") == 2 * bench.LATCHES
    assert deck.count(" lk_precharge") == 2 * bench.LATCHES
    assert deck.count(" cap_cmim ") == 2
    line = next(line for line in deck.splitlines() if line.startswith("vsae"))
    offsets = [float(value) for value in re.findall(r"t_sae ([-+][\d.]+)p", line)]
    assert offsets == sorted(offsets)
    assert len(offsets) == len(bench.SAE_SHARES) + 2


def test_sae_that_does_not_rise_fails():
    with pytest.raises(bench.RunError):
        bench.sae_points([-40.0, -15.0, 0.0, -20.0, 60.0, 90.0])


def test_trial_levels_keep_the_model_level_second():
    low, high = bench.trial_levels(0.3, 1.25, VDD)
    assert low[1] == pytest.approx(0.3)
    assert high[1] == pytest.approx(VDD)
    assert min(bench.trial_levels(0.0, VDD, VDD)[0]) >= 0.0


def test_mismatch_header_takes_the_kit_mismatch_section_and_a_seed():
    header = ("* tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerMOShv.lib mos_tt\n"
              ".option seed=1 method=gear\n.temp 27\n")
    text = bench.mismatch_header(header, bench.SEEDS["read_stack"])
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/cornerMOShv.lib mos_tt\n" in text
    assert f".option seed={bench.SEEDS['read_stack']} method=gear" in text


def test_mismatch_header_without_a_seed_fails():
    with pytest.raises(bench.RunError):
        bench.mismatch_header(".lib /kit/cornerMOSlv.lib mos_tt\n.temp 27\n", 7)


def test_storage_sources_hold_every_node_once():
    lines = bench.storage_sources(bench.STORED, bench.PAIR_CELL)
    assert len(lines) == 64
    assert "vmeter_q1 pair_q xtile.xr1c2.q1 0" in lines
    assert "vhold_r0c0_qn1 xtile.xr0c0.qn1 0 {vdd}" in lines
    assert "vhold_r0c1_qn1 xtile.xr0c1.qn1 0 0" in lines


def test_short_grid_fails():
    with pytest.raises(TableError):
        bench.read_grid(CASES / "model_grid_short.txt", 3)


# Mismatch figures
def test_stack_sigmas_of_a_small_table():
    on = read_table(CASES / "model_stack_on.txt")
    off = read_table(CASES / "model_stack_off.txt")
    result = bench.stack_sigmas(on, off, 3, VDD)
    # Currents at 0.9, 1.0 and 1.1 times the mean, and leakage of 1, 2 and 3 nA
    assert result["stack_sigma"] == pytest.approx(0.1)
    assert result["leak_sigma"] == pytest.approx(0.5)
    assert result["leak_na"] == pytest.approx(2.0)


def test_garbled_stack_table_fails():
    with pytest.raises(TableError):
        read_table(CASES / "model_stack_garbled.txt")


def test_stack_table_short_of_samples_fails():
    on = read_table(CASES / "model_stack_on.txt")
    off = read_table(CASES / "model_stack_off.txt")
    with pytest.raises(TableError):
        bench.stack_sigmas(on, off, 4, VDD)


def test_offset_sigma_of_known_offsets():
    figures = {}
    for number, offset in enumerate((1.0, 2.0, 3.0)):
        figures.update({f"offset_{number}": offset, f"ups_{number}": 4, f"downs_{number}": 6})
    assert bench.offset_sigma(figures, 3) == pytest.approx((2.0, 1.0))


def test_offset_of_a_latch_that_decided_one_way_fails():
    figures = {"offset_0": 1.0, "ups_0": 3, "downs_0": 7, "offset_1": 60.0, "ups_1": 0, "downs_1": 10}
    with pytest.raises(bench.RunError):
        bench.offset_sigma(figures, 2)


def test_missing_offset_fails():
    with pytest.raises(bench.RunError):
        bench.offset_sigma({"offset_0": 1.0, "ups_0": 3, "downs_0": 7}, 2)


# Access slice's read
def access_table(rises, falls, tclk=2e-9, first_edge=9e-9, step=10e-12):
    """A table like the access bench's: DOUT of each bit rises at its time after read 1's edge 0 and falls
    at its time after read 3's."""
    time = np.arange(0.0, first_edge + 16 * tclk + step / 2, step)
    table = {"_scale": time, "v(tclk_probe)": np.full_like(time, tclk),
             "v(first_edge_probe)": np.full_like(time, first_edge),
             "v(clk)": np.where(((time - tclk / 2) % tclk) < tclk / 2, VDD, 0.0)}
    edges = {1: first_edge + 4 * tclk, 3: first_edge + 12 * tclk}
    for bit in range(16):
        rise = edges[1] + rises.get(bit, 4.5e-9)
        fall = edges[3] + falls.get(bit, 4.4e-9)
        table[f"v(dout{bit})"] = np.clip((time - rise) / 40e-12 + 0.5, 0, 1) * VDD
        table[f"v(dout{bit})"] = np.where(time > edges[3] + 1e-9, np.clip((fall - time) / 40e-12 + 0.5, 0, 1) * VDD,
                                          table[f"v(dout{bit})"])
    return table


def test_slowest_bit_of_each_read():
    reads = bench.slice_reads(access_table({3: 4.7e-9, 7: 4.6e-9}, {7: 4.65e-9, 3: 4.55e-9}), VDD)
    assert reads[1][0] == 3
    assert reads[1][1] == pytest.approx(4.7e-9, abs=12e-12)
    assert reads[1][2] == pytest.approx(4e-9, abs=12e-12)
    assert reads[0][0] == 7
    assert reads[0][1] == pytest.approx(4.65e-9, abs=12e-12)


def test_slowest_bit_in_the_other_order():
    reads = bench.slice_reads(access_table({3: 4.6e-9, 7: 4.7e-9}, {7: 4.55e-9, 3: 4.65e-9}), VDD)
    assert reads[1][0] == 7
    assert reads[0][0] == 3


def test_read_that_never_latches_fails():
    table = access_table({}, {})
    table["v(dout5)"] = np.zeros_like(table["_scale"])
    with pytest.raises(TableError):
        bench.slice_reads(table, VDD)


def test_read_table_without_a_dout_fails():
    table = access_table({}, {})
    del table["v(dout9)"]
    with pytest.raises(TableError):
        bench.slice_reads(table, VDD)


def test_garbled_read_table_fails():
    with pytest.raises(TableError):
        read_table(CASES / "model_access_garbled.txt", ["v(clk)"])


def test_model_errors_whole_and_after_edge_2():
    whole, after = bench.errors_pct(4.5, 4.0, 4.6, 4.0)
    assert whole == pytest.approx(0.1 / 4.6 * 100)
    assert after == pytest.approx(0.1 / 0.6 * 100)


def test_read_ending_before_edge_2_fails():
    with pytest.raises(lilkeep.ModelError):
        bench.errors_pct(4.5, 4.0, 3.9, 4.0)


def test_meter_energy_of_a_steady_current():
    time = np.linspace(0.0, 2e-9, 201)
    table = {"_scale": time, "i(meter)": np.full_like(time, 1e-6)}
    assert bench.meter_energy(table, "i(meter)", 0.5e-9, 1.5e-9, VDD) == pytest.approx(1.2e-15)


# Margin bench's figures for comparison
def test_margin_reference_names_its_run():
    rows = bench.margin_reference()
    assert {row["temp"] for row in rows} == {-20.0, 85.0}
    assert all(row["run"] for row in rows)


def test_garbled_margin_reference_fails(tmp_path):
    path = tmp_path / "margin.csv"
    path.write_text("run,process,vdd,temp,low_sigma_mv,high_sigma_mv\nlast,ss,1.0,cold,51,8.8\n")
    with pytest.raises(TableError):
        bench.margin_reference(path)
