"""Read timing of the strike bench, taken from the macro's own read path at the run's corner."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "circuits" / "lk_macro.spice"
FIGURE = re.compile(r"^fig (\w+) = (\S+)\s*$")

CYCLE = 2e-9
SHARES = (0.1, 0.5, 0.9)

# Elements of lk_macro that time a read, and the wire on their nets
TIMED = ("xctrl", "xfire_ren", "xfire_sae", "xclamp_ren", "xclamp_a0", "xclamp_a1", "xclamp_a2", "xclamp_a3",
         "xdecoder", "cclk_fire", "cren_window", "csae_window", "cren_fire", "csae", "cpre_n", "cren",
         "ca_q0", "ca_q1", "ca_q2", "ca_q3")

# Each edge that the strike bench copies: (signal, node, the CLK edge it follows, rising)
EDGES = (
    ("pre_rise", "pre_n", 0, True),
    ("rwl_rise", "rwl1", 1, True),
    ("rwl_fall", "rwl1", 2, False),
    ("sae_rise", "sae", 2, True),
    ("sae_fall", "sae", 3, False),
    ("pre_fall", "pre_n", 3, False),
)

# The read of row 1 starts at edge 0, the fourth rising edge after the reset's release
# SAE falls with its window, 1.8 ns after edge 3 at ss_cold, so the run goes on to edge 4.
FIRST_EDGE = 3.5 * CYCLE
STOP = FIRST_EDGE + 4 * CYCLE + 0.5e-9


class TimingError(ValueError):
    """A timing run whose output is missing, garbled or out of order."""


def figure_name(edge, share):
    return f"{edge}_{round(share * 100):02d}"


def required_figures():
    return [figure_name(edge, share) for edge, *_ in EDGES for share in SHARES]


def macro_elements(text):
    """The read path's element lines of lk_macro, with their continuation lines."""
    body = re.search(r"^\.subckt\s+lk_macro\b.*?$(.*?)^\.ends\b", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise TimingError("no lk_macro subcircuit")
    statements = []
    for line in body.group(1).splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        elif line.strip() and not line.startswith("*"):
            statements.append([line])
    chosen = {}
    for statement in statements:
        name = statement[0].split()[0].lower()
        if name in TIMED:
            chosen[name] = "\n".join(statement)
    missing = [name for name in TIMED if name not in chosen]
    if missing:
        raise TimingError(f"lk_macro has no {', '.join(missing)}")
    return [chosen[name] for name in TIMED]


def deck(header, netlist, macro_text):
    """lk_ctrl, the firing gates, clamps and decoder as lk_macro wires them, reading row 1."""
    edges = [f"meas tran t_edge{k} when v(clk)=$&half rise=1 from={FIRST_EDGE + (k - 0.25) * CYCLE:.4g}"
             for k in range(4)]
    measures = []
    for edge, node, clock_edge, rising in EDGES:
        for share in SHARES:
            name = figure_name(edge, share)
            measures += [
                f"let level = {share}*supply",
                f"meas tran t_{name} when v({node})=$&level {'rise' if rising else 'fall'}=1 from=$&t_edge{clock_edge}",
                f"let {name} = (t_{name} - t_edge{clock_edge})/1n",
                f'echo "fig {name} = $&{name}"',
            ]
    return "\n".join([
        "Lilkeep strike bench read timing",
        f".include {header}",
        f".include {netlist}",
        "",
        "* A shunt of 1 TOhm on every node lets the operating point of lk_ctrl in reset converge.",
        ".option klu rshunt=1e12 noopiter reltol=1e-3",
        "",
        "* Supplies, with VDDP good and the isolation open",
        "vdd vdd 0 {vdd}",
        "vvddp vddp 0 {vdd}",
        "vvss vss 0 0",
        "vvddp_ok vddp_ok 0 {vdd}",
        "viso_early iso_early 0 0",
        "viso_late iso_late 0 0",
        "",
        "* Clock, and a reset released at once",
        f"vclk clk_source 0 pulse(0 {{vdd}} {CYCLE / 2:g} 50p 50p {CYCLE / 2 - 50e-12:g} {CYCLE:g})",
        "rclk clk_source clk 500",
        "vrst rst_source 0 pwl(0 0 50p {vdd})",
        "rrst rst_source rst_n 500",
        "",
        "* Read of row 1 held on CS, taken at edge 0",
        "vcs cs_source 0 pwl(0 0 50p {vdd})",
        "rcs cs_source cs 500",
        "ra0 cs_source a0 500",
        *[f"ra{bit} 0 a{bit} 500" for bit in (1, 2, 3)],
        "rwe 0 we 500",
        *[f"rd{bit} 0 d{bit} 500" for bit in range(16)],
        "",
        "* Read path of lk_macro, copied from its netlist",
        *macro_elements(macro_text),
        "",
        "* Precharge gates of 16 columns",
        "xload_pre vdd pre_n vddp vdd sg13_lv_pmos w=0.5u l=0.13u m=64",
        "",
        "* Row 1, 16 read gates and their wire",
        "xload_rwl1 0 rwl1 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16",
        "cwire_rwl1 rwl1 0 25.9f",
        "",
        "* Gates of 16 latches on SAE, tails and precharge PMOS",
        "* 16 whole latches moved SAE's half-swing time by under 1 ps at tt and cost a quarter",
        "* of the run.",
        "xload_sae_tail 0 sae 0 0 sg13_lv_nmos w=3u l=0.18u m=16",
        "xload_sae_pre vddp sae vddp vddp sg13_lv_pmos w=0.15u l=0.2u m=64",
        "",
        ".csparam supply = {vdd}",
        "",
        ".control",
        "save v(clk) v(pre_n) v(rwl1) v(sae)",
        f"tran 10p {STOP:g} 0 200p",
        "let half = 0.5*supply",
        *edges,
        *measures,
        "rusage time",
        ".endc",
        ".end",
        "",
    ])


@dataclass(frozen=True)
class ReadTiming:
    """Crossings of PRE_N, RWL and SAE at 10, 50 and 90% after their CLK edges, in seconds."""

    crossings: dict  # edge name -> (time at 10%, 50%, 90% of the swing)

    def at(self, edge, share=0.5):
        return self.crossings[edge][SHARES.index(share)]

    @property
    def development(self):
        """RWL at half swing to SAE at half swing."""
        return CYCLE + self.at("sae_rise") - self.at("rwl_rise")


def parse(log):
    """ReadTiming from a timing run's output; fail on a missing, repeated, unreadable or disordered figure."""
    figures = {}
    for line in log.splitlines():
        if not line.startswith("fig "):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise TimingError(f"unreadable figure line '{line.strip()}'")
        name, text = match.groups()
        if name in figures:
            raise TimingError(f"figure {name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise TimingError(f"unreadable figure line '{line.strip()}'") from None
        if not math.isfinite(value):
            raise TimingError(f"figure {name} is not finite")
        figures[name] = value
    missing = [name for name in required_figures() if name not in figures]
    if missing:
        raise TimingError(f"no figure {', '.join(missing)}")

    crossings = {}
    for edge, _, _, rising in EDGES:
        times = tuple(figures[figure_name(edge, share)] * 1e-9 for share in SHARES)
        if not all(0 < time < 2 * CYCLE for time in times):
            raise TimingError(f"{edge} lies outside two cycles after its edge: "
                              + ", ".join(f"{time * 1e9:.3f} ns" for time in times))
        # A rising edge crosses 10% first, a falling edge 90% first
        ordered = times if rising else times[::-1]
        if not all(later > earlier for earlier, later in zip(ordered, ordered[1:])):
            raise TimingError(f"{edge} crossings out of order")
        crossings[edge] = times
    timing = ReadTiming(crossings)
    if timing.development <= 0:
        raise TimingError("SAE rises before RWL")
    return timing
