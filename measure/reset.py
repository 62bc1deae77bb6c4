"""Reset bench: resets and a SLEEP inside accesses, and the rows they must leave intact."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from measure.wrdata import TableError, judge_run, value_at

CYCLE = 2e-9
EDGE = 50e-12
SLOT_CYCLES = 12
FIRST_EDGE = 4  # the sequencer takes requests from the fourth rising edge after RST_N rises at one cycle
RESET_CYCLES = 3
COLUMNS = (12, 13, 14, 15)
ROWS = (0, 1, 14, 15)
NODES = ("q1", "qn1", "q2", "qn2")

# Words of the checked columns before the first case, bit k for column 12 + k
START = {0: 0b0101, 1: 0b1010, 14: 0b0011, 15: 0b1111}


@dataclass(frozen=True)
class Case:
    number: int
    write: bool
    row: int
    data: int
    phase: int
    offset: float  # from the start of the phase
    expect: str  # the accessed row ends "old", "new" or "either", bit by bit
    sleep: bool = False

    @property
    def edge0(self):
        """Time of edge 0 of the case's access."""
        return edge_time(FIRST_EDGE + self.number * SLOT_CYCLES)

    @property
    def cut(self):
        """Time at which RST_N falls, or SLEEP rises."""
        return self.edge0 + self.phase * CYCLE + self.offset

    @property
    def check_time(self):
        """Time at which the rows are judged, just before the next request."""
        return self.edge0 + (SLOT_CYCLES - 0.5) * CYCLE - 0.1e-9


def edge_time(index):
    """Rising clock edge number index."""
    return (index + 0.5) * CYCLE


CASES = (
    Case(0, True, 15, 0b1111, 1, 0.15e-9, "either"),
    Case(1, True, 15, 0b1111, 1, 1.0e-9, "either"),
    Case(2, True, 15, 0b0000, 1, 1.0e-9, "either"),
    Case(3, True, 15, 0b1010, 1, 1.9e-9, "either"),
    Case(4, True, 15, 0b0101, 0, 1.0e-9, "old"),
    Case(5, True, 15, 0b1100, 2, 1.0e-9, "new"),
    Case(6, True, 0, 0b1001, 1, 1.0e-9, "either"),
    Case(7, False, 15, 0, 1, 1.0e-9, "old"),
    Case(8, False, 14, 0, 2, 0.5e-9, "old"),
    Case(9, True, 15, 0b0110, 3, 1.0e-9, "new"),
    Case(10, True, 15, 0b1001, 1, 0.5e-9, "either", sleep=True),
)


def end_time():
    return CASES[-1].check_time + 0.2e-9


def pwl(points, vdd="{vdd}"):
    """A PWL source body that starts low and steps in 50 ps at each (time, high) change."""
    level = False
    body = ["0 0"]
    for time, high in sorted(points):
        if high != level:
            body += [f"{time:.5e} {vdd if level else 0}", f"{time + EDGE:.5e} {vdd if high else 0}"]
            level = high
    return body


def sources():
    """SPICE lines of the host inputs: CS, WE, A0-A3, D12-D15, RST_N and SLEEP, each through 500 Ohm."""
    # Inputs move on the falling edge before edge 0, CS for one cycle
    moves = {name: [] for name in ["cs", "we", "a0", "a1", "a2", "a3"] + [f"d{column}" for column in COLUMNS]}
    reset = [(0.0, False), (CYCLE, True)]
    sleep = []
    for case in CASES:
        start = case.edge0 - CYCLE / 2
        moves["cs"] += [(start, True), (start + CYCLE, False)]
        moves["we"] += [(start, case.write), (start + CYCLE, False)]
        for bit in range(4):
            moves[f"a{bit}"].append((start, bool((case.row >> bit) & 1)))
        for index, column in enumerate(COLUMNS):
            moves[f"d{column}"].append((start, case.write and bool((case.data >> index) & 1)))
        if case.sleep:
            sleep.append((case.cut, True))
        else:
            # Release on a falling edge, at least three rising edges later
            release = case.edge0 + (case.phase + RESET_CYCLES + 1.5) * CYCLE
            reset += [(case.cut, False), (release, True)]
    lines = ["* Host inputs of the reset bench, written by measure/reset.py", ""]
    for name, points in list(moves.items()) + [("rst_n", reset), ("sleep", sleep)]:
        body = pwl(points)
        lines.append(f"v{name} {name}_source 0 pwl(")
        for first in range(0, len(body), 6):
            lines.append("+ " + " ".join(body[first:first + 6]))
        lines.append("+ )")
        lines.append(f"r{name} {name}_source {name} 500")
    lines.append("")
    lines.append(f".param stop={end_time():.5e}")
    return "\n".join(lines) + "\n"


def cell_name(row, column):
    """Cell of the bench's tiles at a row and a column: rows 0 to 3 in xtile0, 12 to 15 in xtile3."""
    tile, first = ("xtile0", 0) if row < 4 else ("xtile3", 12)
    return f"{tile}.xr{row - first}c{column - COLUMNS[0]}"


def cell_value(table, row, column, time, vdd):
    """Stored bit of a cell, or None when its four nodes do not agree on one."""
    levels = [value_at(table, f"v({cell_name(row, column)}.{node})", time) > vdd / 2 for node in NODES]
    if levels == [True, False, True, False]:
        return 1
    if levels == [False, True, False, True]:
        return 0
    return None


def judge(table, vdd):
    """Bits wrong over all cases and bits checked.

    Each case is judged against the rows as the previous case left them: the accessed row
    must hold its old or its new bit as the case expects, and every other row is unchanged.
    """
    before = {row: {index: (word >> index) & 1 for index in range(4)} for row, word in START.items()}
    wrong = 0
    checked = 0
    for case in CASES:
        after = {}
        for row in ROWS:
            after[row] = {}
            for index, column in enumerate(COLUMNS):
                value = cell_value(table, row, column, case.check_time, vdd)
                old = before[row][index]
                if row == case.row and case.write:
                    new = (case.data >> index) & 1
                    allowed = {"old": {old}, "new": {new}, "either": {old, new}}[case.expect]
                else:
                    allowed = {old}
                checked += 1
                if value not in allowed:
                    wrong += 1
                    print(f"case {case.number}: row {row} column {column} holds {value}, "
                          f"expected {sorted(allowed)}", file=sys.stderr)
                after[row][index] = old if value is None else value
        before = after
    end = table["_scale"][-1]
    if end < end_time() - 1e-10:
        raise TableError("the run ended before the last case was judged")
    return wrong, checked


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("sources", help="write the host inputs include")
    write.add_argument("output", type=Path)
    commands.add_parser("judge", help="judge a run of benches/reset.sp in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    if arguments.command == "sources":
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(sources())
        print(f"wrote {len(CASES)} reset cases to {arguments.output}")
        return

    wrong, checked = judge_run("reset.txt", judge)
    print(f"bits_checked = {checked}")
    print(f"bits_wrong = {wrong}")


if __name__ == "__main__":
    main()
