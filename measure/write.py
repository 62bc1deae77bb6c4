"""Write bench: storage nodes set by each write wordline pulse."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.wrdata import TableError, crossings, fail, read_table, value_at

NODES = ("q1", "q2", "qn1", "qn2")
BAND = 0.1
CHECK_DELAY = 4e-9


def wordline_pulses(table, vdd):
    """Pairs of (rise, fall) times of the write wordline at VDD/2."""
    rising, falling = crossings(table["_scale"], table["wwl"], vdd / 2)
    if table["wwl"][0] > vdd / 2:
        raise TableError("the write wordline starts high")
    if not rising:
        raise TableError("the write wordline never rises")
    if len(falling) != len(rising):
        raise TableError("the write wordline ends high")
    return list(zip(rising, falling))


def node_targets(bit, vdd):
    """Rail each storage node must reach when bit is written."""
    high = vdd if bit else 0.0
    low = 0.0 if bit else vdd
    return {"q1": high, "q2": high, "qn1": low, "qn2": low}


def settle_time(time, values, target, band, start, stop):
    """Time after start at which a node enters the band around target for good.

    Returns None when the node is outside the band at stop.
    """
    inside = np.abs(values - target) <= band
    window = (time >= start) & (time <= stop)
    indices = np.flatnonzero(window)
    if indices.size < 2:
        raise TableError(f"fewer than two samples between {start:g} s and {stop:g} s")
    if not inside[indices[-1]]:
        return None
    outside = indices[~inside[indices]]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    edge = target + band if v0 > target else target - band
    entry = t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return float(entry - start)


def measure_writes(table, check_delay=CHECK_DELAY, band=BAND):
    """One record for each write pulse: bit written, nodes set, settling times."""
    vdd = float(np.median(table["vdd"]))
    if vdd <= 0:
        raise TableError(f"supply of {vdd:g} V")
    time = table["_scale"]
    records = []
    for rise, fall in wordline_pulses(table, vdd):
        data = value_at(table, "d", fall)
        if abs(data - vdd / 2) < (0.5 - band) * vdd:
            raise TableError(f"data input at {data:.3f} V when the wordline falls at {fall:g} s")
        bit = int(data > vdd / 2)
        check = fall + check_delay
        if check > time[-1]:
            raise TableError(f"table ends before the check at {check:g} s")
        set_count = 0
        settle = {}
        for node, target in node_targets(bit, vdd).items():
            if abs(value_at(table, node, check) - target) <= band * vdd:
                set_count += 1
            settle[node] = settle_time(time, table[node], target, band * vdd, rise, check)
        records.append({"bit": bit, "rise": rise, "fall": fall, "nodes_set": set_count, "settle": settle})
    return records


def summarise(records):
    """Worst nodes set over the writes, and the slowest settling when every node settled."""
    bits = {record["bit"] for record in records}
    if bits != {0, 1}:
        raise TableError(f"the bench must write both data, it wrote {sorted(bits)}")
    nodes_set = min(record["nodes_set"] for record in records)
    times = [value for record in records for value in record["settle"].values()]
    slowest = None if any(value is None for value in times) else max(times)
    return nodes_set, slowest


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="wrdata table (default: write.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if arguments.table:
        path = Path(arguments.table)
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"]) / "write.txt"
    else:
        fail("no table given and SIGNOFF_DIR is not set")

    # Read the writes
    print(f"reading {path}")
    try:
        table = read_table(path, required=("vdd", "wwl", "d") + NODES)
        records = measure_writes(table)
        nodes_set, slowest = summarise(records)
    except TableError as error:
        fail(str(error))

    # Report each write, then the figures
    for record in records:
        times = ", ".join(
            f"{node} {'never' if value is None else f'{value * 1e9:.3f} ns'}"
            for node, value in record["settle"].items()
        )
        print(f"write of {record['bit']} at {record['rise'] * 1e9:.3f} ns: {record['nodes_set']} of 4 set, settled {times}")
    print(f"nodes_set = {nodes_set}")
    if slowest is None:
        print("settle_ns not given: a node was outside its band at the check")
    else:
        print(f"settle_ns = {slowest * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
