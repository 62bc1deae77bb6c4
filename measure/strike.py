"""Single-node strike cases: read timing, sources, charge and upset judgement."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure import strike_timing
from measure.bits import Read, bit_errors
from measure.strike_timing import CYCLE, TimingError
from measure.wrdata import TableError, crossings, extracted_name, fail, read_table, value_at

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "strike.sp"
SCHEDULE = "schedule.inc"
TABLE = "strike.txt"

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
# A read slot is one access of four 2 ns cycles and starts at its edge 0. A hold slot needs
# only its strike and the 2 ns of run after it, so it is half as long.
START = 2e-9
SLOT = 4 * CYCLE
HOLD_SLOT = 2 * CYCLE
HOLD_STRIKE = 1.0e-9
SENSE_LEAD = 0.1e-9
SAMPLE_DELAY = 1.5e-9
CELLS = (("xtile.xr1c1", 1, 0), ("xtile.xr1c2", 2, 1))  # instance, column, stored value
NODES = ("q1", "qn1", "q2", "qn2")
DIRECTIONS = ("up", "down")
ROWS = COLUMNS = range(4)
MODES = ("hold", "retain", "read")
# Strikes in a read: as RWL rises, halfway from RWL to SAE, and SENSE_LEAD before SAE
MOMENTS = ("wordline", "develop", "sense")

HOLD_SLOTS = len(CELLS) * len(NODES) * len(DIRECTIONS) * 2  # idle, then in retention
RETAIN_FIRST = HOLD_SLOTS // 2
READ_SLOTS = len(MOMENTS) * len(NODES) * len(DIRECTIONS)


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


def slot_start(slot):
    """Start of a slot: the hold slots, then the read slots, then the final reads."""
    if slot <= HOLD_SLOTS:
        return START + slot * HOLD_SLOT
    return START + HOLD_SLOTS * HOLD_SLOT + (slot - HOLD_SLOTS) * SLOT


def edge(slot, number):
    """Time of a read slot's clock edge 0 to 4."""
    return slot_start(slot) + number * CYCLE


@dataclass(frozen=True)
class Case:
    number: int
    slot: int
    cell: str
    column: int
    stored: int
    node: str
    direction: str
    mode: str
    moment: str
    strike_time: float

    @property
    def slot_start(self):
        return slot_start(self.slot)

    @property
    def check_time(self):
        return self.slot_start + (SLOT if self.mode == "read" else HOLD_SLOT) - 10e-12

    @property
    def meter(self):
        return f"vstrike_{self.cell.split('.')[-1]}_{self.node}_{self.direction}"


def strike_delay(moment, timing):
    """Start of a read strike after edge 1 of its slot."""
    wordline = timing.at("rwl_rise")
    sense = CYCLE + timing.at("sae_rise")
    delays = {"wordline": wordline, "develop": (wordline + sense) / 2, "sense": sense - SENSE_LEAD}
    return delays[moment]


def cases(timing):
    """The 80 cases: idle hold slots, hold slots in retention, then read slots.

    In retention VDDP is collapsed, so the precharge is off and RBL floats. Each read slot
    reads row 1 and strikes both of its cells at once, the same node in the same direction,
    so each column's read also carries the other column's disturbance. Four more slots
    follow the cases, which read tile rows 0 to 3 to show every stored bit.
    """
    result = []
    for mode in MODES[:2]:
        for cell, column, stored in CELLS:
            for node in NODES:
                for direction in DIRECTIONS:
                    slot = len(result)
                    result.append(Case(len(result), slot, cell, column, stored, node, direction, mode, "",
                                       slot_start(slot) + HOLD_STRIKE))
    slot = HOLD_SLOTS
    for moment in MOMENTS:
        for node in NODES:
            for direction in DIRECTIONS:
                time = edge(slot, 1) + strike_delay(moment, timing)
                for cell, column, stored in CELLS:
                    result.append(Case(len(result), slot, cell, column, stored, node, direction, "read", moment,
                                       time))
                slot += 1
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


def final_reads():
    """(row, edge 2 time) of the reads of every tile row after the last case."""
    return [(row, edge(HOLD_SLOTS + READ_SLOTS + row, 2)) for row in ROWS]


def end_time():
    """Time at which the run must end."""
    return slot_start(HOLD_SLOTS + READ_SLOTS + len(ROWS))


def read_slots(row):
    """Slot numbers in which a tile row's read wordline is raised."""
    slots = list(range(HOLD_SLOTS, HOLD_SLOTS + READ_SLOTS)) if row == 1 else []
    return slots + [HOLD_SLOTS + READ_SLOTS + row]


def transition(start, times, rising):
    """PWL vertices as (time, share of VDD) through the 10, 50 and 90% crossings after start.

    The ramp is carried on from the outer crossings to both rails at the slope of the
    half nearest to each.
    """
    early, middle, late = (start + time for time in times)
    if rising:
        return [(early - 0.25 * (middle - early), 0.0), (early, 0.1), (middle, 0.5), (late, 0.9),
                (late + 0.25 * (late - middle), 1.0)]
    return [(late - 0.25 * (middle - late), 1.0), (late, 0.9), (middle, 0.5), (early, 0.1),
            (early + 0.25 * (early - middle), 0.0)]


def pwl_source(name, node, points):
    """A PWL voltage source from (time, share of VDD) vertices, which must rise in time."""
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TimingError(f"{name}: transitions overlap, so its waveform cannot be drawn")
    pairs = [f"{time:.7e} {{{share:g}*vdd}}" for time, share in points]
    lines = [f"{name} {node} 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    return lines + ["+ )"]


def control_sources(timing):
    """SPICE lines: precharge, read wordlines and sense enable as the macro times them, VDDP and ISO."""
    every_read = range(HOLD_SLOTS, HOLD_SLOTS + READ_SLOTS + len(ROWS))
    lines = ["* Precharge, sense enable and read wordlines, from the timing run, through 500 Ohm in the deck"]
    points = [(0.0, 0.0)]
    for slot in every_read:
        points += transition(edge(slot, 0), timing.crossings["pre_rise"], True)
        points += transition(edge(slot, 3), timing.crossings["pre_fall"], False)
    lines += pwl_source("vpre", "pre_source", points)
    points = [(0.0, 0.0)]
    for slot in every_read:
        points += transition(edge(slot, 2), timing.crossings["sae_rise"], True)
        points += transition(edge(slot, 3), timing.crossings["sae_fall"], False)
    lines += pwl_source("vsae", "sae_source", points)
    for row in ROWS:
        points = [(0.0, 0.0)]
        for slot in read_slots(row):
            points += transition(edge(slot, 1), timing.crossings["rwl_rise"], True)
            points += transition(edge(slot, 2), timing.crossings["rwl_fall"], False)
        lines += pwl_source(f"vrwl{row}", f"rwl{row}_source", points)

    # VDDP falls and rises in the last 1.5 ns of the slot before, after that slot's strike
    # has ended. The isolation closes just ahead of the fall and opens once VDDP is back.
    retain_start, retain_stop = slot_start(RETAIN_FIRST), slot_start(HOLD_SLOTS)
    lines.append("")
    lines.append("* Switched precharge rail, collapsed through the hold slots in retention, and the isolation")
    lines += pwl_source("vvddp", "vddp", [(0.0, 1.0), (retain_start - 1.5e-9, 1.0), (retain_start - 0.5e-9, 0.0),
                                          (retain_stop - 1.5e-9, 0.0), (retain_stop - 0.5e-9, 1.0)])
    lines += pwl_source("viso", "iso_source", [(0.0, 0.0), (retain_start - 1.7e-9, 0.0),
                                                (retain_start - 1.65e-9, 1.0), (retain_stop - 0.2e-9, 1.0),
                                                (retain_stop - 0.15e-9, 0.0)])
    return lines


def sources(timing, peak_factor=PEAK_FACTOR):
    """The run's schedule: its stop time, one metered PWL current source per struck node and
    direction, and the control sources."""
    grouped = {}
    for case in cases(timing):
        grouped.setdefault((case.cell, case.node, case.direction, case.meter), []).append(case.strike_time)
    lines = ["* Strike bench schedule, written by measure/strike.py from the timing run", "",
             f".param t_stop = {end_time():.7e}", ""]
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
    return "\n".join(lines + control_sources(timing)) + "\n"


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


def row_pattern(row):
    """Stored value of each column in one tile row."""
    return {column: stored for (tile_row, column), stored in tile_pattern().items() if tile_row == row}


def read_bits(table, read, vdd):
    return bit_errors(table, [read], vdd, SAMPLE_DELAY, dout="v(dout{bit})", set_n="v(xsense{bit}.set_n)",
                      reset_n="v(xsense{bit}.reset_n)")


def judge(table, vdd, timing):
    """Return upsets, least delivered charge and read errors over the cases."""
    all_cases = cases(timing)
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
        label = f"{case.mode} {case.moment}".strip()
        print(f"case {case.number:2d} {label} {case.cell} {case.node} {case.direction}: "
              f"{charges[-1] * 1e15:.2f} fC, {'kept' if right else 'UPSET'}", file=sys.stderr)
        upsets += 0 if right else 1

    # Check every column of row 1 in each read slot
    # A wrong bit here counts as a read error whether or not the cell kept its data.
    for slot in range(HOLD_SLOTS, HOLD_SLOTS + READ_SLOTS):
        struck = next(case for case in all_cases if case.slot == slot)
        try:
            wrong, _, details = read_bits(table, Read(edge(slot, 2), row_pattern(1)), vdd)
        except TableError as error:
            print(f"slot {slot}: read not run ({error})", file=sys.stderr)
            read_errors += len(COLUMNS)
            continue
        for _, column, value, level, fell in details:
            print(f"slot {slot} read {struck.moment} {struck.node} {struck.direction}: column {column} stored "
                  f"{value}, read {level:.2f} V, latched {fell}", file=sys.stderr)
        read_errors += wrong

    # Read back every row of the tile after the last case
    for row, edge2 in final_reads():
        wrong, _, details = read_bits(table, Read(edge2, row_pattern(row)), vdd)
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


def bench_times(table, vdd):
    """RWL1 at half swing after edge 1 and SAE after edge 2, in the first read slot of the run."""
    slot = HOLD_SLOTS
    times = {}
    for name, column, number in (("rwl", "v(rwl1)", 1), ("sae", "v(sae)", 2)):
        if column not in table:
            raise TableError(f"missing column {column}")
        window = (table["_scale"] >= edge(slot, number)) & (table["_scale"] <= edge(slot, number + 1) + CYCLE)
        rising, _ = crossings(table["_scale"][window], table[column][window], vdd / 2)
        if not rising:
            raise TableError(f"{column} never rises in the first read")
        times[name] = rising[0] - edge(slot, number)
    return times["rwl"], times["sae"]


# Runs
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text):
    """Run one deck with ngspice -b in the run folder and return its output; fail on any error."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    start = children_cpu()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = children_cpu() - start
    if result.returncode != 0:
        fail(f"ngspice failed on {path.name} (exit {result.returncode}), see {name}.log")
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if errors:
        fail(f"{path.name}: {errors[0]}, see {name}.log")
    print(f"strike: {name} run took {cpu:.1f} CPU-s", file=sys.stderr)
    return result.stdout, cpu


def deck(header, netlist):
    """The strike deck with the kit's header and the cells' netlist."""
    lines = DECK.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])


def run_bench():
    """Time a read on the macro's own read path, then run and judge the strike cases."""
    environment = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if any(name not in os.environ for name in environment):
        fail(f"run under signoff: {', '.join(environment)} must be set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # Time the read at this corner
    try:
        timing_deck = strike_timing.deck(header, netlist, strike_timing.MACRO.read_text())
    except (OSError, TimingError) as error:
        fail(f"timing deck: {error}")
    output, timing_cpu = simulate(folder, "timing", timing_deck)
    try:
        timing = strike_timing.parse(output)
        schedule = sources(timing)
    except TimingError as error:
        fail(f"timing run: {error}, see timing.log")
    print(f"strike: RWL at {timing.at('rwl_rise') * 1e9:.3f} ns after edge 1, SAE at "
          f"{timing.at('sae_rise') * 1e9:.3f} ns after edge 2", file=sys.stderr)

    # Strike the cells
    # Reach the struck cells' nodes by the names that the extraction gives them, in the
    # schedule's strike sources as in the deck.
    text = deck(header, netlist)
    if re.search(r"\bxr\d+c\d+_q1\b", Path(netlist).read_text().lower()):
        text = extracted_name(text)
        schedule = extracted_name(schedule)
    (folder / SCHEDULE).write_text(schedule)
    _, strike_cpu = simulate(folder, "strike", text)
    try:
        table = read_table(folder / TABLE)
        upsets, charge, read_errors = judge(table, vdd, timing)
        bench_rwl, bench_sae = bench_times(table, vdd)
    except (TableError, KeyError) as error:
        fail(str(error))

    print(f"cases = {len(cases(timing))}")
    print(f"upsets = {upsets}")
    print(f"charge_fc = {charge * 1e15:.3f}")
    print(f"read_errors = {read_errors}")
    print(f"rwl_ns = {timing.at('rwl_rise') * 1e9:.4f}")
    print(f"sae_ns = {timing.at('sae_rise') * 1e9:.4f}")
    print(f"develop_ns = {timing.development * 1e9:.4f}")
    print(f"bench_rwl_ns = {bench_rwl * 1e9:.4f}")
    print(f"bench_sae_ns = {bench_sae * 1e9:.4f}")
    print(f"timing_cpu_s = {timing_cpu:.1f}")
    print(f"strike_cpu_s = {strike_cpu:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="time the read and run the strike cases in $SIGNOFF_DIR")
    parser.parse_args(argv)
    run_bench()


if __name__ == "__main__":
    main()
