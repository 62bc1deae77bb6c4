"""Tests of the access time and read energy measurements."""

import numpy as np
import pytest

from measure import access
from measure.wrdata import TableError

VDD = 1.2
TCLK = 2e-9
FIRST = 3.5 * TCLK
ACCESS = 4 * TCLK


def bench_table(delays=(4.5e-9, 4.5e-9), slow_bit=None, slow_extra=0.0, current=-100e-6, control=-40e-6):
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
    table["i(vddctrl)"] = np.full_like(time, control)
    return table


def test_access_time_of_the_slowest_bit():
    slowest, _, _, wrong = access.judge(bench_table(), VDD)
    assert slowest == pytest.approx(4.5e-9, abs=5e-12)
    assert wrong == 0
    slowest, _, _, _ = access.judge(bench_table(slow_bit=7, slow_extra=0.8e-9), VDD)
    assert slowest == pytest.approx(5.3e-9, abs=5e-12)


def test_slower_of_the_two_reads_in_both_orders():
    first = access.judge(bench_table(delays=(5.0e-9, 4.0e-9)), VDD)[0]
    second = access.judge(bench_table(delays=(4.0e-9, 5.0e-9)), VDD)[0]
    assert first == pytest.approx(5.0e-9, abs=5e-12)
    assert second == pytest.approx(5.0e-9, abs=5e-12)


def test_energy_of_one_access_and_the_sequencer_share():
    _, energy, control, _ = access.judge(bench_table(current=-100e-6, control=-40e-6), VDD)
    # 140 uA for 8 ns at 1.2 V
    assert energy == pytest.approx(140e-6 * ACCESS * VDD, rel=1e-3)
    assert control == pytest.approx(40e-6 * ACCESS * VDD, rel=1e-3)


def test_current_into_the_supply_gives_negative_energy():
    _, energy, _, _ = access.judge(bench_table(current=100e-6, control=40e-6), VDD)
    assert energy < 0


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
