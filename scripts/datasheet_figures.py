#!/usr/bin/env python3
"""Datasheet figures and electrical table."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

# Reach the project's measure package from any folder
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import strike  # noqa: E402
from measure.wrdata import TableError, read_table  # noqa: E402

# Read waveforms, written by the model bench in its tt run folder
READ_TABLE = Path("spec/model/tt/read_waveforms.txt")
READ_COLUMNS = ("v(clk)", "v(rwl15)", "v(sae)", "v(vref)", "v(rbl_read0)", "v(rbl_read1)", "v(dout_read0)",
                "v(dout_read1)")
READ_CORNER = "tt"
READ_NETLIST = "extracted tile"

# Model sweep
SWEEP_COLUMNS = ("vdd", "temp", "process", "access_ns", "low_mean_v", "high_mean_v",
                 "error_rate_low_log10", "error_rate_high_log10")
TEMPERATURES = (-20, 27, 85)

# Margin runs at ss, 1.0 V
MARGIN_FOLDERS = {"cold": "spec/margin/ss_cold_sample_{}", "hot": "spec/margin/ss_cold_temp_85_sample_{}"}
MARGIN_TEMPERATURES = {"cold": -20, "hot": 85}

# Strike case of the figure
STRIKE_CORNER = "tt"
STRIKE_CASE = {"mode": "hold", "stored": 1, "node": "q1", "direction": "down"}
STRIKE_BEFORE = 0.2e-9
STRIKE_AFTER = 2.0e-9

# Source of each bench's figures
SOURCES = {
    "macro": "extracted tile",
    "access": "extracted tile",
    "strike": "extracted tile",
    "pair": "extracted tile",
    "write": "extracted tile",
    "margin": "extracted tile",
    "hold": "extracted tile",
    "retention": "extracted tile",
    "reset": "extracted tile",
    "model": "model",
    "flow": "flow",
    "logic": "RTL",
    "detector": "schematic",
}

FIGURES = ("margin", "strike", "read", "access", "error_rate")
DPI = 120
MAX_PNG_BYTES = 150_000
TEMPERATURE_COLOURS = {-20: "tab:blue", 27: "tab:green", 85: "tab:red"}
PROCESS_STYLES = ("-", "--", ":", "-.")


class InputError(Exception):
    """An input of the datasheet that is missing or can't be parsed."""


def progress(message):
    print(f"datasheet: {message}", flush=True)


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{where}: value that is not finite")
    return value


# Specification

def read_toml(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None


def load_specification(config):
    """Rows and corners of the limits file and the configuration, limits first."""
    own = read_toml(config)
    includes = own.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not includes:
        raise InputError(f"{config}: includes no limits file")
    rows, goals, corners = [], [], {}
    for include in includes:
        limits = read_toml(ROOT / include)
        for corner in limits.get("corner", []):
            corners[corner["name"]] = corner
        rows += limits.get("spec", [])
        goals += limits.get("goal", [])
    rows += own.get("spec", [])
    if not rows or not corners:
        raise InputError(f"{config}: no [[spec]] rows or no corners")
    return rows, goals, corners


def row_by_name(rows, name):
    for row in rows:
        if row["name"] == name:
            return row
    raise InputError(f"no row {name} in the specification")


# Run folder

def load_values(run):
    """Figures of spec/values.csv: row name to a list of (where, value, unit)."""
    path = run / "spec/values.csv"
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise InputError(f"{path}: header is not row, where, value, unit, netlist")
        for line, record in enumerate(reader, start=2):
            if not record["row"] or record["where"] is None:
                raise InputError(f"{path}:{line}: short line")
            value = number(record["value"], f"{path}:{line}")
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    if not values:
        raise InputError(f"{path}: no figures")
    return values


def load_report_figures(run):
    path = run / "report.json"
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        return report["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise InputError(f"{path}: no figures ({error})") from None


def single_value(values, name):
    entries = values.get(name, [])
    if len(entries) != 1:
        raise InputError(f"values.csv holds {len(entries)} figures of {name}, one expected")
    return entries[0][1]


def load_margins(run, rows, values):
    """Low and high margin of every sample at each temperature, checked against values.csv."""
    samples = row_by_name(rows, "margin_low_mean_cold").get("samples")
    if not samples:
        raise InputError("margin_low_mean_cold has no sample count")
    margins = {}
    for key, pattern in MARGIN_FOLDERS.items():
        # Read each sample's margins from its log
        low, high = [], []
        for sample in range(1, samples + 1):
            log = run / pattern.format(sample) / "run.log"
            if not log.is_file():
                raise InputError(f"{log}: no such file")
            text = log.read_text(errors="replace")
            for name, target in (("low_v", low), ("high_v", high)):
                found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
                if len(found) != 1:
                    raise InputError(f"{log}: {len(found)} lines of {name}, one expected")
                target.append(number(found[0], str(log)))
        margins[key] = {"low": np.array(low), "high": np.array(high)}

        # Check the samples against the run's own mean and sigma
        for side in ("low", "high"):
            mean = single_value(values, f"margin_{side}_mean_{key}")
            sigma = single_value(values, f"margin_{side}_sigma_{key}")
            data = margins[key][side]
            if abs(data.mean() - mean) > 1e-6 or abs(data.std(ddof=1) - sigma) > 1e-6:
                raise InputError(f"the {side} margin samples at {MARGIN_TEMPERATURES[key]} C do not give "
                                 f"the mean and sigma of values.csv")
            margins[key][f"{side}_mean"] = mean
            margins[key][f"{side}_sigma"] = sigma
    progress(f"read {2 * samples} margin runs")
    return margins


def load_strike(run):
    folder = run / "spec/strike" / STRIKE_CORNER
    try:
        timing = strike.strike_timing.parse((folder / "timing.log").read_text())
    except (OSError, strike.TimingError) as error:
        raise InputError(f"{folder}: no read timing ({error})") from None
    case = [case for case in strike.cases(timing)
            if all(getattr(case, key) == value for key, value in STRIKE_CASE.items())]
    if len(case) != 1:
        raise InputError(f"{len(case)} strike cases match {STRIKE_CASE}, one expected")
    case = case[0]
    nodes = [f"v({case.cell}.{node})" for node in strike.NODES]
    path = folder / "strike.txt"
    progress(f"reading {path}")
    table = read_table(path, [f"i({case.meter})"] + nodes)
    scale = table["_scale"]
    if case.strike_time - STRIKE_BEFORE < scale[0] or case.strike_time + STRIKE_AFTER > scale[-1]:
        raise InputError(f"{path}: case {case.number} lies outside the table")
    charge = strike.delivered_charge(table, case)
    return case, table, charge


def load_read(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file (the model bench writes it, or give another with --read-table)")
    progress(f"reading {path}")
    return read_table(path, READ_COLUMNS)


def load_sweep(path):
    """Rows of the model sweep, with its comment line if it has one."""
    if not path.is_file():
        raise InputError(f"{path}: no such file (make model-sweep writes it)")
    # Skip comment lines, keeping the file's line numbers for the messages
    lines = path.read_text().splitlines()
    comments = [line.lstrip("# ").strip() for line in lines if line.startswith("#")]
    kept = [index for index, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines[index - 1] for index in kept)
    if reader.fieldnames is None:
        raise InputError(f"{path}: no header")
    missing = [column for column in SWEEP_COLUMNS if column not in reader.fieldnames]
    if missing:
        raise InputError(f"{path}: missing columns {', '.join(missing)}")
    points = []
    for index, record in enumerate(reader, start=1):
        where = f"{path}:{kept[index]}"
        if None in record.values() or None in record:
            raise InputError(f"{where}: wrong number of fields")
        point = {column: number(record[column], where) for column in SWEEP_COLUMNS if column != "process"}
        point["process"] = record["process"].strip()
        if not point["process"]:
            raise InputError(f"{where}: no process")
        for column in ("error_rate_low_log10", "error_rate_high_log10"):
            if point[column] > 0:
                raise InputError(f"{where}: {column} above 0")
        points.append(point)

    # Check that every temperature of the figures is there
    for temperature in TEMPERATURES:
        if not any(point["temp"] == temperature for point in points):
            raise InputError(f"{path}: no point at {temperature} C")
    progress(f"read {len(points)} sweep points from {path}" + (f" ({comments[0]})" if comments else ""))
    return points


def sweep_lines(points):
    """Sweep points grouped by process and temperature, sorted by supply."""
    lines = {}
    for point in points:
        if point["temp"] in TEMPERATURES:
            lines.setdefault((point["process"], point["temp"]), []).append(point)
    for key, line in lines.items():
        line.sort(key=lambda point: point["vdd"])
        if len(line) < 2:
            raise InputError(f"sweep has a single point for process {key[0]} at {key[1]:g} C")
    return dict(sorted(lines.items(), key=lambda item: (item[0][0], item[0][1])))


# Figures

def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise InputError(f"{path}: {size // 1000} kB, over the {MAX_PNG_BYTES // 1000} kB allowed")
    progress(f"wrote {path} ({size // 1000} kB)")


def draw_margin(margins, limit, run_name, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.8), sharey=True)
    titles = {"low": "Low margin (stored 0)", "high": "High margin (stored 1)"}
    for axis, side in zip(axes, ("low", "high")):
        # Plot the sorted samples and their mean less 4 sigma
        for key, data in margins.items():
            colour = TEMPERATURE_COLOURS[MARGIN_TEMPERATURES[key]]
            ordered = np.sort(data[side]) * 1e3
            axis.plot(np.arange(1, len(ordered) + 1), ordered, "o", markersize=3.5, color=colour,
                      label=f"{MARGIN_TEMPERATURES[key]} C, {len(ordered)} samples")
            floor = (data[f"{side}_mean"] - 4 * data[f"{side}_sigma"]) * 1e3
            axis.axhline(floor, color=colour, linestyle=":", linewidth=1.2,
                         label=f"mean less 4 sigma, {MARGIN_TEMPERATURES[key]} C ({floor:.0f} mV)")

        # Mark the limit
        axis.axhline(limit * 1e3, color="black", linestyle="--", linewidth=1.2, label=f"limit {limit * 1e3:.0f} mV")
        axis.set_title(titles[side], fontsize=9)
        axis.set_xlabel("sample, in order of margin")
        axis.set_ylim(bottom=0)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=6.5, loc="lower right")
    axes[0].set_ylabel("margin (mV)")
    figure.suptitle(f"Read margin at ss, 1.0 V, from {run_name} (margin bench, extracted tile)", fontsize=9)
    figure.tight_layout()
    save(figure, path)


def draw_strike(case, table, charge, corner, run_name, path):
    # Take one time point beyond each end, since the solver's steps are long after the strike
    scale = table["_scale"]
    first = max(np.searchsorted(scale, case.strike_time - STRIKE_BEFORE) - 1, 0)
    last = np.searchsorted(scale, case.strike_time + STRIKE_AFTER) + 1
    inside = slice(first, last)
    time = (scale[inside] - case.strike_time) * 1e9
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    current_axis = axis.twinx()
    # Shade the strike current behind the nodes
    current = table[f"i({case.meter})"][inside] * 1e6
    current_axis.fill_between(time, current, color="0.85",
                              label=f"strike current out of {case.node} ({charge * 1e15:.2f} fC)")
    current_axis.set_ylabel("strike current (uA)")
    current_axis.set_ylim(0, max(current.max(), 1) * 1.6)
    axis.set_zorder(current_axis.get_zorder() + 1)
    axis.patch.set_visible(False)

    # Plot the four storage nodes
    lowest = 0.0
    for node in strike.NODES:
        struck = node == case.node
        level = table[f"v({case.cell}.{node})"][inside]
        lowest = min(lowest, level.min())
        axis.plot(time, level, linewidth=2.0 if struck else 1.2,
                  color="tab:red" if struck else None, label=f"{node} (struck)" if struck else node)

    # Label the axes
    axis.set_xlim(-STRIKE_BEFORE * 1e9, STRIKE_AFTER * 1e9)
    axis.set_xlabel("time from the start of the strike (ns)")
    axis.set_ylabel("storage node (V)")
    axis.set_ylim(lowest - 0.1, corner["vdd"] + 0.5)
    axis.grid(alpha=0.3)
    handles = axis.get_legend_handles_labels()
    extra = current_axis.get_legend_handles_labels()
    axis.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=7, loc="upper center", ncol=3)
    cell = case.cell.split(".")[-1].lstrip("x")
    axis.set_title(f"Strike on {case.node} of cell {cell} storing {case.stored}, in {case.mode}, at {STRIKE_CORNER} "
                   f"({corner['vdd']:g} V, {corner['temp']:g} C)\nfrom {run_name} (strike bench, extracted tile)",
                   fontsize=9)
    figure.tight_layout()
    save(figure, path)


def draw_read(table, corner, run_name, path):
    time = table["_scale"] * 1e9
    panels = ((("v(clk)", "CLK"),),
              (("v(rwl15)", "RWL15"), ("v(sae)", "SAE")),
              (("v(rbl_read1)", "RBL, slowest bit reading 1"), ("v(rbl_read0)", "RBL, slowest bit reading 0"),
               ("v(vref)", "VREF")),
              (("v(dout_read1)", "DOUT, slowest bit reading 1"), ("v(dout_read0)", "DOUT, slowest bit reading 0")))
    figure, axes = plt.subplots(len(panels), 1, figsize=(6.4, 6.0), sharex=True)

    # Plot each group of signals on its own panel
    for axis, signals in zip(axes, panels):
        for column, label in signals:
            axis.plot(time, table[column], linewidth=1.2, label=label)
        axis.set_ylim(-0.1, corner["vdd"] * 1.12)
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"Access slice writing and reading all ones, then all zeros, at {READ_CORNER} "
                      f"({corner['vdd']:g} V, {corner['temp']:g} C)\nfrom {run_name} (model bench, {READ_NETLIST})",
                      fontsize=9)
    figure.tight_layout()
    save(figure, path)


def corner_points(rows, values, corners, name):
    """Transistor figures of a row at each corner: (corner, vdd, temp, value)."""
    points = []
    for where, value, _ in values.get(name, []):
        corner = corners.get(where)
        if corner is None:
            raise InputError(f"{name} at '{where}' is not at a corner of the specification")
        points.append((where, corner["vdd"], corner["temp"], value))
    if not points:
        raise InputError(f"values.csv holds no figure of {name}")
    return points


def load_model_reads(run, corners):
    """The model bench's own transistor read at each corner: (corner, vdd, temp, read_ns)."""
    points = []
    for name, corner in corners.items():
        path = run / "spec" / "model" / name / "model.json"
        if not path.is_file():
            raise InputError(f"{path}: no such file (the model bench writes it at every corner)")
        try:
            value = float(json.loads(path.read_text())["figures"]["read_ns"])
        except (ValueError, KeyError, TypeError) as error:
            raise InputError(f"{path}: no read_ns figure ({error})")
        points.append((name, corner["vdd"], corner["temp"], value))
    return points


def draw_access(lines, points, reads, limit, run_name, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.0))

    # Draw the model's lines
    processes = sorted({process for process, _ in lines})
    for (process, temperature), line in lines.items():
        axis.plot([point["vdd"] for point in line], [point["access_ns"] for point in line],
                  color=TEMPERATURE_COLOURS[temperature],
                  linestyle=PROCESS_STYLES[processes.index(process) % len(PROCESS_STYLES)],
                  label=f"model, {process}, {temperature:g} C")

    # Mark the transistor runs, staggering the names of corners that share a supply
    for name, vdd, temperature, value in points:
        axis.plot(vdd, value, "o", color=TEMPERATURE_COLOURS.get(temperature, "black"), markersize=6,
                  markeredgecolor="black")
        below = sorted(other[3] for other in points if other[1] == vdd).index(value)
        axis.annotate(name, (vdd, value), textcoords="offset points", xytext=(7, -3 + 9 * below), fontsize=7)
    axis.plot([], [], "o", color="white", markeredgecolor="black",
              label="transistors, access bench (slice, slowest bit)")

    # Mark the model bench's own read, the reference of model_access
    for name, vdd, temperature, value in reads:
        axis.plot(vdd, value, "s", color=TEMPERATURE_COLOURS.get(temperature, "black"), markersize=5,
                  markeredgecolor="black")
    axis.plot([], [], "s", color="white", markeredgecolor="black",
              label="transistors, model bench (one column)")

    # Mark the limit
    axis.axhline(limit, color="black", linestyle="--", linewidth=1.0, label=f"limit {limit:g} ns")
    axis.set_xlabel("supply (V)")
    axis.set_ylabel("read access (ns)")
    axis.set_xlim(0.98, 1.36)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"Read access at 500 MHz\nlines: model sweep, points: {run_name} (extracted tile)",
                   fontsize=9)
    figure.tight_layout()
    save(figure, path)


def error_rate_log10(mean, sigma):
    """log10 of Q(mean / sigma), by the asymptotic series where erfc underflows."""
    ratio = mean / sigma
    if ratio < 30:
        return math.log10(0.5 * math.erfc(ratio / math.sqrt(2)))
    return (-ratio ** 2 / 2 - math.log(ratio * math.sqrt(2 * math.pi))) / math.log(10)


def draw_error_rate(lines, margins, run_name, path):
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.8))
    processes = sorted({process for process, _ in lines})
    titles = {"low": "Stored 0", "high": "Stored 1"}
    for axis, side in zip(axes, ("low", "high")):
        for (process, temperature), line in lines.items():
            axis.plot([point["vdd"] for point in line], [point[f"error_rate_{side}_log10"] for point in line],
                      color=TEMPERATURE_COLOURS[temperature],
                      linestyle=PROCESS_STYLES[processes.index(process) % len(PROCESS_STYLES)],
                      label=f"model, {process}, {temperature:g} C")

        # Draw the points of both temperatures at one supply, the later one smaller so that both show
        for order, (key, data) in enumerate(margins.items()):
            temperature = MARGIN_TEMPERATURES[key]
            axis.plot(1.0, error_rate_log10(data[f"{side}_mean"], data[f"{side}_sigma"]), "o",
                      color=TEMPERATURE_COLOURS[temperature], markeredgecolor="black", markersize=9 - 3 * order,
                      label=f"transistors, ss, {temperature} C")
        axis.set_xlim(0.98, 1.36)
        axis.set_xlabel("supply (V)")
        axis.set_title(titles[side], fontsize=9)
        axis.grid(alpha=0.3, which="major")
        axis.legend(fontsize=6.5, loc="upper right")
    axes[0].set_ylabel("log10 of read error rate, Q(mean/sigma)")
    figure.suptitle(f"Read error rate. Lines: model sweep, sigmas from the model bench's own mismatch runs.\n"
                    f"Points: margin bench at ss, 1.0 V, mean and sigma of 40 mismatch samples of {run_name} "
                    f"(extracted tile)", fontsize=9)
    figure.tight_layout()
    save(figure, path)


# Electrical table

def limit_text(row):
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"at least {row['min']:g}"
    elif "max" in row:
        text = f"at most {row['max']:g}"
    else:
        return "no limit"
    return text + (" (stretch)" if row.get("stretch") else "")


def figure_lines(entries):
    """One line per place of a row, with the samples at each place gathered."""
    groups = {}
    for where, value, _ in entries:
        match = re.fullmatch(r"(.*) sample \d+", where)
        groups.setdefault((match.group(1), True) if match else (where, False), []).append(value)
    lines = []
    for (where, sampled), group in groups.items():
        if not sampled:
            lines += [f"{where}: {value:.4g}" for value in group]
        elif min(group) == max(group):
            lines.append(f"{where}: {group[0]:.4g} in all {len(group)} samples")
        else:
            lines.append(f"{where}: {min(group):.4g} to {max(group):.4g} over {len(group)} samples")
    return lines


# Benches with no corners, whose one run signoff files under tt
NO_CORNER = {"flow": "slow and fast Liberty corners", "RTL": "digital simulation"}


def source_of(figure):
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise InputError(f"no source is known for the bench {bench}")
    return SOURCES[bench]


def table_row(name, about, limit, lines, unit, source):
    about_line = f"\n\n       {about}" if about else ""
    if lines:
        figures = "\n".join(f"       | {line}" for line in lines)
        figures = figures.replace("       | ", "| ", 1)
    else:
        figures = "not in this run"
    return (f"   * - ``{name}``{about_line}\n"
            f"     - {limit}\n"
            f"     - {figures}\n"
            f"     - {unit}\n"
            f"     - {source}\n")


def write_table(rows, goals, values, report_figures, run, run_name, path):
    # Write one entry per row
    by_name = {row["name"]: row for row in rows}
    entries = {}
    for row in rows:
        found = values.get(row["name"], [])
        unit = found[0][2] if found else row.get("unit", "")

        # Name the one run of a bench that no corner bears on by what it covers
        if source_of(row["figure"]) in NO_CORNER:
            found = [(NO_CORNER[source_of(row["figure"])], value, unit) for _, value, unit in found]
        entries[row["name"]] = [table_row(row["name"], row.get("about", ""), limit_text(row), figure_lines(found),
                                          unit, source_of(row["figure"]))]

    # Place each goal after the last row it reads
    for goal in goals:
        names = re.findall(r"spec\.(\w+)", goal["value"])
        if not names or any(name not in by_name for name in names):
            raise InputError(f"goal {goal['figure']}: cannot read its rows from '{goal['value']}'")
        sources = {source_of(by_name[name]["figure"]) for name in names}
        if len(sources) != 1:
            raise InputError(f"goal {goal['figure']}: rows of more than one source")
        value = report_figures.get(goal["figure"])
        found = values.get(names[0], [])
        where = found[0][0].split(",")[0] if found else "the run"
        lines = [] if value is None else [f"{where}: {number(value, goal['figure']):.4g}"]
        about = "``" + goal["value"].replace("spec.", "") + "``"
        last = max(names, key=lambda name: rows.index(by_name[name]))
        entries[last].append(table_row(goal["figure"], about, limit_text(goal), lines,
                                       by_name[names[0]].get("unit", ""), sources.pop()))
    entries = [entry for group in entries.values() for entry in group]

    # Write the header, the run's name and the table
    text = (f".. Generated by scripts/datasheet_figures.py (make datasheet-figures) from the run folder\n"
            f"   {run}, {run_name}. Do not edit it by hand.\n\n"
            f".. |run| replace:: {run_name}\n\n"
            f"Every figure below is from {run_name}, read from its spec/values.csv, and the goals "
            f"from its report.json. Where a row holds at several corners, each corner's figure is given.\n\n"
            f".. list-table::\n"
            f"   :header-rows: 1\n"
            f"   :widths: 40 13 27 8 12\n\n"
            f"   * - Row\n"
            f"     - Limit\n"
            f"     - Figure\n"
            f"     - Unit\n"
            f"     - Source\n"
            + "".join(entries))
    path.write_text(text)
    progress(f"wrote {path} ({len(entries)} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, required=True, help="run folder of signoff/lilkeep.toml")
    parser.add_argument("--sweep", type=Path, required=True, help="model sweep CSV")
    parser.add_argument("--run-name", required=True, help="name of the run, for the table and the figures")
    parser.add_argument("--read-table", type=Path, help=f"read waveforms (default RUN/{READ_TABLE})")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff/lilkeep.toml")
    parser.add_argument("--figures", type=Path, default=ROOT / "doc/figures")
    parser.add_argument("--table", type=Path, default=ROOT / "doc/electrical.rst")
    parser.add_argument("--only", help=f"some of {', '.join(FIGURES)}, table, with commas between them")
    arguments = parser.parse_args(argv)

    wanted = set(arguments.only.split(",")) if arguments.only else set(FIGURES) | {"table"}
    unknown = wanted - set(FIGURES) - {"table"}
    if unknown:
        parser.error(f"unknown output {', '.join(sorted(unknown))}")

    try:
        # Read every input before anything is drawn
        rows, goals, corners = load_specification(arguments.config)
        run = arguments.run
        if not run.is_dir():
            raise InputError(f"{run}: no such run folder")
        values = load_values(run)
        report_figures = load_report_figures(run) if "table" in wanted else {}
        margins = load_margins(run, rows, values) if wanted & {"margin", "error_rate"} else None
        struck = load_strike(run) if "strike" in wanted else None
        read = load_read(arguments.read_table or run / READ_TABLE) if "read" in wanted else None
        lines = sweep_lines(load_sweep(arguments.sweep)) if wanted & {"access", "error_rate"} else None
        access_points = corner_points(rows, values, corners, "read_access") if "access" in wanted else None
        model_reads = load_model_reads(run, corners) if "access" in wanted else None

        # Draw the figures
        figures = arguments.figures
        figures.mkdir(parents=True, exist_ok=True)
        if "margin" in wanted:
            limits = [goal["min"] for goal in goals if goal["figure"].startswith("margin_")]
            if not limits:
                raise InputError("the specification has no margin goals")
            draw_margin(margins, min(limits), arguments.run_name, figures / "margin.png")
        if "strike" in wanted:
            draw_strike(*struck, corners[STRIKE_CORNER], arguments.run_name, figures / "strike.png")
        if "read" in wanted:
            draw_read(read, corners[READ_CORNER], arguments.run_name, figures / "read.png")
        if "access" in wanted:
            draw_access(lines, access_points, model_reads, row_by_name(rows, "read_access")["max"], arguments.run_name,
                        figures / "access.png")
        if "error_rate" in wanted:
            draw_error_rate(lines, margins, arguments.run_name, figures / "error_rate.png")

        # Write the electrical table
        if "table" in wanted:
            write_table(rows, goals, values, report_figures, run, arguments.run_name, arguments.table)
    except (InputError, TableError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"datasheet: error: no entry {error} in an input", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
