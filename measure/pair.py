"""Critical charge of a sensitive node pair struck together."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.strike import NODES, SPAN, STEP, node_value
from measure.wrdata import TableError, extracted_name, fail, read_table, value_at

STRIKE_TIME = 0.5e-9
CHECK_TIME = 3.0e-9
HIGHEST = 1.0e-3  # I0 of the strongest trial, 114 fC
HALVINGS = 8


@dataclass(frozen=True)
class PairCase:
    cell: str
    stored: int
    nodes: tuple
    direction: str

    @property
    def name(self):
        return f"{self.cell.split('.')[-1]}_{''.join(self.nodes)}_{self.direction}"


# Each sensitive pair, struck toward the other rail
CASES = (
    PairCase("xtile.xr1c2", 1, ("q1", "q2"), "down"),
    PairCase("xtile.xr1c1", 0, ("qn1", "qn2"), "down"),
    PairCase("xtile.xr1c1", 0, ("q1", "q2"), "up"),
    PairCase("xtile.xr1c2", 1, ("qn1", "qn2"), "up"),
)


def meter(case, node):
    return f"vpair_{node}"


def strike_lines(case, peak_factor):
    """Metered double-exponential sources on both nodes of the pair."""
    lines = ["* Pair strike"]
    for node in case.nodes:
        name = meter(case, node)
        middle = f"m_{node}"
        target = f"{case.cell}.{node}"
        wave = f"exp(0 {peak_factor:.6e} {STRIKE_TIME:g} 50p {STRIKE_TIME:g} 164p)"
        if case.direction == "up":
            lines += [f"{name} 0 {middle} 0", f"i{name[1:]} {middle} {target} {wave}"]
        else:
            lines += [f"{name} {middle} 0 0", f"i{name[1:]} {target} {middle} {wave}"]
    return lines


def deck(body, header, netlist, case, peak_factor, table):
    """Whole deck of one trial."""
    probes = [f"v({case.cell}.{node})" for node in NODES] + [f"i({meter(case, node)})" for node in case.nodes]
    return "\n".join([
        f"Lilkeep pair trial {case.name}",
        f".include {header}",
        f".include {netlist}",
        body,
        *strike_lines(case, peak_factor),
        f".tran {STEP:g} {CHECK_TIME:g} 0 {STEP:g}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(probes),
        "run",
        f"wrdata {table} " + " ".join(probes),
        ".endc",
        ".end",
        "",
    ])


def pair_charge(table, case):
    """Smaller of the two charges delivered, by the trapezoid rule over the run."""
    charges = []
    for node in case.nodes:
        name = f"i({meter(case, node)})"
        if name not in table:
            raise TableError(f"missing column {name}")
        charges.append(float(np.trapezoid(table[name], table["_scale"])))
    return min(charges)


def upset(table, case, vdd):
    """True when any node of the struck cell ends on the wrong side of VDD/2."""
    for node in NODES:
        level = value_at(table, f"v({case.cell}.{node})", CHECK_TIME)
        if (level > vdd / 2) != bool(node_value(case.stored, node)):
            return True
    return False


def search(trial, halvings=HALVINGS, highest=HIGHEST):
    """Bisect I0 for the least upsetting strike.

    trial(peak_factor) returns (upset, charge). Returns the charge of the
    least upsetting trial, or None when even the strongest keeps the cell,
    with the list of trials made.
    """
    trials = []
    upsets, charge = trial(highest)
    trials.append((highest, upsets, charge))
    if not upsets:
        return None, trials
    low, high, least = 0.0, highest, charge
    for _ in range(halvings):
        middle = (low + high) / 2
        upsets, charge = trial(middle)
        trials.append((middle, upsets, charge))
        if upsets:
            high, least = middle, charge
        else:
            low = middle
    return least, trials


def is_extracted(netlist):
    """True when the netlist holds lk_tile flat, as its extraction does."""
    if not netlist.is_file():
        raise RuntimeError(f"{netlist}: no such netlist")
    text = netlist.read_text().lower()
    if ".subckt lk_tile " not in text:
        raise RuntimeError(f"{netlist}: no lk_tile subcircuit")
    return re.search(r"\bxr\d+c\d+_q1\b", text) is not None


def run_trial(folder, body, case, peak_factor, vdd, number, extracted=False):
    """Simulate one trial and judge it."""
    table = f"pair_{case.name}_{number}.txt"
    path = folder / f"pair_{case.name}_{number}.sp"
    text = deck(body, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], case, peak_factor, table)
    # Reach the struck cell's nodes by the names that the extraction gives them
    path.write_text(extracted_name(text) if extracted else text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{path.stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path.name}, see {path.stem}.log")
    data = read_table(folder / table)
    return upset(data, case, vdd), pair_charge(data, case)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    root = Path(__file__).resolve().parent.parent
    if not folder or not vdd or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        fail("run under signoff: SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder)
    lines = (root / "benches" / "pair.sp").read_text().splitlines()
    body = "\n".join(line.replace("$ROOT", str(root)) for line in lines[1:] if line.strip().lower() != ".end")
    extracted = is_extracted(Path(os.environ["SIGNOFF_NETLIST"]))

    least = None
    for case in CASES:
        counter = iter(range(HALVINGS + 1))
        try:
            charge, trials = search(lambda peak: run_trial(folder, body, case, peak, float(vdd), next(counter),
                                                           extracted))
        except (RuntimeError, TableError) as error:
            fail(str(error))
        for peak, upsets, delivered in trials:
            print(f"{case.name}: I0 {peak * 1e3:.4f} mA, {delivered * 1e15:.2f} fC, {'upset' if upsets else 'kept'}",
                  file=sys.stderr)
        if charge is None:
            print(f"{case.name}: kept at {trials[0][2] * 1e15:.1f} fC", file=sys.stderr)
            continue
        least = charge if least is None else min(least, charge)
    if least is None:
        fail(f"no pair upset up to I0 = {HIGHEST * 1e3:g} mA, so the critical charge lies above the search")
    print(f"qcrit_fc = {least * 1e15:.3f}")


if __name__ == "__main__":
    main()
