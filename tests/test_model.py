"""Tests of the Lilkeep model's equations and of the model bench's decks."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from measure import model as bench
from measure.wrdata import TableError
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


def test_margin_sigmas_of_the_margin_bench():
    assert lilkeep.margin_sigma_mv(-20) == pytest.approx((51.0, 8.8))
    assert lilkeep.margin_sigma_mv(85) == pytest.approx((40.0, 9.6))
    assert lilkeep.margin_sigma_mv(-40) == pytest.approx((51.0, 8.8))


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


# Bench
def test_read_deck_keeps_the_margin_circuit_under_its_own_control():
    deck = bench.read_deck("HEADER", "NETLIST")
    assert deck.count(".control") == 1
    assert "alterparam search" not in deck
    assert "xfire_sae clk sae_window sae" in deck
    assert f"wrdata {bench.WAVEFORMS}" in deck
    assert deck.rstrip().endswith(".end")


def test_latch_deck_drives_sae_through_rising_points():
    deck = bench.latch_deck("HEADER", "NETLIST", 21.0, [-40.0, -15.0, 0.0, 20.0, 60.0, 90.0], VDD)
    line = next(line for line in deck.splitlines() if line.startswith("vsae"))
    offsets = [float(value) for value in re.findall(r"t_sae ([-+][\d.]+)p", line)]
    assert offsets == sorted(offsets)
    assert len(offsets) == len(bench.SAE_SHARES) + 2


def test_storage_sources_hold_every_node_once():
    lines = bench.storage_sources(bench.STORED, bench.PAIR_CELL)
    assert len(lines) == 64
    assert "vmeter_q1 pair_q xtile.xr1c2.q1 0" in lines
    assert "vhold_r0c0_qn1 xtile.xr0c0.qn1 0 {vdd}" in lines
    assert "vhold_r0c1_qn1 xtile.xr0c1.qn1 0 0" in lines


def test_short_grid_fails():
    with pytest.raises(TableError):
        bench.read_grid(CASES / "model_grid_short.txt", 3)
