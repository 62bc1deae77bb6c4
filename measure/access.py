"""Access bench: read access, read energy, VDDP's low point and the read's timing."""

import sys

import numpy as np

from measure.bits import Read, bit_errors
from measure.wrdata import TableError, crossings, fail, read_table, run_environment

BITS = 16
ACCESS_CYCLES = 4
# Accesses of the bench: write ones, read, write zeros, read
READS = ((1, 1), (3, 0))  # access number, value of every bit
ENERGY_ACCESS = 3  # the all-zero read after the all-one word
SUPPLY = "i(vdd)"
VDDP = "v(xmacro.vddp)"
SAE = "v(xmacro.sae)"
RWL = "v(xmacro.rwl15)"
RWL0 = "v(xmacro.rwl0)"
LATCH_Q = "v(xmacro.xsense{bit}.q)"
LATCH_QB = "v(xmacro.xsense{bit}.qb)"
SET_N = "v(xmacro.xsense{bit}.set_n)"
RESET_N = "v(xmacro.xsense{bit}.reset_n)"
# Accesses with alternate=1: reads of row 0 (all ones) and row 15 (all zeros) in turn
ALTERNATE_READS = ((0, 1, RWL0), (1, 0, RWL), (2, 1, RWL0), (3, 0, RWL))  # access number, value, wordline


class MissingEvent(TableError):
    """An edge that a failing circuit leaves out, such as a DOUT that never crosses."""


def parameters(table):
    """Clock period and first edge 0 that the deck carries as probe columns."""
    values = {}
    for name in ("tclk", "first_edge"):
        column = table.get(f"v({name}_probe)")
        if column is None:
            raise TableError(f"missing column v({name}_probe)")
        values[name] = float(column[0])
    if values["tclk"] <= 0 or values["first_edge"] <= 0:
        raise TableError(f"bad bench parameters {values}")
    return values["tclk"], values["first_edge"]


def alternating(table):
    """True when the deck ran its alternating reads, from the probe of its parameter alternate."""
    column = table.get("v(alternate_probe)")
    if column is None or len(column) == 0:
        raise TableError("missing column v(alternate_probe)")
    value = float(column[0])
    if value not in (0.0, 1.0):
        raise TableError(f"bad bench parameter alternate={value:g}")
    return value == 1.0


def planned_reads(table):
    """Reads of the bench's mode as (access number, value of every bit, read wordline)."""
    if not alternating(table):
        return tuple((number, value, RWL) for number, value in READS)
    if RWL0 not in table:
        raise TableError(f"missing column {RWL0}")
    return ALTERNATE_READS


def clock_edge(table, nominal, tclk, vdd):
    """Rising CLK pin crossing of VDD/2 within a quarter period of its nominal time."""
    rising, _ = crossings(table["_scale"], table["v(clk)"], vdd / 2)
    near = [time for time in rising if abs(time - nominal) < tclk / 4]
    if len(near) != 1:
        raise TableError(f"no single CLK edge near {nominal:g}")
    return near[0]


def access_time(table, edge, value, tclk, vdd):
    """Edge to the last DOUT crossing VDD/2 toward value, over all bits."""
    latest = 0.0
    for bit in range(BITS):
        rising, falling = crossings(table["_scale"], table[f"v(dout{bit})"], vdd / 2)
        wanted = [time for time in (rising if value else falling) if edge < time < edge + ACCESS_CYCLES * tclk]
        if not wanted:
            raise MissingEvent(f"DOUT{bit} never crossed toward {value} after the edge at {edge:g}")
        latest = max(latest, wanted[0] - edge)
    return latest


def supply_energy(table, name, start, stop, vdd):
    """Energy delivered by a supply source between two times.

    A source's current is negative while it delivers.
    """
    scale = table["_scale"]
    if start < scale[0] or stop > scale[-1] or stop <= start:
        raise TableError(f"energy window {start:g} to {stop:g} outside the table")
    current = table[name]
    time = np.concatenate([[start], scale[(scale > start) & (scale < stop)], [stop]])
    values = np.interp(time, scale, current)
    return -vdd * float(np.trapezoid(values, time))


def vddp_minimum(table, start, vdd):
    """Lowest VDDP after start, as a share of VDD."""
    scale = table["_scale"]
    if start < scale[0] or start >= scale[-1]:
        raise TableError(f"VDDP window from {start:g} outside the table")
    return float(np.min(table[VDDP][scale >= start])) / vdd


def sense_window(table, edge2, tclk, vdd):
    """Rise and fall of SAE at VDD/2 for the read whose edge 2 is given.

    The rise is the first within a quarter period before edge 2 and a period after it,
    and the fall the first after that rise.
    """
    rising, falling = crossings(table["_scale"], table[SAE], vdd / 2)
    rises = [time for time in rising if edge2 - tclk / 4 < time < edge2 + tclk]
    if not rises:
        raise MissingEvent(f"SAE never rose near edge 2 at {edge2:g}")
    falls = [time for time in falling if time > rises[0]]
    if not falls:
        raise MissingEvent(f"SAE never fell after rising at {rises[0]:g}")
    return rises[0], falls[0]


def development(table, edge0, sae_rise, vdd, wordline=RWL):
    """Time from the read wordline's rise to SAE's rise, both at VDD/2.

    The wordline's rise is the first after edge 0.
    """
    rising, _ = crossings(table["_scale"], table[wordline], vdd / 2)
    rises = [time for time in rising if edge0 < time < sae_rise]
    if not rises:
        name = wordline.removeprefix("v(xmacro.").removesuffix(")").upper()
        raise MissingEvent(f"{name} never rose between edge 0 at {edge0:g} and SAE")
    return sae_rise - rises[0]


def latch_flip(table, bit, value, start, stop, vdd):
    """Time at which the set-reset latch of a bit holds value: the later of q and qb crossing VDD/2.

    Only crossings toward value between start and stop count, and the first of each is taken.
    """
    scale = table["_scale"]
    times = []
    for name, toward_high in ((LATCH_Q, bool(value)), (LATCH_QB, not value)):
        rising, falling = crossings(scale, table[name.format(bit=bit)], vdd / 2)
        wanted = [time for time in (rising if toward_high else falling) if start < time < stop]
        if not wanted:
            raise MissingEvent(f"the latch of bit {bit} never flipped to {value} after {start:g}")
        times.append(wanted[0])
    return max(times)


def flip_margin(table, sae_rise, sae_fall, value, stop, vdd):
    """Least time from a latch's flip to SAE's fall, over every bit of one read.

    A latch that flips after SAE fell gives a negative margin.
    """
    return float(min(sae_fall - latch_flip(table, bit, value, sae_rise, stop, vdd) for bit in range(BITS)))


def worst(values, pick):
    """The worst of one figure over the reads, or None when any read left it out."""
    return None if any(value is None for value in values) else pick(values)


def judge(table, vdd):
    """Figures of the bench, and the reasons for those that a failing read left out.

    Returns a dict with read (s), energy (J), wrong (bits), vddp_min (share of VDD),
    flip_margin (s) and develop (s), and a list of reasons. A figure whose edge is
    missing is None, and every other fault of the table raises.
    """
    tclk, first_edge = parameters(table)
    plan = planned_reads(table)
    access = ACCESS_CYCLES * tclk
    missing = []
    wrong = 0
    reads, margins, developments = [], [], []

    def measured(function, *arguments):
        try:
            return function(*arguments)
        except MissingEvent as error:
            missing.append(str(error))
            return None

    # Time and check each read
    for number, value, wordline in plan:
        start = first_edge + number * access
        edge0 = clock_edge(table, start, tclk, vdd)
        edge2 = clock_edge(table, start + 2 * tclk, tclk, vdd)
        read = Read(start + 2 * tclk, {bit: value for bit in range(BITS)})
        wrong += bit_errors(table, [read], vdd, access - 2 * tclk - tclk / 4,
                            set_n=SET_N, reset_n=RESET_N)[0]
        reads.append(measured(access_time, table, edge0, value, tclk, vdd))
        window = measured(sense_window, table, edge2, tclk, vdd)
        if window is None:
            margins.append(None)
            developments.append(None)
            continue
        sae_rise, sae_fall = window
        developments.append(measured(development, table, edge0, sae_rise, vdd, wordline))
        margins.append(measured(flip_margin, table, sae_rise, sae_fall, value, edge2 + 2 * tclk, vdd))

    # Read energy and VDDP
    start = first_edge + ENERGY_ACCESS * access
    figures = {
        "read": worst(reads, max),
        "energy": supply_energy(table, SUPPLY, start, start + access, vdd),
        "wrong": wrong,
        "vddp_min": vddp_minimum(table, first_edge, vdd),
        "flip_margin": worst(margins, min),
        "develop": worst(developments, min),
    }
    return figures, missing


# Printed figures: key, name, scale, format
FIGURES = (
    ("wrong", "bits_wrong", 1, "d"),
    ("read", "read_ns", 1e9, ".4f"),
    ("energy", "energy_pj", 1e12, ".4f"),
    ("vddp_min", "vddp_min", 1, ".4f"),
    ("flip_margin", "flip_margin_ns", 1e9, ".4f"),
    ("develop", "develop_ns", 1e9, ".4f"),
)


def main():
    folder, vdd = run_environment()
    print("access: reading access.txt")
    try:
        table = read_table(folder / "access.txt", ["v(clk)", SUPPLY, VDDP, SAE, RWL])
        figures, missing = judge(table, vdd)
    except (TableError, KeyError) as error:
        fail(str(error))

    # Print every figure that was measured
    # A read that never latched leaves its timing out, so its rows fail for want of a
    # figure, while bits_wrong still counts it.
    for reason in missing:
        print(f"access: {reason}", file=sys.stderr)
    for key, name, scale, form in FIGURES:
        value = figures[key]
        if value is None:
            print(f"access: {name} not measured", file=sys.stderr)
            continue
        print(f"{name} = {value * scale:{form}}")


if __name__ == "__main__":
    main()
