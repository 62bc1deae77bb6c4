"""Tests of the access bench's measurements."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import access
from measure.wrdata import TableError

CASES = Path(__file__).parent / "cases"

VDD = 1.2
TCLK = 2e-9
FIRST = 3.5 * TCLK
ACCESS = 4 * TCLK
SAE_RISE = 0.3e-9  # after edge 2
SAE_FALL = 0.6e-9  # after edge 3
RWL_RISE = 0.6e-9  # after edge 1
RWL_FALL = 0.5e-9  # after edge 2
# Reads with alternate=1: access number, value of every bit, read wordline
ALTERNATING = ((0, 1, "v(xmacro.rwl0)"), (1, 0, "v(xmacro.rwl15)"),
               (2, 1, "v(xmacro.rwl0)"), (3, 0, "v(xmacro.rwl15)"))


def step(time, at, start, end):
    """A waveform at start that steps to end at a time."""
    return np.where(time >= at, end, start)


def bench_table(delays=None, slow_bit=None, slow_extra=0.0, current=-100e-6,
                flips=None, flip_bit=None, flip_extra=0.0, qb_extra=0.0,
                wordlines=None, alternate=False, points=40001):
    """Clock, DOUT, latches, SAE, RWL0, RWL15 and supplies of the four accesses, with known answers.

    The reads are those of access.READS on RWL15, or with alternate those of
    ALTERNATING. Each read's DOUT settles delays[read] after edge 0 (4.5 ns
    unless given) and its latches flip (q, then qb qb_extra later) flips[read] after
    edge 2 (0.7 ns), and flip_bit's flip_extra later still. SAE rises 0.3 ns after edge 2
    and falls 0.6 ns after edge 3. The read's own wordline rises wordlines[read] after
    edge 1 (0.6 ns).
    """
    if alternate:
        plan = ALTERNATING
    else:
        plan = tuple((number, value, access.RWL) for number, value in access.READS)
    delays = delays or (4.5e-9,) * len(plan)
    flips = flips or (0.7e-9,) * len(plan)
    wordlines = wordlines or (RWL_RISE,) * len(plan)

    time = np.linspace(0, FIRST + 4 * ACCESS + 2 * TCLK, points)
    table = {"_scale": time, "time": time}
    table["v(tclk_probe)"] = np.full_like(time, TCLK)
    table["v(first_edge_probe)"] = np.full_like(time, FIRST)
    table["v(alternate_probe)"] = np.full_like(time, 1.0 if alternate else 0.0)
    phase = ((time - TCLK / 2) % TCLK) < TCLK / 2
    table["v(clk)"] = np.where(phase & (time > TCLK / 2), VDD, 0.0)
    sae = np.zeros_like(time)
    rwl = {"v(xmacro.rwl0)": np.zeros_like(time), "v(xmacro.rwl15)": np.zeros_like(time)}
    for (number, _, name), wordline in zip(plan, wordlines):
        edge1 = FIRST + number * ACCESS + TCLK
        sae[(time >= edge1 + TCLK + SAE_RISE) & (time < edge1 + 2 * TCLK + SAE_FALL)] = VDD
        rwl[name][(time >= edge1 + wordline) & (time < edge1 + TCLK + RWL_FALL)] = VDD
    table[access.SAE] = sae
    table.update(rwl)
    for bit in range(access.BITS):
        dout = np.zeros_like(time)
        q = np.zeros_like(time)
        qb = np.full_like(time, VDD)
        set_n = np.full_like(time, VDD)
        reset_n = np.full_like(time, VDD)
        for (number, value, _), delay, flip in zip(plan, delays, flips):
            edge = FIRST + number * ACCESS
            if bit == slow_bit:
                delay += slow_extra
            if bit == flip_bit:
                flip += flip_extra
            dout = step(time, edge + delay, dout, VDD * value)
            q = step(time, edge + 2 * TCLK + flip, q, VDD * value)
            qb = step(time, edge + 2 * TCLK + flip + qb_extra, qb, VDD * (1 - value))
            fired = (time > edge + 2 * TCLK + 0.3e-9) & (time < edge + 3 * TCLK)
            if value:
                set_n[fired] = 0.0
            else:
                reset_n[fired] = 0.0
        table[f"v(dout{bit})"] = dout
        table[access.LATCH_Q.format(bit=bit)] = q
        table[access.LATCH_QB.format(bit=bit)] = qb
        table[access.SET_N.format(bit=bit)] = set_n
        table[access.RESET_N.format(bit=bit)] = reset_n
    table["i(vdd)"] = np.full_like(time, current)
    table[access.VDDP] = np.full_like(time, VDD)
    return table


def figures_of(table):
    return access.judge(table, VDD)[0]


def write_table(path, table):
    """Write a table as ngspice's wrdata does with wr_singlescale and wr_vecnames."""
    names = ["time"] + [name for name in table if name not in ("_scale", "time")]
    data = np.column_stack([table["_scale"]] + [table[name] for name in names[1:]])
    np.savetxt(path, data, header=" ".join(names), comments="", fmt="%.9e")


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    access.main()
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return printed, output.err


# Read access
def test_access_time_of_the_slowest_bit():
    figures = figures_of(bench_table())
    assert figures["read"] == pytest.approx(4.5e-9, abs=5e-12)
    assert figures["wrong"] == 0
    figures = figures_of(bench_table(slow_bit=7, slow_extra=0.8e-9))
    assert figures["read"] == pytest.approx(5.3e-9, abs=5e-12)


def test_slower_of_the_two_reads_in_both_orders():
    first = figures_of(bench_table(delays=(5.0e-9, 4.0e-9)))["read"]
    second = figures_of(bench_table(delays=(4.0e-9, 5.0e-9)))["read"]
    assert first == pytest.approx(5.0e-9, abs=5e-12)
    assert second == pytest.approx(5.0e-9, abs=5e-12)


def test_dout_that_never_moves_is_counted_wrong_and_leaves_read_out():
    table = bench_table()
    table["v(dout3)"] = np.zeros_like(table["_scale"])
    figures, missing = access.judge(table, VDD)
    assert figures["read"] is None
    assert figures["wrong"] == 1
    assert any("DOUT3" in reason for reason in missing)


# Read energy
def test_energy_of_one_access():
    # 140 uA for 8 ns at 1.2 V
    energy = figures_of(bench_table(current=-140e-6))["energy"]
    assert energy == pytest.approx(140e-6 * ACCESS * VDD, rel=1e-3)


def test_current_into_the_supply_gives_negative_energy():
    assert figures_of(bench_table(current=100e-6))["energy"] < 0


# Set-reset latch against SAE's fall
def test_flip_margin_is_sae_fall_less_the_flip():
    # SAE falls at edge 2 + 2.6 ns and the latches flip at edge 2 + 0.7 ns
    margin = figures_of(bench_table())["flip_margin"]
    assert margin == pytest.approx(TCLK + SAE_FALL - 0.7e-9, abs=5e-12)


def test_flip_margin_of_the_latest_bit():
    margin = figures_of(bench_table(flip_bit=11, flip_extra=0.5e-9))["flip_margin"]
    assert margin == pytest.approx(TCLK + SAE_FALL - 1.2e-9, abs=5e-12)


def test_flip_margin_takes_the_later_of_q_and_qb():
    margin = figures_of(bench_table(qb_extra=0.4e-9))["flip_margin"]
    assert margin == pytest.approx(TCLK + SAE_FALL - 1.1e-9, abs=5e-12)


def test_flip_margin_of_the_later_read_in_both_orders():
    first = figures_of(bench_table(flips=(1.5e-9, 0.5e-9)))["flip_margin"]
    second = figures_of(bench_table(flips=(0.5e-9, 1.5e-9)))["flip_margin"]
    assert first == pytest.approx(TCLK + SAE_FALL - 1.5e-9, abs=5e-12)
    assert second == pytest.approx(TCLK + SAE_FALL - 1.5e-9, abs=5e-12)


def test_flip_after_sae_fell_gives_a_negative_margin():
    margin = figures_of(bench_table(flip_bit=2, flip_extra=2.2e-9))["flip_margin"]
    assert margin == pytest.approx(TCLK + SAE_FALL - 2.9e-9, abs=5e-12)
    assert margin < 0


def test_latch_that_never_flips_leaves_the_margin_out():
    table = bench_table()
    table[access.LATCH_QB.format(bit=5)] = np.full_like(table["_scale"], VDD)
    figures, missing = access.judge(table, VDD)
    assert figures["flip_margin"] is None
    assert any("bit 5" in reason for reason in missing)


def test_latch_flipping_the_wrong_way_leaves_the_margin_out():
    # q of every bit drops before the all-zero read and rises in it, as a read of ones would
    table = bench_table()
    time = table["_scale"]
    edge2 = FIRST + 3 * ACCESS + 2 * TCLK
    for bit in range(access.BITS):
        name = access.LATCH_Q.format(bit=bit)
        table[name] = np.where((time > edge2 - 1e-9) & (time < edge2 + 0.7e-9), 0.0, table[name])
        table[name] = np.where(time >= edge2 + 0.7e-9, VDD, table[name])
    figures, missing = access.judge(table, VDD)
    assert figures["flip_margin"] is None
    assert any("never flipped to 0" in reason for reason in missing)


def test_sae_that_never_falls_leaves_its_figures_out():
    table = bench_table()
    time = table["_scale"]
    table[access.SAE] = step(time, FIRST + 3 * ACCESS + 2 * TCLK + SAE_RISE, table[access.SAE], VDD)
    figures, missing = access.judge(table, VDD)
    assert figures["flip_margin"] is None
    assert figures["develop"] is None
    assert any("SAE never fell" in reason for reason in missing)


def test_sae_that_never_rises_counts_every_bit_wrong():
    # With SAE low the StrongARM outputs would never fall, so the bits do not latch either.
    table = bench_table()
    table[access.SAE] = np.zeros_like(table["_scale"])
    for bit in range(access.BITS):
        table[access.SET_N.format(bit=bit)] = np.full_like(table["_scale"], VDD)
        table[access.RESET_N.format(bit=bit)] = np.full_like(table["_scale"], VDD)
    figures, missing = access.judge(table, VDD)
    assert figures["wrong"] == 2 * access.BITS
    assert figures["flip_margin"] is None
    assert any("SAE never rose" in reason for reason in missing)


# Bitline development
def test_development_is_rwl_rise_to_sae_rise():
    develop = figures_of(bench_table())["develop"]
    assert develop == pytest.approx(TCLK + SAE_RISE - RWL_RISE, abs=5e-12)


def test_shorter_development_of_the_two_reads_in_both_orders():
    first = figures_of(bench_table(wordlines=(1.2e-9, 0.6e-9)))["develop"]
    second = figures_of(bench_table(wordlines=(0.6e-9, 1.2e-9)))["develop"]
    assert first == pytest.approx(TCLK + SAE_RISE - 1.2e-9, abs=5e-12)
    assert second == pytest.approx(TCLK + SAE_RISE - 1.2e-9, abs=5e-12)


def test_wordline_that_never_rises_leaves_development_out():
    table = bench_table()
    table[access.RWL] = np.zeros_like(table["_scale"])
    figures, missing = access.judge(table, VDD)
    assert figures["develop"] is None
    assert any("RWL15" in reason for reason in missing)


# VDDP low point
def test_lowest_vddp_after_the_first_edge():
    table = bench_table()
    time = table["_scale"]
    table[access.VDDP][time < FIRST] = 0.0
    table[access.VDDP][(time > FIRST + 3 * ACCESS) & (time < FIRST + 3 * ACCESS + 1e-10)] = 0.9 * VDD
    table[access.VDDP][(time > FIRST + ACCESS) & (time < FIRST + ACCESS + 1e-10)] = 0.95 * VDD
    assert figures_of(table)["vddp_min"] == pytest.approx(0.9, abs=1e-9)


def test_lowest_vddp_of_two_dips_in_both_orders():
    for early, late in ((0.8, 0.9), (0.9, 0.8)):
        table = bench_table()
        time = table["_scale"]
        table[access.VDDP][(time > FIRST + ACCESS) & (time < FIRST + ACCESS + 1e-10)] = early * VDD
        table[access.VDDP][(time > FIRST + 3 * ACCESS) & (time < FIRST + 3 * ACCESS + 1e-10)] = late * VDD
        assert figures_of(table)["vddp_min"] == pytest.approx(0.8, abs=1e-9)


# Alternating reads of rows 0 and 15
def test_alternating_reads_give_their_known_figures():
    # 140 uA in access 3 only and 40 uA elsewhere, at 1.2 V
    table = bench_table(alternate=True, delays=(4.2e-9, 4.6e-9, 4.3e-9, 4.4e-9),
                        wordlines=(0.6e-9, 0.9e-9, 0.6e-9, 0.6e-9))
    time = table["_scale"]
    energy_window = (time >= FIRST + 3 * ACCESS) & (time < FIRST + 4 * ACCESS)
    table["i(vdd)"] = np.where(energy_window, -140e-6, -40e-6)
    figures = figures_of(table)
    assert figures["wrong"] == 0
    assert figures["read"] == pytest.approx(4.6e-9, abs=5e-12)
    assert figures["develop"] == pytest.approx(TCLK + SAE_RISE - 0.9e-9, abs=5e-12)
    assert figures["energy"] == pytest.approx(140e-6 * ACCESS * VDD, rel=1e-3, abs=0)


def test_row_0_read_is_timed_from_rwl0():
    # RWL0 rises 1.2 ns after edge 1 and RWL15 0.4 ns after it, and RWL15 also rises 1.5 ns
    # after edge 1 in access 0, which a development taken from RWL15 would give as 0.8 ns.
    table = bench_table(alternate=True, wordlines=(1.2e-9, 0.4e-9, 1.2e-9, 0.4e-9))
    time = table["_scale"]
    edge1 = FIRST + TCLK
    table[access.RWL] = np.where((time >= edge1 + 1.5e-9) & (time < edge1 + TCLK + RWL_FALL), VDD,
                                 table[access.RWL])
    assert figures_of(table)["develop"] == pytest.approx(TCLK + SAE_RISE - 1.2e-9, abs=5e-12)


# Missing and garbled input
@pytest.mark.parametrize("column", [access.VDDP, access.SAE, access.RWL])
def test_missing_column_fails(column):
    table = bench_table()
    del table[column]
    with pytest.raises(KeyError):
        access.judge(table, VDD)


def test_missing_probe_fails():
    table = bench_table()
    del table["v(tclk_probe)"]
    with pytest.raises(TableError):
        access.judge(table, VDD)


def test_missing_alternate_probe_fails():
    table = bench_table()
    del table["v(alternate_probe)"]
    with pytest.raises(TableError, match="alternate_probe"):
        access.judge(table, VDD)


def test_alternate_probe_other_than_0_or_1_fails():
    table = bench_table()
    table["v(alternate_probe)"] = np.full_like(table["_scale"], 2.0)
    with pytest.raises(TableError, match="alternate=2"):
        access.judge(table, VDD)


def test_alternating_table_without_rwl0_fails():
    table = bench_table(alternate=True)
    del table["v(xmacro.rwl0)"]
    with pytest.raises(TableError, match="rwl0"):
        access.judge(table, VDD)


def test_missing_clock_edge_fails():
    table = bench_table()
    table["v(clk)"] = np.zeros_like(table["_scale"])
    with pytest.raises(TableError):
        access.judge(table, VDD)


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "access_garbled.txt", tmp_path / "access.txt")
    with pytest.raises(SystemExit) as exit_info:
        run_main(tmp_path, monkeypatch, capsys)
    assert exit_info.value.code == 1


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as exit_info:
        run_main(tmp_path, monkeypatch, capsys)
    assert exit_info.value.code == 1


# Printed figures
def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "access.txt", bench_table(points=20001))
    printed, _ = run_main(tmp_path, monkeypatch, capsys)
    assert set(printed) == {"bits_wrong", "read_ns", "energy_pj", "vddp_min", "flip_margin_ns", "develop_ns"}
    assert printed["bits_wrong"] == "0"
    assert float(printed["read_ns"]) == pytest.approx(4.5, abs=0.01)
    assert float(printed["develop_ns"]) == pytest.approx(1.7, abs=0.01)


def test_main_prints_bits_wrong_when_a_read_never_latches(tmp_path, monkeypatch, capsys):
    table = bench_table(points=20001)
    table["v(dout9)"] = np.full_like(table["_scale"], VDD)
    table[access.RESET_N.format(bit=9)] = np.full_like(table["_scale"], VDD)
    write_table(tmp_path / "access.txt", table)
    printed, errors = run_main(tmp_path, monkeypatch, capsys)
    assert printed["bits_wrong"] == "1"
    assert "read_ns" not in printed
    assert "read_ns not measured" in errors
