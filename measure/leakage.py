"""Hold bench: idle supply current per bit and the storage node check."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import TableError, fail, read_table

DATA = {"zero": 0, "one": 1}
NODE = re.compile(r"^v\(x(zero|one)\..*[._](q1|q2|qn1|qn2)\)$")
BAND = 0.1
DRIFT = 0.1


def node_columns(table):
    """Storage node columns of the table, grouped by the stored value of their column."""
    groups = {name: [] for name in DATA}
    for column in table:
        match = NODE.match(column)
        if match:
            groups[match.group(1)].append((column, match.group(2)))
    return groups


def check_nodes(table, groups, bits, vdd, band=BAND):
    """Messages for every storage node that ends away from the rail its data needs."""
    problems = []
    for name, value in DATA.items():
        nodes = groups[name]
        if len(nodes) != 4 * bits:
            problems.append(f"column {name} has {len(nodes)} storage nodes in the table, expected {4 * bits}")
        for column, node in nodes:
            final = float(table[column][-1])
            if abs(final) <= band * vdd:
                rail = 0
            elif abs(final - vdd) <= band * vdd:
                rail = 1
            else:
                problems.append(f"{column} ends at {final:.3f} V, within {band:.0%} of neither rail")
                continue
            expected = value if node in ("q1", "q2") else 1 - value
            if rail != expected:
                problems.append(f"{column} ends at {final:.3f} V, the wrong rail for a stored {value}")
    return problems


def window_mean(table, name, start_share=0.5):
    """Mean of a current over the later part of the run, with a check that it has settled."""
    time = table["_scale"]
    values = table[name]
    start = time[0] + start_share * (time[-1] - time[0])
    middle = (start + time[-1]) / 2
    first = (time >= start) & (time <= middle)
    second = time >= middle
    if first.sum() < 2 or second.sum() < 2:
        raise TableError(f"too few points in the averaging window of {name}")
    early = np.trapezoid(values[first], time[first]) / (time[first][-1] - time[first][0])
    late = np.trapezoid(values[second], time[second]) / (time[second][-1] - time[second][0])
    if abs(late - early) > DRIFT * max(abs(late), abs(early)):
        raise TableError(f"{name} has not settled: {early:.4g} A then {late:.4g} A")
    window = time >= start
    return float(np.trapezoid(values[window], time[window]) / (time[window][-1] - time[window][0]))


def leakage(table, bits):
    """Per-bit current of each stored value, split into array and drivers, in nA."""
    result = {}
    for name in DATA:
        array = window_mean(table, f"{name}_array")
        driver = window_mean(table, f"{name}_driver")
        if array <= 0 or driver <= 0:
            raise TableError(f"column {name} draws {array:.4g} A and its drivers {driver:.4g} A, not a supply current")
        result[name] = {"array": array / bits * 1e9, "driver": driver / bits * 1e9}
        result[name]["total"] = result[name]["array"] + result[name]["driver"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, required=True, help="bits in each column")
    parser.add_argument("table", nargs="?", help="wrdata table (default: hold.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if arguments.bits <= 0:
        fail(f"{arguments.bits} bits")
    if arguments.table:
        path = Path(arguments.table)
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "hold.txt"
    else:
        fail("no table given and SIGNOFF_DIR is not set")

    # Read the run
    print(f"reading {path}")
    required = [f"{name}_{part}" for name in DATA for part in ("array", "driver")]
    try:
        table = read_table(path, required=["vdd"] + required)
        vdd = float(np.median(table["vdd"]))
        if vdd <= 0:
            raise TableError(f"supply of {vdd:g} V")

        # Check every storage node
        problems = check_nodes(table, node_columns(table), arguments.bits, vdd)
        if problems:
            for problem in problems[:20]:
                print(problem, file=sys.stderr)
            raise TableError(f"{len(problems)} storage node problems, so the leakage is not that of held data")
        print(f"every storage node of {2 * arguments.bits} bits ends within {BAND:.0%} of its rail")

        # Average the currents
        result = leakage(table, arguments.bits)
    except TableError as error:
        fail(str(error))

    # Report the split, then the worse data
    for name, parts in result.items():
        print(f"stored {DATA[name]}: array {parts['array']:.4f} nA, drivers {parts['driver']:.4f} nA per bit")
    worst = max(result, key=lambda name: result[name]["total"])
    print(f"leak_zero_na = {result['zero']['total']:.4f}")
    print(f"leak_one_na = {result['one']['total']:.4f}")
    print(f"driver_na = {result[worst]['driver']:.4f}")
    print(f"leak_na = {result[worst]['total']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
