"""Tests of the macro bench's bit check."""

import numpy as np
import pytest

from measure import macro
from measure.wrdata import TableError

VDD = 1.2
TCLK = 2e-9
FIRST = 3.5 * TCLK


def macro_table(pattern, sae_held_low=False, wrong_bit=None):
    """DOUT and latch outputs of the 16 reads as a working slice gives them."""
    time = np.linspace(0, FIRST + 33 * 4 * TCLK, 60001)
    table = {"_scale": time, "time": time,
             "v(tclk_probe)": np.full_like(time, TCLK),
             "v(first_edge_probe)": np.full_like(time, FIRST),
             "v(pattern_probe)": np.full_like(time, float(pattern))}
    reads = macro.reads(TCLK, FIRST, pattern)
    for bit in range(macro.BITS):
        dout = np.full_like(time, VDD * (1 - ((macro.checkerboard(0, pattern) >> bit) & 1)))
        set_n = np.full_like(time, VDD)
        reset_n = np.full_like(time, VDD)
        for row, read in enumerate(reads):
            value = (macro.checkerboard(row, pattern) >> bit) & 1
            if (row, bit) == wrong_bit:
                value = 1 - value
            fired = (time > read.sense_time + 0.3e-9) & (time < read.sense_time + TCLK)
            if not sae_held_low:
                (set_n if value else reset_n)[fired] = 0.0
            dout = np.where(time > read.sense_time + 0.8e-9, VDD * value, dout)
        table[f"v(dout{bit})"] = dout
        table[f"v(xmacro.xsense{bit}.set_n)"] = set_n
        table[f"v(xmacro.xsense{bit}.reset_n)"] = reset_n
    return table


def test_checkerboard_words():
    assert macro.checkerboard(0, 0) == 0xAAAA
    assert macro.checkerboard(1, 0) == 0x5555
    assert macro.checkerboard(0, 1) == 0x5555
    assert macro.checkerboard(15, 1) == 0xAAAA


def test_checked_bits_are_the_full_cells():
    schedule = macro.reads(TCLK, FIRST, 0)
    assert sum(len(read.expected) for read in schedule) == 12 + 3 * 4 + 16


@pytest.mark.parametrize("pattern", [0, 1])
def test_working_slice_counts_nothing(pattern):
    assert macro.judge(macro_table(pattern), VDD) == (0, 40)


def test_sae_held_low_counts_every_expected_bit():
    # DOUT still toggles as expected, but no StrongARM output ever falls
    assert macro.judge(macro_table(0, sae_held_low=True), VDD) == (40, 40)


def test_one_wrong_bit_counts_once():
    assert macro.judge(macro_table(1, wrong_bit=(15, 3)), VDD) == (1, 40)


def test_bit_of_a_lumped_column_is_not_checked():
    assert macro.judge(macro_table(0, wrong_bit=(4, 3)), VDD) == (0, 40)


def test_missing_probe_fails():
    table = macro_table(0)
    del table["v(pattern_probe)"]
    with pytest.raises(TableError):
        macro.judge(table, VDD)
