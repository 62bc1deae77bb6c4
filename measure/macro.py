"""Macro bench: checkerboard written to every row and read back."""

import sys

from measure.bits import Read, bit_errors
from measure.wrdata import TableError, judge_run

ROWS = 16
BITS = 16
CRITICAL_COLUMN = 15  # full in every row
CRITICAL_ROW = 15  # full in every column
TILE_ROWS = range(12, 16)  # the drawn tile holds columns 12 to 15 of these rows
TILE_COLUMNS = (12, 13, 14, 15)
ACCESS_CYCLES = 4
SAMPLE_AFTER_EDGE0 = 6e-9  # the read access limit


def checkerboard(row, pattern):
    """Word of a row: 0xAAAA on even rows and 0x5555 on odd rows, inverted for pattern 1."""
    word = 0xAAAA if row % 2 == 0 else 0x5555
    return word ^ 0xFFFF if pattern else word


def checked_bits(row):
    """Bits that have a full cell behind them in the slice."""
    if row == CRITICAL_ROW:
        return range(BITS)
    if row in TILE_ROWS:
        return TILE_COLUMNS
    return (CRITICAL_COLUMN,)


def parameters(table):
    """Bench parameters that the deck carries as constant probe columns."""
    values = {}
    for name in ("tclk", "first_edge", "pattern"):
        column = table.get(f"v({name}_probe)")
        if column is None:
            raise TableError(f"missing column v({name}_probe)")
        values[name] = float(column[0])
    values["pattern"] = int(round(values["pattern"]))
    if values["pattern"] not in (0, 1) or values["tclk"] <= 0:
        raise TableError(f"bad bench parameters {values}")
    return values


def reads(tclk, first_edge, pattern):
    """The 16 reads that follow the 16 writes, as edge-2 times and expected bits."""
    result = []
    for row in range(ROWS):
        access = ROWS + row
        edge2 = first_edge + (access * ACCESS_CYCLES + 2) * tclk
        word = checkerboard(row, pattern)
        result.append(Read(edge2, {bit: (word >> bit) & 1 for bit in checked_bits(row)}))
    return result


def judge(table, vdd):
    """Bits wrong or never latched, and bits checked."""
    values = parameters(table)
    schedule = reads(values["tclk"], values["first_edge"], values["pattern"])
    sample_delay = SAMPLE_AFTER_EDGE0 - 2 * values["tclk"]
    wrong, checked, details = bit_errors(table, schedule, vdd, sample_delay,
                                         set_n="v(xmacro.xsense{bit}.set_n)",
                                         reset_n="v(xmacro.xsense{bit}.reset_n)")
    for number, bit, value, level, fell in details:
        print(f"row {number} bit {bit}: expected {value}, DOUT {level:.3f} V, latched {fell}", file=sys.stderr)
    return wrong, checked


def main():
    wrong, checked = judge_run("macro.txt", judge)
    print(f"bits_checked = {checked}")
    print(f"bits_wrong = {wrong}")


if __name__ == "__main__":
    main()
