"""Tests of the retention bench measurement."""

import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import retention
from measure.wrdata import TableError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
TCLK = 2e-9
WORD = 0x3CA5
WAKE = 4e-9


def bench_table(busy_fall=17e-9, vddp_start=0.0, word_read=WORD, fired=True):
    """A wake at 4 ns and a read at the first edge after BUSY falls, with known answers.

    BUSY falls at busy_fall, so edge 0 is the rising edge after it and the wake takes
    busy_fall - 4 ns.
    """
    time = np.linspace(0, 40e-9, 16001)
    table = {"_scale": time, "time": time}
    table["v(tclk_probe)"] = np.full_like(time, TCLK)
    table["v(word_probe)"] = np.full_like(time, float(WORD))
    table["v(clk)"] = np.where(((time - TCLK / 2) % TCLK < TCLK / 2) & (time > TCLK / 2), VDD, 0.0)
    table["v(sleep)"] = np.where(time < WAKE, VDD, 0.0)
    edge0 = (np.floor((busy_fall - TCLK / 2) / TCLK) + 1.5) * TCLK
    table["v(busy)"] = np.where((time < busy_fall) | (time > edge0 + 0.1e-9), VDD, 0.0)
    table["v(xmacro.vddp)"] = np.where(time < WAKE + 1e-9, vddp_start, VDD)
    edge2 = edge0 + 2 * TCLK
    for bit in range(retention.BITS):
        value = (word_read >> bit) & 1
        table[f"v(dout{bit})"] = np.where(time > edge2 + 0.5e-9, VDD * value, 0.0)
        set_n = np.full_like(time, VDD)
        reset_n = np.full_like(time, VDD)
        window = (time > edge2 + 0.3e-9) & (time < edge2 + TCLK)
        if fired:
            (set_n if (WORD >> bit) & 1 else reset_n)[window] = 0.0
        table[f"v(xmacro.xsense{bit}.set_n)"] = set_n
        table[f"v(xmacro.xsense{bit}.reset_n)"] = reset_n
    return table


def test_wake_time_and_a_clean_read():
    wake_time, wrong, vddp = retention.judge(bench_table(), VDD)
    assert wake_time == pytest.approx(13e-9, abs=5e-12)
    assert wrong == 0
    assert vddp == pytest.approx(0.0)


def test_wake_time_follows_busy():
    wake_time, wrong, _ = retention.judge(bench_table(busy_fall=26e-9), VDD)
    assert wake_time == pytest.approx(22e-9, abs=5e-12)
    assert wrong == 0


def test_wrong_bits_are_counted():
    _, wrong, _ = retention.judge(bench_table(word_read=WORD ^ 0x0101), VDD)
    assert wrong == 2


def test_read_that_never_fired_counts_every_bit():
    _, wrong, _ = retention.judge(bench_table(fired=False), VDD)
    assert wrong == retention.BITS


def test_wake_from_a_rail_that_never_collapsed_fails():
    with pytest.raises(TableError, match="not under"):
        retention.judge(bench_table(vddp_start=0.2 * VDD), VDD)


def test_busy_low_at_the_wake_fails():
    table = bench_table()
    table["v(busy)"][(table["_scale"] > 3e-9) & (table["_scale"] < 5e-9)] = 0.0
    with pytest.raises(TableError, match="BUSY is low"):
        retention.judge(table, VDD)


def test_busy_that_never_falls_fails():
    table = bench_table()
    table["v(busy)"] = np.full_like(table["_scale"], VDD)
    with pytest.raises(TableError, match="never fell"):
        retention.judge(table, VDD)


def test_missing_column_fails():
    table = bench_table()
    del table["v(sleep)"]
    with pytest.raises(KeyError):
        retention.judge(table, VDD)


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "retention_garbled.txt", tmp_path / "retention.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        retention.main()
    assert stop.value.code != 0
    assert "could not convert" in capsys.readouterr().err


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(SystemExit) as stop:
        retention.main()
    assert stop.value.code != 0
