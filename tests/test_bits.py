"""Tests of the read bit check."""

import numpy as np
import pytest

from measure.bits import Read, bit_errors
from measure.wrdata import TableError

VDD = 1.2
SENSE = 4e-9
DELAY = 1e-9


def ramp(time, start, stop, before, after):
    return np.interp(time, [start, stop], [before, after])


def latch_table(dout_old, dout_new, fire=True, fire_time=4.1e-9):
    """One bit read at SENSE: DOUT goes from old to new, one latch output falls."""
    time = np.linspace(0, 8e-9, 801)
    dout = ramp(time, 4.3e-9, 4.4e-9, dout_old * VDD, dout_new * VDD)
    high = np.full_like(time, VDD)
    pulse = np.where((time > fire_time) & (time < 6e-9), 0.0, VDD) if fire else high
    set_n = pulse if dout_new == 1 else high
    reset_n = pulse if dout_new == 0 else high
    return {"_scale": time, "time": time, "v(dout0)": dout, "v(set_n0)": set_n, "v(reset_n0)": reset_n}


def test_right_reads_count_nothing():
    for old, new in [(0, 1), (1, 0)]:
        table = latch_table(old, new)
        assert bit_errors(table, [Read(SENSE, {0: new})], VDD, DELAY)[:2] == (0, 1)


def test_wrong_value_counts():
    table = latch_table(1, 0)
    wrong, checked, _ = bit_errors(table, [Read(SENSE, {0: 1})], VDD, DELAY)
    assert (wrong, checked) == (1, 1)


def test_latch_that_never_fired_counts_even_when_dout_matches():
    # DOUT already holds the expected value from the read before, but SAE stayed low.
    table = latch_table(1, 1, fire=False)
    assert bit_errors(table, [Read(SENSE, {0: 1})], VDD, DELAY)[0] == 1


def test_sae_held_low_counts_every_bit():
    time = np.linspace(0, 40e-9, 4001)
    high = np.full_like(time, VDD)
    table = {"_scale": time, "time": time}
    reads = []
    for bit in range(4):
        # DOUT toggles by itself, but no StrongARM output ever falls
        table[f"v(dout{bit})"] = np.where((time // 8e-9) % 2 == bit % 2, VDD, 0.0)
        table[f"v(set_n{bit})"] = high
        table[f"v(reset_n{bit})"] = high
    for slot in range(4):
        edge2 = slot * 8e-9 + 4e-9
        reads.append(Read(edge2, {bit: int(table[f"v(dout{bit})"][int((edge2 + DELAY) / 1e-11)] > 0.6) for bit in range(4)}))
    wrong, checked, _ = bit_errors(table, reads, VDD, DELAY)
    assert wrong == checked == 16


def test_fall_after_the_sample_is_too_late():
    table = latch_table(0, 1, fire_time=5.5e-9)
    assert bit_errors(table, [Read(SENSE, {0: 1})], VDD, DELAY)[0] == 1


def test_missing_column_fails():
    table = latch_table(0, 1)
    del table["v(reset_n0)"]
    with pytest.raises(KeyError):
        bit_errors(table, [Read(SENSE, {0: 0})], VDD, DELAY)


def test_sample_outside_table_fails():
    table = latch_table(0, 1)
    with pytest.raises(TableError):
        bit_errors(table, [Read(7.5e-9, {0: 1})], VDD, DELAY)


def test_bad_expected_value_fails():
    table = latch_table(0, 1)
    with pytest.raises(ValueError):
        bit_errors(table, [Read(SENSE, {0: 2})], VDD, DELAY)


def test_latch_already_low_at_edge_2_counts():
    # A latch that fired a cycle early is not a latch of this read
    table = latch_table(0, 1, fire_time=3.0e-9)
    assert bit_errors(table, [Read(SENSE, {0: 1})], VDD, DELAY)[0] == 1
