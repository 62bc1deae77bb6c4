"""Retention bench: wake time from a collapsed VDDP and the bits of the held word."""

import sys

from measure.bits import Read, bit_errors
from measure.wrdata import TableError, crossings, judge_run, value_at

BITS = 16
COLLAPSED = 0.1  # VDDP at the start of the wake, as a share of VDD
SAMPLE_AFTER_EDGE0 = 6e-9  # the read access limit
COLUMNS = ["v(tclk_probe)", "v(word_probe)", "v(clk)", "v(sleep)", "v(busy)", "v(xmacro.vddp)"]


def parameters(table):
    """Clock period and held word that the deck carries as probe columns."""
    tclk = float(table["v(tclk_probe)"][0])
    word = float(table["v(word_probe)"][0])
    if tclk <= 0 or word != round(word) or not 0 <= word < 1 << BITS:
        raise TableError(f"bad bench parameters tclk {tclk:g}, word {word:g}")
    return tclk, int(word)


def wake(table, vdd):
    """Times of SLEEP falling and of BUSY falling after it.

    The wake must start from a collapsed VDDP with BUSY high, and BUSY must fall once.
    """
    time = table["_scale"]
    _, sleep_falls = crossings(time, table["v(sleep)"], vdd / 2)
    if len(sleep_falls) != 1:
        raise TableError(f"SLEEP fell {len(sleep_falls)} times, expected once")
    start = sleep_falls[0]
    vddp = value_at(table, "v(xmacro.vddp)", start)
    if vddp >= COLLAPSED * vdd:
        raise TableError(f"VDDP is {vddp:.3f} V when the wake starts, not under {COLLAPSED:.0%} of VDD")
    if value_at(table, "v(busy)", start) < vdd / 2:
        raise TableError("BUSY is low when the wake starts")
    _, busy_falls = crossings(time, table["v(busy)"], vdd / 2)
    after = [moment for moment in busy_falls if moment > start]
    if not after:
        raise TableError("BUSY never fell after SLEEP")
    return start, after[0]


def read_edges(table, busy_fall, tclk, vdd):
    """Edge 0 (the first rising CLK after BUSY falls) and edge 2 of the read."""
    rising, _ = crossings(table["_scale"], table["v(clk)"], vdd / 2)
    later = [moment for moment in rising if moment > busy_fall]
    if len(later) < 3:
        raise TableError("the run ends before edge 2 of the read")
    edge0, edge2 = later[0], later[2]
    if abs(edge2 - edge0 - 2 * tclk) > tclk / 4:
        raise TableError(f"edges 0 and 2 are {edge2 - edge0:g} s apart with a period of {tclk:g} s")
    return edge0, edge2


def judge(table, vdd):
    """Wake time in seconds, bits of the held word wrong or never latched, and VDDP at the start."""
    tclk, word = parameters(table)
    start, busy_fall = wake(table, vdd)
    edge0, edge2 = read_edges(table, busy_fall, tclk, vdd)
    expected = {bit: (word >> bit) & 1 for bit in range(BITS)}
    wrong, _, details = bit_errors(table, [Read(edge2, expected)], vdd, edge0 + SAMPLE_AFTER_EDGE0 - edge2,
                                   set_n="v(xmacro.xsense{bit}.set_n)",
                                   reset_n="v(xmacro.xsense{bit}.reset_n)")
    for _, bit, value, level, fell in details:
        print(f"bit {bit}: held {value}, DOUT {level:.3f} V, latched {fell}", file=sys.stderr)
    return busy_fall - start, wrong, value_at(table, "v(xmacro.vddp)", start)


def main():
    wake_time, wrong, vddp = judge_run("retention.txt", judge, COLUMNS)
    print(f"VDDP at the start of the wake: {vddp:.4f} V")
    print(f"wake_ns = {wake_time * 1e9:.4f}")
    print(f"bits_wrong = {wrong}")


if __name__ == "__main__":
    main()
