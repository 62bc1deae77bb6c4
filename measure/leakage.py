"""Hold bench: supply current of the whole macro per bit and the storage node check."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import TableError, fail, read_table

# Blocks of the bench and the value that each stores
BLOCKS = {0: 0, 1: 0, 2: 1, 3: 1}
NODE = re.compile(r"^v\(xcolumn(\d)\..*[._](q1|q2|qn1|qn2)\)$")
BAND = 0.1
DRIFT = 0.1


def node_columns(table):
    """Storage node columns of the table, grouped by block."""
    groups = {block: [] for block in BLOCKS}
    for column in table:
        match = NODE.match(column)
        if match and int(match.group(1)) in groups:
            groups[int(match.group(1))].append((column, match.group(2)))
    return groups


def check_nodes(table, groups, bits, vdd, band=BAND):
    """Messages for every storage node that ends away from the rail its data needs."""
    problems = []
    for block, value in BLOCKS.items():
        nodes = groups[block]
        if len(nodes) != 4 * bits:
            problems.append(f"block {block} has {len(nodes)} storage nodes in the table, expected {4 * bits}")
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
    """Currents of the bench in nA: the shared periphery, each stored value per bit, and the macro per bit.

    The macro figure holds every bit at the worse stored value: the shared periphery plus
    the worse pair of blocks counted twice, over the bits of all four blocks.
    """
    currents = {}
    for name in ["shared"] + [f"column{block}" for block in BLOCKS]:
        currents[name] = window_mean(table, name)
        if currents[name] <= 0:
            raise TableError(f"{name} draws {currents[name]:.4g} A, not a supply current")
    stored = {value: sum(currents[f"column{block}"] for block, held in BLOCKS.items() if held == value)
              for value in (0, 1)}
    pair_bits = 2 * bits
    total_bits = len(BLOCKS) * bits
    return {
        "shared_na": currents["shared"] * 1e9,
        "zero_na": stored[0] / pair_bits * 1e9,
        "one_na": stored[1] / pair_bits * 1e9,
        "mixed_na": (currents["shared"] + stored[0] + stored[1]) / total_bits * 1e9,
        "leak_na": (currents["shared"] + 2 * max(stored.values())) / total_bits * 1e9,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", type=int, required=True, help="bits in each of the four blocks")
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
    required = ["vdd", "v(vddp)", "shared"] + [f"column{block}" for block in BLOCKS]
    try:
        table = read_table(path, required=required)
        vdd = float(np.median(table["vdd"]))
        if vdd <= 0:
            raise TableError(f"supply of {vdd:g} V")

        # Check every storage node
        problems = check_nodes(table, node_columns(table), arguments.bits, vdd)
        if problems:
            for problem in problems[:20]:
                print(problem, file=sys.stderr)
            raise TableError(f"{len(problems)} storage node problems, so the leakage is not that of held data")
        print(f"every storage node of {len(BLOCKS) * arguments.bits} bits ends within {BAND:.0%} of its rail")

        # Average the currents
        result = leakage(table, arguments.bits)
    except TableError as error:
        fail(str(error))

    # Report the split, then the macro
    print(f"VDDP ends at {table['v(vddp)'][-1]:.4f} V")
    print(f"shared_na = {result['shared_na']:.3f}")
    print(f"zero_na = {result['zero_na']:.4f}")
    print(f"one_na = {result['one_na']:.4f}")
    print(f"mixed_na = {result['mixed_na']:.4f}")
    print(f"leak_na = {result['leak_na']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
