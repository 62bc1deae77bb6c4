"""Access bench: read access time and read energy on the worst data."""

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
# The sequencer's supply strap, a resistor whose current flows from VDDP into lk_ctrl
STRAP = "@r.xmacro.rctrl_strap[i]"
VDDP = "v(xmacro.vddp)"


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
            raise TableError(f"DOUT{bit} never crossed toward {value} after the edge at {edge:g}")
        latest = max(latest, wanted[0] - edge)
    return latest


def supply_energy(table, name, start, stop, vdd, sign=-1):
    """Energy drawn through a current column between two times.

    A source's current is negative while it delivers, so sign is -1 for a supply and
    +1 for a strap resistor whose current flows toward the load.
    """
    scale = table["_scale"]
    if start < scale[0] or stop > scale[-1] or stop <= start:
        raise TableError(f"energy window {start:g} to {stop:g} outside the table")
    current = table[name]
    time = np.concatenate([[start], scale[(scale > start) & (scale < stop)], [stop]])
    values = np.interp(time, scale, current)
    return sign * vdd * float(np.trapezoid(values, time))


def vddp_droop(table, start, vdd):
    """Largest fall of VDDP below VDD after start, as a share of VDD."""
    scale = table["_scale"]
    if start < scale[0] or start >= scale[-1]:
        raise TableError(f"droop window from {start:g} outside the table")
    return float(np.max(vdd - table[VDDP][scale >= start])) / vdd


def judge(table, vdd):
    """Slowest read access, read energy, the sequencer's share, wrong bits and VDDP droop."""
    tclk, first_edge = parameters(table)
    access = ACCESS_CYCLES * tclk
    slowest = 0.0
    wrong = 0
    for number, value in READS:
        edge = clock_edge(table, first_edge + number * access, tclk, vdd)
        slowest = max(slowest, access_time(table, edge, value, tclk, vdd))
        read = Read(first_edge + number * access + 2 * tclk, {bit: value for bit in range(BITS)})
        wrong += bit_errors(table, [read], vdd, access - 2 * tclk - tclk / 4,
                            set_n="v(xmacro.xsense{bit}.set_n)",
                            reset_n="v(xmacro.xsense{bit}.reset_n)")[0]
    start = first_edge + ENERGY_ACCESS * access
    energy = supply_energy(table, SUPPLY, start, start + access, vdd)
    control = supply_energy(table, STRAP, start, start + access, vdd, sign=1)
    return slowest, energy, control, wrong, vddp_droop(table, first_edge, vdd)


def main():
    folder, vdd = run_environment()
    try:
        table = read_table(folder / "access.txt", ["v(clk)", SUPPLY, STRAP, VDDP])
        slowest, energy, control, wrong, droop = judge(table, vdd)
    except (TableError, KeyError) as error:
        fail(str(error))
    print(f"read_ns = {slowest * 1e9:.4f}")
    print(f"energy_pj = {energy * 1e12:.4f}")
    print(f"ctrl_energy_pj = {control * 1e12:.4f}")
    print(f"bits_wrong = {wrong}")
    print(f"vddp_droop_pct = {droop * 100:.3f}")


if __name__ == "__main__":
    main()
