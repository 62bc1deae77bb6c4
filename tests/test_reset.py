"""Tests of the reset bench's schedule and judgement."""

import re

import numpy as np
import pytest

from measure import reset
from measure.wrdata import TableError

VDD = 1.2


def bench_table(changes=None, end=None):
    """Storage nodes of the full cells, holding the start words, with changes applied.

    changes maps (case number, row) to the word that row holds from that case's cut on,
    or to None for a cell pair that holds no valid state.
    """
    stop = reset.end_time() if end is None else end
    time = np.linspace(0, stop, 20001)
    table = {"_scale": time, "time": time}
    words = {row: np.full(time.shape, word, dtype=object) for row, word in reset.START.items()}
    for (number, row), word in sorted((changes or {}).items()):
        words[row][time > reset.CASES[number].cut + 0.2e-9] = word
    for row in reset.ROWS:
        for index, column in enumerate(reset.COLUMNS):
            bit = np.array([None if word is None else (word >> index) & 1 for word in words[row]], dtype=object)
            high = np.array([VDD if value == 1 else 0.0 for value in bit])
            low = np.array([0.0 if value == 1 else VDD for value in bit])
            if any(value is None for value in bit):
                broken = np.array([value is None for value in bit])
                low = np.where(broken, high, low)
            name = reset.cell_name(row, column)
            table[f"v({name}.q1)"] = high
            table[f"v({name}.q2)"] = high
            table[f"v({name}.qn1)"] = low
            table[f"v({name}.qn2)"] = low
    return table


# Every write whose outcome is fixed, and the others at their new word
DONE = {(1, 15): 0b1111, (2, 15): 0b0000, (3, 15): 0b1010, (5, 15): 0b1100, (6, 0): 0b1001,
        (9, 15): 0b0110, (10, 15): 0b1001}


def test_every_write_at_its_new_word_passes():
    wrong, checked = reset.judge(bench_table(DONE), VDD)
    assert wrong == 0
    assert checked == len(reset.CASES) * 16


def test_cut_writes_may_keep_their_old_word():
    kept = {key: word for key, word in DONE.items() if key[0] not in (2, 3, 6, 10)}
    wrong, _ = reset.judge(bench_table(kept), VDD)
    assert wrong == 0


def test_rewrite_that_ends_at_zero_counts_every_bit():
    # Case 1 rewrites all ones, which must survive a reset mid-pulse
    wrong, _ = reset.judge(bench_table({**DONE, (1, 15): 0b0000, (2, 15): 0b0000}), VDD)
    assert wrong == 4


def test_neighbour_that_changes_counts():
    wrong, _ = reset.judge(bench_table({**DONE, (6, 1): 0b1011}), VDD)
    assert wrong == 1


def test_write_cut_in_phase_0_must_keep_its_old_word():
    # Row 15 holds 0b1010 from case 3, and every bit of 0b0101 differs
    wrong, _ = reset.judge(bench_table({**DONE, (4, 15): 0b0101}), VDD)
    assert wrong == 4


def test_write_cut_in_phase_2_must_finish():
    finished = {key: word for key, word in DONE.items() if key != (5, 15)}
    wrong, _ = reset.judge(bench_table(finished), VDD)
    # Row 15 keeps 0b1010 from case 3, against 0b1100
    assert wrong == 2


def test_cell_in_no_valid_state_counts():
    # Row 14 stays broken from case 7 on, so each of the last four cases counts its four bits
    wrong, _ = reset.judge(bench_table({**DONE, (7, 14): None}), VDD)
    assert wrong == 16


def test_run_that_ends_early_fails():
    with pytest.raises(TableError):
        reset.judge(bench_table(DONE, end=reset.CASES[5].check_time), VDD)


def test_missing_node_fails():
    table = bench_table(DONE)
    del table[f"v({reset.cell_name(14, 13)}.qn2)"]
    with pytest.raises(KeyError):
        reset.judge(table, VDD)


def test_schedule_cuts_each_case_in_its_phase():
    text = reset.sources()
    assert text.count("pwl(") == 12
    rst = re.search(r"vrst_n rst_n_source 0 pwl\(\n(.*?)\)", text, re.S).group(1)
    values = [float(field) for field in rst.replace("+", " ").replace("{vdd}", "1").split()]
    times = values[0::2]
    falls = [times[index + 1] for index in range(0, len(times) - 1)
             if values[2 * index + 1] == 1 and values[2 * index + 3] == 0]
    expected = [case.cut for case in reset.CASES if not case.sleep]
    assert len(falls) == len(expected) == 10
    for fall, cut in zip(falls, expected):
        assert fall == pytest.approx(cut + reset.EDGE, abs=1e-12)
    # The write of case 1 is cut 1 ns into phase 1, 3 ns after its edge 0
    assert reset.CASES[1].cut - reset.CASES[1].edge0 == pytest.approx(3e-9)
    assert "vsleep sleep_source" in text
