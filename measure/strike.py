"""Single-node strike cases: sources, charge and upset judgement."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.bits import Read, bit_errors
from measure.wrdata import TableError, judge_run, value_at

# Strike current I0 (exp(-t/TAU_FALL) - exp(-t/TAU_RISE))
TAU_RISE = 50e-12
TAU_FALL = 164e-12
PEAK_FACTOR = 0.27e-3
# A PWL vertex every STEP over the rise, the peak and the first fall (FINE) caps the time
# step where the struck node moves. The tail then decays with TAU_FALL alone, and its
# vertices spread by GROWTH each, since the solver takes about four time points a vertex.
STEP = 10e-12
FINE = 0.3e-9
GROWTH = 1.2
SPAN = 1.2e-9

# Schedule of the single-node bench
# A read slot is one access of four 2 ns cycles. A hold slot needs only its strike and the
# 2 ns of run after it, so it is half as long.
START = 2e-9
CYCLE = 2e-9
SLOT = 4 * CYCLE
HOLD_SLOT = 2 * CYCLE
HOLD_STRIKE = 1.0e-9
READ_STRIKE = 3.5e-9
RWL_DELAY = 0.3e-9
SAMPLE_DELAY = 1.5e-9
CELLS = (("xtile.xr1c1", 1, 0), ("xtile.xr1c2", 2, 1))  # instance, column, stored value
NODES = ("q1", "qn1", "q2", "qn2")
DIRECTIONS = ("up", "down")
ROWS = COLUMNS = range(4)


def strike_current(time, peak_factor=PEAK_FACTOR):
    """Double-exponential strike current at times after its start (zero before)."""
    time = np.asarray(time, dtype=float)
    after = np.maximum(time, 0.0)
    current = peak_factor * (np.exp(-after / TAU_FALL) - np.exp(-after / TAU_RISE))
    return np.where(time >= 0, current, 0.0)


def strike_charge(peak_factor=PEAK_FACTOR, span=math.inf):
    """Charge of one strike integrated from 0 to span."""
    tail = 0.0 if math.isinf(span) else 1.0
    return peak_factor * (TAU_FALL * (1 - tail * math.exp(-span / TAU_FALL))
                          - TAU_RISE * (1 - tail * math.exp(-span / TAU_RISE)))


@dataclass(frozen=True)
class Case:
    number: int
    cell: str
    column: int
    stored: int
    node: str
    direction: str
    mode: str

    @property
    def slot_start(self):
        return slot_start(self.number)

    @property
    def strike_time(self):
        return self.slot_start + (READ_STRIKE if self.mode == "read" else HOLD_STRIKE)

    @property
    def check_time(self):
        return self.slot_start + (SLOT if self.mode == "read" else HOLD_SLOT) - 10e-12

    @property
    def meter(self):
        return f"vstrike_{self.cell.split('.')[-1]}_{self.node}_{self.direction}"


MODES = ("hold", "retain", "read")
HOLD_SLOTS = 32  # the idle and retention hold cases come first


def slot_start(number):
    """Start of a slot: the hold slots, then the read slots, then the final reads."""
    if number <= HOLD_SLOTS:
        return START + number * HOLD_SLOT
    return START + HOLD_SLOTS * HOLD_SLOT + (number - HOLD_SLOTS) * SLOT


def cases():
    """The 48 cases: idle hold slots, then hold slots in retention, then read slots.

    In retention VDDP is collapsed, so the precharge is off and RBL floats. Reads run
    back to back, and four more slots follow, which read tile rows 0 to 3 to show every
    stored bit.
    """
    result = []
    for mode in MODES:
        for cell, column, stored in CELLS:
            for node in NODES:
                for direction in DIRECTIONS:
                    result.append(Case(len(result), cell, column, stored, node, direction, mode))
    return result


def node_value(stored, node):
    """Logic value of a storage node for a stored bit."""
    return stored if node in ("q1", "q2") else 1 - stored


def pwl_offsets():
    """Vertex times after a strike's start: every STEP to FINE, then growing by GROWTH to SPAN."""
    offsets = list(np.arange(0, FINE + STEP / 2, STEP))
    step = STEP
    while offsets[-1] < SPAN - STEP / 2:
        step *= GROWTH
        offsets.append(min(offsets[-1] + step, SPAN))
    return np.array(offsets)


def pwl_points(starts, peak_factor=PEAK_FACTOR):
    """PWL vertices for strikes starting at the given times."""
    offsets = pwl_offsets()
    points = [(0.0, 0.0)]
    for start in sorted(starts):
        points.append((start - STEP, 0.0))
        for offset in offsets:
            points.append((start + offset, float(strike_current(offset, peak_factor))))
        points.append((start + SPAN + STEP, 0.0))
    return points


def sources(peak_factor=PEAK_FACTOR):
    """SPICE lines: one metered PWL current source per struck node and direction."""
    grouped = {}
    for case in cases():
        grouped.setdefault((case.cell, case.node, case.direction, case.meter), []).append(case.strike_time)
    lines = ["* Strike sources and read wordlines of the single-node bench, written by measure/strike.py", ""]
    for (cell, node, direction, meter), starts in grouped.items():
        meter_node = meter.replace("vstrike_", "m_")
        target = f"{cell}.{node}"
        # Current flows into the node for "up" and out of it for "down"
        plus, minus = (meter_node, target) if direction == "up" else (target, meter_node)
        pairs = [f"{time:.7e} {current:.6e}" for time, current in pwl_points(starts, peak_factor)]
        lines.append(f"{meter} 0 {meter_node} 0" if direction == "up" else f"{meter} {meter_node} 0 0")
        lines.append(f"i{meter[1:]} {plus} {minus} pwl(")
        for first in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[first:first + 6]))
        lines.append("+ )")
        lines.append("")
    return "\n".join(lines) + wordline_sources()


def final_reads():
    """(row, edge 2 time) of the reads of every tile row after the last case."""
    first = len(cases())
    return [(row, slot_start(first + row) + 2 * CYCLE) for row in ROWS]


def end_time():
    """Time at which the run must end."""
    return slot_start(len(cases()) + len(ROWS))


def read_slots(row):
    """Slot numbers in which a tile row's read wordline is raised."""
    first = len(cases())
    slots = [case.number for case in cases() if case.mode == "read" and row == 1]
    return slots + [first + row]


def wordline_sources(vdd="{vdd}"):
    """SPICE lines: a PWL source for each read wordline, raised for one cycle of each read slot."""
    lines = ["* Read wordlines, through 500 Ohm in the deck"]
    edge = 50e-12
    for row in ROWS:
        points = ["0 0"]
        for slot in read_slots(row):
            rise = slot_start(slot) + CYCLE + RWL_DELAY
            fall = rise + CYCLE
            points += [f"{rise:.7e} 0", f"{rise + edge:.7e} {vdd}", f"{fall:.7e} {vdd}", f"{fall + edge:.7e} 0"]
        lines.append(f"vrwl{row} rwl{row}_source 0 pwl(")
        for first in range(0, len(points), 8):
            lines.append("+ " + " ".join(points[first:first + 8]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def delivered_charge(table, case):
    """Charge through a case's meter over its strike window, by the trapezoid rule."""
    name = f"i({case.meter})"
    if name not in table:
        raise TableError(f"missing column {name}")
    scale = table["_scale"]
    start, stop = case.strike_time - STEP, case.strike_time + SPAN + 2 * STEP
    if start < scale[0] or stop > scale[-1]:
        raise TableError(f"strike window of case {case.number} outside the table")
    inside = (scale >= start) & (scale <= stop)
    time = np.concatenate([[start], scale[inside], [stop]])
    current = np.concatenate([[value_at(table, name, start)], table[name][inside],
                              [value_at(table, name, stop)]])
    # Meters are placed so that the struck current is positive in both directions
    return float(np.trapezoid(current, time))


def cell_right(table, cell, stored, time, vdd):
    """True when all four storage nodes lie on the stored value's side of VDD/2."""
    for node in NODES:
        level = value_at(table, f"v({cell}.{node})", time)
        if (level > vdd / 2) != bool(node_value(stored, node)):
            return False
    return True


def tile_pattern():
    """Stored value of each tile cell: (row + column) odd stores 1."""
    return {(row, column): (row + column) % 2 for row in ROWS for column in COLUMNS}


def judge(table, vdd):
    """Return upsets, least delivered charge and read errors over the 32 cases."""
    all_cases = cases()
    upsets = 0
    charges = []
    read_errors = 0
    for case in all_cases:
        try:
            charges.append(delivered_charge(table, case))
            right = cell_right(table, case.cell, case.stored, case.check_time, vdd)
        except TableError as error:
            print(f"case {case.number}: not run ({error})", file=sys.stderr)
            upsets += 1
            continue
        print(f"case {case.number:2d} {case.mode} {case.cell} {case.node} {case.direction}: "
              f"{charges[-1] * 1e15:.2f} fC, {'kept' if right else 'UPSET'}", file=sys.stderr)
        upsets += 0 if right else 1
        if case.mode == "read":
            edge2 = case.slot_start + 2 * CYCLE
            wrong, _, _ = bit_errors(table, [Read(edge2, {case.column: case.stored})], vdd, SAMPLE_DELAY,
                                     dout="v(dout{bit})", set_n="v(xsense{bit}.set_n)",
                                     reset_n="v(xsense{bit}.reset_n)")
            read_errors += wrong

    # Read back every row of the tile after the last case
    for row, edge2 in final_reads():
        expected = {column: stored for (tile_row, column), stored in tile_pattern().items() if tile_row == row}
        wrong, _, details = bit_errors(table, [Read(edge2, expected)], vdd, SAMPLE_DELAY,
                                       dout="v(dout{bit})", set_n="v(xsense{bit}.set_n)",
                                       reset_n="v(xsense{bit}.reset_n)")
        for _, column, value, level, fell in details:
            print(f"row {row} column {column}: stored {value}, read {level:.2f} V, latched {fell}", file=sys.stderr)
        upsets += wrong

    # The struck cells must still hold all four nodes
    end = table["_scale"][-1]
    if end < end_time() - 20e-12:
        raise TableError("the run ended before the last read")
    for cell, _, stored in CELLS:
        if not cell_right(table, cell, stored, end, vdd):
            print(f"{cell} wrong at the end", file=sys.stderr)
            upsets += 1
    charge = min(charges) if len(charges) == len(all_cases) else 0.0
    return upsets, charge, read_errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("sources", help="write the strike sources include")
    write.add_argument("output", type=Path)
    commands.add_parser("judge", help="judge a run of benches/strike.sp in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    if arguments.command == "sources":
        arguments.output.parent.mkdir(parents=True, exist_ok=True)
        arguments.output.write_text(sources() + "\n")
        print(f"wrote {len(cases())} strike cases to {arguments.output}")
        return

    upsets, charge, read_errors = judge_run("strike.txt", judge)
    print(f"cases = {len(cases())}")
    print(f"upsets = {upsets}")
    print(f"charge_fc = {charge * 1e15:.3f}")
    print(f"read_errors = {read_errors}")


if __name__ == "__main__":
    main()
