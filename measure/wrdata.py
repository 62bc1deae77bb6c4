"""Reader for ngspice wrdata tables."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class TableError(ValueError):
    """A table that is missing, empty or garbled."""


# A storage node of a cell inside an extracted tile, such as xtile.xr1c1_q1
EXTRACTED_NODE = re.compile(r"(xr\d+c\d+)_(qn?[12])\b")


def schematic_name(name):
    """Column name with an extracted tile's cell nodes written as in the schematic."""
    return EXTRACTED_NODE.sub(r"\1.\2", name)


def extracted_name(text):
    """Text with the tile's cell nodes written as an extracted netlist names them."""
    return re.sub(r"(xr\d+c\d+)\.(qn?[12])\b", r"\1_\2", text)


def read_table(path, required=()):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict from column name to a float array. The first column is
    the scale (time). Every required name must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    header = [schematic_name(name.lower()) for name in lines[0]]
    if len(set(header)) != len(header):
        raise TableError(f"{path}: repeated column names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value that is not finite")
        rows.append(values)

    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name.lower() not in table]
    if missing:
        raise TableError(f"{path}: missing columns {', '.join(missing)}")
    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise TableError(f"{path}: scale is not monotonic")
    table["_scale"] = scale
    return table


def value_at(table, name, time):
    """Linear interpolation of one column at a time inside the table's span."""
    scale = table["_scale"]
    if time < scale[0] or time > scale[-1]:
        raise TableError(f"time {time:g} outside the table ({scale[0]:g} to {scale[-1]:g})")
    return float(np.interp(time, scale, table[name.lower()]))


def crossings(time, values, level):
    """Rising and falling crossing times of a waveform through level."""
    above = values > level
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        (rising if v1 > v0 else falling).append(float(crossing))
    return rising, falling


def fail(message):
    """Report a measurement that cannot be made and exit non-zero."""
    print(f"error: {message}", file=sys.stderr)
    raise SystemExit(1)


def run_environment():
    """Run folder and supply of a signoff run, from its environment."""
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        fail("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    return Path(folder), float(vdd)


def judge_run(table_name, judge, required=()):
    """Read a run's table from its folder and judge it, failing the run on a bad table."""
    folder, vdd = run_environment()
    try:
        return judge(read_table(folder / table_name, required), vdd)
    except (TableError, KeyError) as error:
        fail(str(error))
