"""Tests of the access time and read energy measurements."""

import numpy as np
import pytest

from measure import access
from measure.wrdata import TableError

VDD = 1.2
TCLK = 2e-9
FIRST = 3.5 * TCLK
ACCESS = 4 * TCLK


def bench_table(delays=(4.5e-9, 4.5e-9), slow_bit=None, slow_extra=0.0, current=-100e-6, control=40e-6):
    """Clock, DOUT, latches and supplies of the four accesses, with known answers."""
    time = np.linspace(0, FIRST + 4 * ACCESS + 2 * TCLK, 40001)
    table = {"_scale": time, "time": time}
    table["v(tclk_probe)"] = np.full_like(time, TCLK)
    table["v(first_edge_probe)"] = np.full_like(time, FIRST)
    phase = ((time - TCLK / 2) % TCLK) < TCLK / 2
    table["v(clk)"] = np.where(phase & (time > TCLK / 2), VDD, 0.0)
    for bit in range(access.BITS):
        dout = np.zeros_like(time)
        set_n = np.full_like(time, VDD)
        reset_n = np.full_like(time, VDD)
        for (number, value), delay in zip(access.READS, delays):
            edge = FIRST + number * ACCESS
            if bit == slow_bit:
                delay += slow_extra
            after = time >= edge + delay
            dout = np.where(after, VDD * value, dout)
            fired = (time > edge + 2 * TCLK + 0.3e-9) & (time < edge + 3 * TCLK)
            if value:
                set_n[fired] = 0.0
            else:
                reset_n[fired] = 0.0
        table[f"v(dout{bit})"] = dout
        table[f"v(xmacro.xsense{bit}.set_n)"] = set_n
        table[f"v(xmacro.xsense{bit}.reset_n)"] = reset_n
    table["i(vdd)"] = np.full_like(time, current)
    table[access.STRAP] = np.full_like(time, control)
    table[access.VDDP] = np.full_like(time, VDD)
    return table


def test_access_time_of_the_slowest_bit():
    slowest, _, _, wrong, _ = access.judge(bench_table(), VDD)
    assert slowest == pytest.approx(4.5e-9, abs=5e-12)
    assert wrong == 0
    slowest, _, _, _, _ = access.judge(bench_table(slow_bit=7, slow_extra=0.8e-9), VDD)
    assert slowest == pytest.approx(5.3e-9, abs=5e-12)


def test_slower_of_the_two_reads_in_both_orders():
    first = access.judge(bench_table(delays=(5.0e-9, 4.0e-9)), VDD)[0]
    second = access.judge(bench_table(delays=(4.0e-9, 5.0e-9)), VDD)[0]
    assert first == pytest.approx(5.0e-9, abs=5e-12)
    assert second == pytest.approx(5.0e-9, abs=5e-12)


def test_energy_of_one_access_and_the_sequencer_share():
    # 140 uA for 8 ns at 1.2 V from the supply, 40 uA of it through the sequencer's strap
    _, energy, control, _, _ = access.judge(bench_table(current=-140e-6, control=40e-6), VDD)
    assert energy == pytest.approx(140e-6 * ACCESS * VDD, rel=1e-3)
    assert control == pytest.approx(40e-6 * ACCESS * VDD, rel=1e-3)


def test_current_into_the_supply_gives_negative_energy():
    _, energy, control, _, _ = access.judge(bench_table(current=100e-6, control=-40e-6), VDD)
    assert energy < 0
    assert control < 0


def test_deepest_vddp_droop_after_the_first_edge():
    table = bench_table()
    time = table["_scale"]
    table[access.VDDP] = np.full_like(time, VDD)
    table[access.VDDP][time < FIRST] = 0.0
    table[access.VDDP][(time > FIRST + 3 * ACCESS) & (time < FIRST + 3 * ACCESS + 1e-10)] = 0.9 * VDD
    table[access.VDDP][(time > FIRST + ACCESS) & (time < FIRST + ACCESS + 1e-10)] = 0.95 * VDD
    assert access.judge(table, VDD)[4] == pytest.approx(0.1, abs=1e-9)


def test_missing_vddp_fails():
    table = bench_table()
    del table[access.VDDP]
    with pytest.raises(KeyError):
        access.judge(table, VDD)


def test_dout_that_never_moves_fails():
    table = bench_table()
    table["v(dout3)"] = np.zeros_like(table["_scale"])
    with pytest.raises(TableError):
        access.judge(table, VDD)


def test_missing_probe_fails():
    table = bench_table()
    del table["v(tclk_probe)"]
    with pytest.raises(TableError):
        access.judge(table, VDD)


def test_missing_clock_edge_fails():
    table = bench_table()
    table["v(clk)"] = np.zeros_like(table["_scale"])
    with pytest.raises(TableError):
        access.judge(table, VDD)
