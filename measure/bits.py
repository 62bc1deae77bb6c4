"""Read bit check for benches that hold lk_sense latches."""

from dataclasses import dataclass

import numpy as np

from measure.wrdata import TableError, value_at


@dataclass(frozen=True)
class Read:
    """One read whose latches fire at edge 2 (sense_time) and whose bits are known."""

    sense_time: float
    expected: dict  # bit index -> 0 or 1


def fell_between(table, name, start, stop, threshold):
    """True when the column starts above threshold and goes below it in [start, stop]."""
    scale = table["_scale"]
    if start < scale[0] or stop > scale[-1]:
        raise TableError(f"window {start:g} to {stop:g} outside the table")
    if value_at(table, name, start) < threshold:
        return False
    inside = (scale >= start) & (scale <= stop)
    values = table[name.lower()][inside]
    return bool(min(np.min(values, initial=np.inf), value_at(table, name, stop)) < threshold)


def bit_errors(table, reads, vdd, sample_delay, dout="v(dout{bit})",
               set_n="v(set_n{bit})", reset_n="v(reset_n{bit})"):
    """Count expected bits that are wrong or never latched.

    DOUT is sampled sample_delay after each read's sense_time. A bit counts
    as latched only when the StrongARM output of its expected value fell
    (set_n for a 1, reset_n for a 0) between sense_time and the sample,
    having been precharged high at sense_time.
    Returns (wrong, checked, details).
    """
    if vdd <= 0 or sample_delay <= 0:
        raise ValueError("vdd and sample_delay must be positive")
    half = vdd / 2
    wrong = 0
    checked = 0
    details = []
    for number, read in enumerate(reads):
        sample = read.sense_time + sample_delay
        for bit, value in sorted(read.expected.items()):
            if value not in (0, 1):
                raise ValueError(f"read {number} bit {bit}: expected value {value!r}")
            level = value_at(table, dout.format(bit=bit), sample)
            latch = (set_n if value else reset_n).format(bit=bit)
            fell = fell_between(table, latch, read.sense_time, sample, half)
            right = fell and ((level > half) == bool(value))
            checked += 1
            if not right:
                wrong += 1
                details.append((number, bit, value, level, fell))
    return wrong, checked, details
