"""Model bench: block runs, mismatch runs, the model and the access slice's read."""

import csv
import json
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

from measure import access
from measure.pair import is_extracted
from measure.wrdata import TableError, crossings, extracted_name, fail, read_table
from model import lilkeep

ROOT = Path(__file__).resolve().parent.parent
ACCESS_DECK = ROOT / "benches" / "access.sp"
MACRO = ROOT / "circuits" / "lk_macro.spice"
MARGIN_REFERENCE = ROOT / "model" / "margin_bench.csv"
ACCESS_TABLE = "access.txt"
WAVEFORMS = "read_waveforms.txt"
RESULTS = "model.json"
FIGURE = re.compile(r"^fig (\w+) = (\S+)\s*$")

# Row 0 of the column deck's tile: column 0 reads 0, column 1 reads 1
STORED = {(0, 0): 0, (1, 0): 1, (2, 0): 0, (3, 0): 0, (0, 1): 1, (1, 1): 0, (2, 1): 0, (3, 1): 0}
PAIR_CELL = (1, 2)

# RBL levels of the capacitance probes, as shares of VDD
CAP_LEVELS = (0.05, 0.3, 0.55, 0.8, 1.05)

# Latch trials, as shares of VDD from the model's RBL at sense toward a larger difference
# Sixteen latches kick VREF through its 5 kOhm by a few hundred millivolts as SAE rises, so
# the trials stay near the levels that the column reaches.
LOW_STEPS = (0.02, 0.0, -0.02, -0.04)
HIGH_STEPS = (-0.02, 0.0, -0.04, -0.06)
TRIAL_FLOOR = 0.04
TRIP_ROUNDS = 10

# Shares of VDD at which the sequencer run times SAE, for the latch runs' SAE
SAE_SHARES = (0.1, 0.3, 0.5, 0.7, 0.9, 0.95)

# Levels of each axis of the cell run's grid
CELL_POINTS = 37

# Wire of one cell on RWL, from the extracted tile
RWL_WIRE_FF = 1.62

# Latches on one VREF in the macro, and DOUT's load there and in the access bench
LATCHES = 16
DOUT_LOAD_FF = 20

# Mismatch runs
# Each deck holds its samples as instances with their own draws, under a named seed.
SEEDS = {"read_stack": 3101, "latch_offset": 3102}
STACK_SAMPLES = 64
OFFSET_SAMPLES = 40
STACK_LEVELS = 10
STACK_LOWEST_SHARE = 0.2
OFFSET_SPAN_MV = 256
OFFSET_ROUNDS = 10

# Periphery of lk_macro that times a read, taken from the macro as it stands
PERIPHERY = ("Xswitch", "Ciso_early", "Ciso_late", "Xctrl", "Xfire_ren", "Xfire_sae", "Cclk_fire", "Cren_window",
             "Csae_window", "Cren_fire", "Csae", "Cpre_n", "Xclamp_wen", "Xclamp_ren", "Cwen", "Cren",
             "Xclamp_a0", "Xclamp_a1", "Xclamp_a2", "Xclamp_a3", "Ca_q0", "Ca_q1", "Ca_q2", "Ca_q3",
             "Xclamp_wde", "Cwde", "Xdecoder", "Cwire_rwl15")

# Sources of the access bench that the sequencer run shares
ACCESS_SOURCES = ("Vdd", "Vref", "Rref", "Vclk", "Rclk", "Rsleep", "Vrst", "Rrst", "Vcs", "Rcs", "Vrow",
                  "Ra0", "Ra1", "Ra2", "Ra3")

# Columns that the model bench adds to the access bench's table
CTRL_METER = "i(v.xmacro.vmeter_ctrl)"
ACCESS_EXTRAS = (CTRL_METER, "v(vref)", "v(xmacro.pre_n)", "v(xmacro.ren)", "v(xmacro.xsense0.tail)",
                 "v(xmacro.xsense0.di_set)", "v(xmacro.xsense0.di_reset)",
                 *(f"v(xmacro.rbl{bit})" for bit in range(access.BITS)))


class RunError(RuntimeError):
    """A simulation that failed or left a figure out."""


# Netlist text
def statements(text):
    """Element and dot lines of a netlist as (first word, text), continuation lines joined."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise RunError("a continuation line opens the netlist")
            found[-1] = (found[-1][0], found[-1][1] + "\n" + line)
        else:
            found.append((stripped.split()[0], line))
    return found


def pick(found, names, where):
    """The statement of each name, which must occur exactly once."""
    picked = []
    for name in names:
        texts = [text for word, text in found if word.lower() == name.lower()]
        if len(texts) != 1:
            raise RunError(f"{where}: {len(texts)} statements named {name}, expected 1")
        picked.append(texts[0])
    return picked


def macro_body(text):
    """Lines of lk_macro between its .subckt and .ends lines."""
    match = re.search(r"^\.subckt\s+lk_macro\b.*?$(.*?)^\.ends\b", text, re.S | re.M | re.I)
    if not match:
        raise RunError(f"{MACRO}: no lk_macro subcircuit")
    body = match.group(1).splitlines()
    # Drop the port list's continuation lines
    while body and (not body[0].strip() or body[0].lstrip().startswith("+")):
        body.pop(0)
    return "\n".join(body)


def metered_macro(text):
    """lk_macro with a 0 V meter between VDDP and lk_ctrl's supply pin."""
    pattern = re.compile(r"(\s)VDDP(\s+VSS\s+lk_ctrl\s*)$", re.M)
    if len(pattern.findall(text)) != 1:
        raise RunError(f"{MACRO}: lk_ctrl's supply pin VDDP not found exactly once")
    text = pattern.sub(r"\1vddp_ctrl\2", text)
    ends = re.compile(r"^\.ends\s+lk_macro\b", re.M | re.I)
    if len(ends.findall(text)) != 1:
        raise RunError(f"{MACRO}: no single .ends lk_macro")
    return ends.sub("* Meter of the sequencer's supply\nVmeter_ctrl VDDP vddp_ctrl 0\n\n.ends lk_macro", text)


def mismatch_header(text, seed):
    """The run's header with the kit's mismatch section of its MOS models and a seed of its own."""
    lines = text.splitlines()
    mos = [index for index, line in enumerate(lines)
           if re.match(r"\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+\s*$", line.strip(), re.I)]
    seeds = [index for index, line in enumerate(lines) if re.match(r"\.option\b.*\bseed=\d+", line.strip(), re.I)]
    if len(mos) != 1 or len(seeds) != 1:
        raise RunError("the header has no single cornerMOSlv.lib section or no single seed option")
    line = lines[mos[0]].rstrip()
    if not line.endswith("_mismatch"):
        lines[mos[0]] = line + "_mismatch"
    lines[seeds[0]] = re.sub(r"\bseed=\d+", f"seed={seed}", lines[seeds[0]])
    return "\n".join(lines) + "\n"


def delay_lines(delays):
    """Control lines that compute each delay and print it as a figure."""
    lets = [f"let {name} = ({later} - {earlier})/1{unit}" for name, later, earlier, unit in delays]
    echoes = [f'echo "fig {name} = $&{name}"' for name, *_ in delays]
    return "\n".join(lets + echoes)


def sae_points(sae_shape_ps):
    """SAE through the sequencer's crossings, from 0 V before the first to VDD after the last."""
    times = list(sae_shape_ps)
    if len(times) != len(SAE_SHARES) or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise RunError(f"SAE's crossings {times} do not rise through {SAE_SHARES}")
    start = times[0] - SAE_SHARES[0] * (times[1] - times[0]) / (SAE_SHARES[1] - SAE_SHARES[0])
    stop = times[-1] + (1 - SAE_SHARES[-1]) * (times[-1] - times[-2]) / (SAE_SHARES[-1] - SAE_SHARES[-2])
    points = [(start, 0.0), *zip(times, SAE_SHARES), (stop, 1.0)]
    return " ".join(f"{{t_sae {time:+.3f}p}} {{{share:g}*vdd}}" for time, share in points), start


# Decks
# Delays that the sequencer run prints, as (name, later event, earlier event, unit)
SEQUENCER_DELAYS = (
    ("pre_ns", "t_pre", "t_edge0", "n"),
    ("ren_ns", "t_ren_fire", "t_edge1", "n"),
    ("clamp_ns", "t_ren", "t_ren_fire", "n"),
    ("decoder_ns", "t_rwl", "t_ren", "n"),
    ("rwl_ns", "t_rwl", "t_edge1", "n"),
    ("sae_ns", "t_sae", "t_edge2", "n"),
    ("sae_start_ns", "t_sae_low", "t_edge2", "n"),
    ("sae_rise_ps", "t_sae_high", "t_sae_low", "p"),
    ("rwl_rise_ps", "t_rwl_high", "t_rwl_low", "p"),
    ("tclk_ns", "t_edge2", "t_edge1", "n"),
)


def sequencer_deck(header, netlist, macro_text, access_text):
    """lk_macro's read periphery from the CLK pin to RWL15 and SAE, with real latches, precharge and cells as loads."""
    periphery = pick(statements(macro_body(macro_text)), PERIPHERY, MACRO.name)
    deck = statements(access_text)
    params = [text for word, text in deck if word.lower() == ".param"]
    if not params:
        raise RunError(f"{ACCESS_DECK.name}: no .param lines")
    sources = pick(deck, ACCESS_SOURCES, ACCESS_DECK.name)
    solver = [text for word, text in deck if word.lower() == ".option"]
    if len(solver) != 1:
        raise RunError(f"{ACCESS_DECK.name}: {len(solver)} .option lines, expected 1")
    senses = [f"xsense{bit} VDDP VREF SAE ISO_LATE dout{bit} VDDP VDD VSS lk_sense\n"
              f"cdout{bit} dout{bit} VSS {DOUT_LOAD_FF}f" for bit in range(LATCHES)]
    precharges = [f"xpre{quarter} PRE_N VDDP VDDP VDD lk_precharge" for quarter in range(4 * LATCHES)]
    cells = [f"xcell{column} WWL15 RWL15 VSS VSS VDDP VDD VSS lk_cell" for column in range(LATCHES)]
    return f"""Lilkeep model sequencer timing
.include {header}
.include {netlist}
{chr(10).join(params)}
.param read_edge = {{first_edge + {access.READS[0][0]}*access}}
.param t_stop = {{read_edge + 2*tclk + 1.5n}}

* Clock, reset, supply and reference as the access bench drives them, and reads of row 15
* The read is timed at the access of the access bench's first read, since the late
* isolation of the address clamps may not have fallen by the first access at slow corners.
{chr(10).join(sources)}
vss VSS 0 0
rwe WE 0 500
{chr(10).join(f"rd{bit} D{bit} 0 500" for bit in range(16))}

* Read periphery of lk_macro
{chr(10).join(periphery)}

* Sense latches on SAE, reading 1
{chr(10).join(senses)}

* Precharge quarters on PRE_N
{chr(10).join(precharges)}

* Row 15's cells on RWL15, and the tile's wire of its four
{chr(10).join(cells)}
cwire_tile_rwl15 RWL15 VSS {4 * RWL_WIRE_FF:.2f}f

{solver[0]}
.csparam supply = {{vdd}}
.csparam t_stop = {{t_stop}}
.csparam edge0_from = {{read_edge - 0.25*tclk}}
.csparam edge1_from = {{read_edge + 0.75*tclk}}
.csparam edge2_from = {{read_edge + 1.75*tclk}}

.control
save v(clk) v(pre_n) v(ren_fire) v(ren) v(rwl15) v(sae)
tran 10p $&t_stop 0 100p
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* Times from the CLK pin
meas tran t_edge0 when v(clk)=$&half rise=1 from=$&edge0_from
meas tran t_edge1 when v(clk)=$&half rise=1 from=$&edge1_from
meas tran t_edge2 when v(clk)=$&half rise=1 from=$&edge2_from
meas tran t_pre when v(pre_n)=$&half rise=1 from=$&edge0_from
meas tran t_ren_fire when v(ren_fire)=$&half rise=1 from=$&edge1_from
meas tran t_ren when v(ren)=$&half rise=1 from=$&edge1_from
meas tran t_rwl when v(rwl15)=$&half rise=1 from=$&edge1_from
meas tran t_sae when v(sae)=$&half rise=1 from=$&edge2_from
meas tran t_sae_low when v(sae)=$&low rise=1 from=$&edge2_from
meas tran t_sae_high when v(sae)=$&high rise=1 from=$&edge2_from
meas tran t_rwl_low when v(rwl15)=$&low rise=1 from=$&edge1_from
meas tran t_rwl_high when v(rwl15)=$&high rise=1 from=$&edge1_from
{delay_lines(SEQUENCER_DELAYS)}

* SAE's shape, each share's crossing from SAE at VDD/2
let index = 0
foreach share {" ".join(f"{share:g}" for share in SAE_SHARES)}
  let level = $share*supply
  meas tran t_share when v(sae)=$&level rise=1 from=$&edge2_from
  let sae_shape = (t_share - t_sae)/1p
  echo "fig sae_shape_$&index = $&sae_shape"
  let index = index + 1
end
rusage time
.endc
.end
"""


def storage_sources(stored, pair_cell=None):
    """Sources holding every storage node of the tile, with the pair cell's nodes on two meters."""
    lines = []
    for row in range(4):
        for column in range(4):
            value = stored.get((row, column), 1)
            for node in ("q1", "q2", "qn1", "qn2"):
                target = f"xtile.xr{row}c{column}.{node}"
                if (row, column) == pair_cell:
                    side = "qn" if node.startswith("qn") else "q"
                    lines.append(f"vmeter_{node} pair_{side} {target} 0")
                    continue
                high = (value == 1) != node.startswith("qn")
                lines.append(f"vhold_r{row}c{column}_{node} {target} 0 {'{vdd}' if high else '0'}")
    return lines


def column_deck(header, netlist):
    """Columns 0 and 1 of the tile on the rest of their column, for read current, leakage and capacitance."""
    top = 1.1
    step = 1 / 20
    levels = " ".join(f"{share:g}" for share in CAP_LEVELS)
    lines = [
        "Lilkeep model read column",
        f".include {header}",
        f".include {netlist}",
        ".option rshunt=1e12",
        "",
        "* Supply, reference and idle lines",
        "vdd vdd 0 {vdd}",
        "vref vref 0 {0.65*vdd}",
        "vpre pre_n 0 {vdd}",
        "vrwl0 rwl0 0 {vdd}",
        "vsae sae 0 0",
        *[f"rrwl{row} rwl{row} 0 500" for row in (1, 2, 3)],
        *[f"rwwl{row} wwl{row} 0 500" for row in range(4)],
        *[f"rbl{column} bl{column} 0 500" for column in range(4)],
        *[f"rblb{column} blb{column} 0 500" for column in range(4)],
        "",
        "* RBL0 and RBL1 on one swept source, each through its meter",
        "vsweep sweep 0 {vdd}",
        "vmeter0 sweep rbl0 0",
        "vmeter1 sweep rbl1 0",
        "vrbl2 rbl2 0 {vdd}",
        "vrbl3 rbl3 0 {vdd}",
        "",
        "* Tile and the rest of each column, as the margin bench builds them",
        "xtile wwl0 wwl1 wwl2 wwl3 rwl0 rwl1 rwl2 rwl3 bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3",
        "+ rbl0 rbl1 rbl2 rbl3 pre_n vdd vdd 0 lk_tile",
    ]
    for column in (0, 1):
        lines += [
            f"xrest{column} rbl{column} 0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=12",
            *[f"xpre{column}{part} pre_n rbl{column} vdd vdd lk_precharge" for part in "abc"],
            f"crest{column} rbl{column} 0 11.3f",
            f"xsense{column} rbl{column} vref sae 0 dout{column} vdd vdd 0 lk_sense",
            f"cdout{column} dout{column} 0 10f",
        ]
    lines += [
        "",
        "* A lone latch input for its own capacitance",
        "vlatch latch_in 0 {vdd}",
        "xprobe latch_in vref sae 0 probe_out vdd vdd 0 lk_sense",
        "cprobe probe_out 0 10f",
        "",
        "* Stored data, and the pair cell on its two meters",
        "vpair_q pair_q 0 {vdd}",
        "vpair_qn pair_qn 0 0",
        *storage_sources(STORED, PAIR_CELL),
        "",
        ".csparam supply = {vdd}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "let w = 2*pi*1e7",
        "",
        "* Read current and leakage, RWL0 high and low",
        f"let top = {top}*supply",
        f"let step = {step:.6f}*supply",
        "dc vsweep 0 $&top $&step",
        "wrdata column_on.txt i(vmeter0) i(vmeter1)",
        "alter vrwl0 dc = 0",
        "dc vsweep 0 $&top $&step",
        "wrdata column_off.txt i(vmeter0) i(vmeter1)",
        "",
        "* Read current against the wordline level, RBL at VDD",
        "alter vsweep dc = $&supply",
        "dc vrwl0 0 $&supply $&step",
        "wrdata column_wordline.txt i(vmeter0)",
        "alter vrwl0 dc = 0",
        "",
        "* Capacitance of each RBL and of a latch input, RWL0 low",
        "setplot const",
        "alter vsweep ac = 1",
        "alter vlatch ac = 1",
        "let index = 0",
        f"foreach share {levels}",
        "  let level = $share*supply",
        "  alter vsweep dc = $&level",
        "  alter vlatch dc = $&level",
        "  ac lin 1 1e7 1e7",
        "  let cap0 = imag(i(vmeter0))/w/1f",
        "  let cap1 = imag(i(vmeter1))/w/1f",
        "  let latch = -imag(i(vlatch))/w/1f",
        "  echo \"fig cap_level_$&index = $&level\"",
        "  echo \"fig cap0_$&index = $&cap0\"",
        "  echo \"fig cap1_$&index = $&cap1\"",
        "  echo \"fig latch_cap_$&index = $&latch\"",
        "  setplot const",
        "  let index = index + 1",
        "end",
        "alter vsweep ac = 0",
        "alter vlatch ac = 0",
        "alter vsweep dc = $&supply",
        "",
        "* Coupling of PRE_N and RWL0 to RBL0",
        "alter vpre ac = 1",
        "ac lin 1 1e7 1e7",
        "let pre = -imag(i(vmeter0))/w/1f",
        "echo \"fig pre_coupling_ff = $&pre\"",
        "alter vpre ac = 0",
        "alter vrwl0 ac = 1",
        "ac lin 1 1e7 1e7",
        "let rwl = -imag(i(vmeter0))/w/1f",
        "echo \"fig rwl_coupling_ff = $&rwl\"",
        "alter vrwl0 ac = 0",
        "",
        "* Pair capacitances of the cell that holds 1",
        "alter vpair_q ac = 1",
        "ac lin 1 1e7 1e7",
        "let node = imag(i(vmeter_q1))/w/1f",
        "let coupling = -imag(i(vmeter_qn1))/w/1f",
        "echo \"fig node_cap_ff = $&node\"",
        "echo \"fig coupling_cap_ff = $&coupling\"",
        "alter vpair_q ac = 0",
        "alter vpair_qn ac = 1",
        "ac lin 1 1e7 1e7",
        "let opposite = imag(i(vmeter_qn1))/w/1f",
        "echo \"fig opposite_cap_ff = $&opposite\"",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def reference_sources(access_text, macro_text, group):
    """The access bench's VREF source and resistor and the macro's VREF capacitor, renamed for one group."""
    source, resistor = pick(statements(access_text), ("Vref", "Rref"), ACCESS_DECK.name)
    capacitor, = pick(statements(macro_body(macro_text)), ("XCvref",), MACRO.name)
    renames = {"vref": f"vref_{group}", "vref_source": f"vref_{group}_source", "rref": f"rref_{group}",
               "xcvref": f"xcvref_{group}", "vss": "0"}
    texts = []
    for text in (source, resistor, capacitor):
        words = [renames.get(word.lower(), word) for word in text.split()]
        if words[0].lower() not in (f"vref_{group}", f"rref_{group}", f"xcvref_{group}"):
            raise RunError(f"unexpected reference line '{text.strip()}'")
        texts.append(" ".join(words))
    return texts


def pass_gate(name, source, target, gate="open"):
    """A kit transmission gate that connects source to target while its gate is high."""
    return [f"xpass_n_{name} {source} {gate} {target} 0 sg13_lv_nmos w=1u l=0.13u",
            f"xpass_p_{name} {source} {gate}_n {target} vdd sg13_lv_pmos w=1u l=0.13u"]


def bitline_sources(develop_ns, start_ps):
    """Parameters and gate drives that precharge RBL, then set it to its level for develop_ns before SAE.

    The latch's tail follows RBL down from the precharge, as it does in a read, rather than
    starting from its operating point with RBL already low, which kicks VREF far harder.
    """
    return f"""\
.param develop = {develop_ns:.4f}n
.param t_sae = {{develop + 0.7n}}
.param t_open = {{t_sae {start_ps:+.3f}p - 0.2n}}
.param t_release = {{t_open - develop}}

* Precharge until the read starts, then pass gates that hold RBL at its level until 0.2 ns
* before SAE starts
vpre pre_n 0 pwl(0 0 {{t_release}} 0 {{t_release + 50p}} {{vdd}})
vopen open 0 pwl(0 0 {{t_release + 50p}} 0 {{t_release + 100p}} {{vdd}} {{t_open}} {{vdd}} {{t_open + 50p}} 0)
vopen_n open_n 0 pwl(0 {{vdd}} {{t_release + 50p}} {{vdd}} {{t_release + 100p}} 0 {{t_open}} 0 {{t_open + 50p}} {{vdd}})"""


def trial_levels(rbl_low, rbl_high, vdd):
    """RBL levels of the latch trials of each side, the second at the model's own level where it can be."""
    base_low = max(rbl_low, TRIAL_FLOOR * vdd)
    base_high = min(rbl_high, vdd)
    return [base_low + step * vdd for step in LOW_STEPS], [base_high + step * vdd for step in HIGH_STEPS]


def latch_deck(header, netlist, access_text, macro_text, float_cap_ff, sae_shape_ps, develop_ns, low_trials,
               high_trials):
    """Two groups of 16 latches on VREFs of their own, one reading low and one high, RBL set through pass gates.

    The trials set all 16 latches of a side to each of its levels. The trip search then moves
    latch 0 of each side while the other 15 stay at the side's second level.
    """
    if len(low_trials) != len(LOW_STEPS) or len(high_trials) != len(HIGH_STEPS):
        raise RunError("the latch run needs one level per trial on each side")
    low_levels = " ".join(f"{level:.6f}" for level in low_trials)
    high_levels = " ".join(f"{level:.6f}" for level in high_trials)
    sae, start = sae_points(sae_shape_ps)

    # Latch 0 of each group is the probe, on a level of its own
    groups = []
    for group, state in (("low", ("{vdd}", "0")), ("high", ("0", "{vdd}"))):
        lines = [f"* Group {group}", *reference_sources(access_text, macro_text, group),
                 f"vlevel_{group} level_{group} 0 {{0.65*vdd}}", f"vprobe_{group} probe_{group} 0 {{0.65*vdd}}"]
        for number in range(LATCHES):
            name = f"{group}{number}"
            source = f"probe_{group}" if number == 0 else f"level_{group}"
            lines += [f"xpre_{name} pre_n rbl_{name} vdd vdd lk_precharge", *pass_gate(name, source, f"rbl_{name}"),
                      f"crbl_{name} rbl_{name} 0 {float_cap_ff:.3f}f",
                      f"xsense_{name} rbl_{name} vref_{group} sae 0 dout_{name} vdd vdd 0 lk_sense",
                      f"cdout_{name} dout_{name} 0 {DOUT_LOAD_FF}f",
                      f".ic v(xsense_{name}.q)={state[0]} v(xsense_{name}.qb)={state[1]}"]
        groups.append("\n".join(lines))

    return f"""Lilkeep model sense latch
.include {header}
.include {netlist}
{bitline_sources(develop_ns, start)}
.param t_stop = {{t_sae + 1.5n}}

vdd vdd 0 {{vdd}}

* SAE as the sequencer drives it
vsae sae 0 pwl(0 0 {sae})

* Latches, each RBL floating on the column less the latch's own input
* The low group starts set and the high one reset, so each output moves.
{(chr(10) * 2).join(groups)}

.csparam supply = {{vdd}}
.csparam t_stop = {{t_stop}}
.csparam t_sae = {{t_sae}}
.csparam t_start = {{t_sae {sae_shape_ps[0]:+.3f}p}}

.control
save v(sae) v(rbl_low0) v(rbl_high0) v(vref_low) v(vref_high) v(dout_low0) v(dout_high0)
save v(xsense_low0.set_n) v(xsense_low0.reset_n) v(xsense_high0.set_n) v(xsense_high0.reset_n)
setplot const
let half = 0.5*supply
let t_judge = t_sae + 0.9n

* Decision and output delays at four differences a side
compose low_levels values {low_levels}
compose high_levels values {high_levels}
let index = 0
repeat 4
  setplot const
  let low_level = low_levels[index]
  let high_level = high_levels[index]
  alter vlevel_low dc = $&low_level
  alter vprobe_low dc = $&low_level
  alter vlevel_high dc = $&high_level
  alter vprobe_high dc = $&high_level
  tran 5p $&t_stop 0 20p
  meas tran sae_half when v(sae)=$&half rise=1
  meas tran rbl_low_start find v(rbl_low0) at=$&t_start
  meas tran rbl_high_start find v(rbl_high0) at=$&t_start
  meas tran vref_low_start find v(vref_low) at=$&t_start
  meas tran vref_high_start find v(vref_high) at=$&t_start
  meas tran low_decided when v(xsense_low0.reset_n)=$&half fall=1
  meas tran low_out when v(dout_low0)=$&half fall=1
  meas tran high_decided when v(xsense_high0.set_n)=$&half fall=1
  meas tran high_out when v(dout_high0)=$&half rise=1
  let low_difference = vref_low_start - rbl_low_start
  let high_difference = rbl_high_start - vref_high_start
  let low_decision = (low_decided - sae_half)/1p
  let low_output = (low_out - low_decided)/1p
  let high_decision = (high_decided - sae_half)/1p
  let high_output = (high_out - high_decided)/1p
  echo "fig low_difference_$&index = $&low_difference"
  echo "fig low_decision_$&index = $&low_decision"
  echo "fig low_output_$&index = $&low_output"
  echo "fig high_difference_$&index = $&high_difference"
  echo "fig high_decision_$&index = $&high_decision"
  echo "fig high_output_$&index = $&high_output"
  setplot const
  let index = index + 1
end

* Trip point of each probe, halved {TRIP_ROUNDS} times between 0 V and VDD
* The other 15 latches of each side stay at the side's second level.
setplot const
let neighbour_low = low_levels[1]
let neighbour_high = high_levels[1]
alter vlevel_low dc = $&neighbour_low
alter vlevel_high dc = $&neighbour_high
let lo = vector(2)*0
let hi = vector(2)*0 + supply
let ups = vector(2)*0
let downs = vector(2)*0
let shift = vector(2)*0
repeat {TRIP_ROUNDS}
  setplot const
  let trial = (lo + hi)/2
  let trial_low = trial[0]
  let trial_high = trial[1]
  alter vprobe_low dc = $&trial_low
  alter vprobe_high dc = $&trial_high
  tran 5p $&t_stop 0 20p
  meas tran low_set find v(xsense_low0.set_n) at=$&t_judge
  meas tran low_reset find v(xsense_low0.reset_n) at=$&t_judge
  meas tran low_rbl find v(rbl_low0) at=$&t_start
  meas tran low_vref find v(vref_low) at=$&t_start
  meas tran high_set find v(xsense_high0.set_n) at=$&t_judge
  meas tran high_reset find v(xsense_high0.reset_n) at=$&t_judge
  meas tran high_rbl find v(rbl_high0) at=$&t_start
  meas tran high_vref find v(vref_high) at=$&t_start
  let low_decided = low_set lt low_reset
  let high_decided = high_set lt high_reset
  let low_input = low_rbl - low_vref
  let high_input = high_rbl - high_vref
  set decided = ( $&low_decided $&high_decided )
  set inputs = ( $&low_input $&high_input )
  setplot const
  let index = 0
  foreach high $decided
    if $high
      let hi[index] = trial[index]
      let ups[index] = ups[index] + 1
    else
      let lo[index] = trial[index]
      let downs[index] = downs[index] + 1
    end
    let index = index + 1
  end
  let index = 0
  foreach input $inputs
    let shift[index] = $input - (trial[index] - 0.65*supply)
    let index = index + 1
  end
end
setplot const
let offsets = ((lo + hi)/2 - 0.65*supply + shift)/1m
let offset_low = offsets[0]
let offset_high = offsets[1]
let low_ups = ups[0]
let low_downs = downs[0]
let high_ups = ups[1]
let high_downs = downs[1]
echo "fig offset_low_mv = $&offset_low"
echo "fig offset_high_mv = $&offset_high"
echo "fig trip_low_ups = $&low_ups"
echo "fig trip_low_downs = $&low_downs"
echo "fig trip_high_ups = $&high_ups"
echo "fig trip_high_downs = $&high_downs"
rusage time
.endc
.end
"""


def stack_deck(header, netlist):
    """Cells holding 0, each read port on its own meter, RWL high and low, RBL swept."""
    cells = []
    for number in range(STACK_SAMPLES):
        cells += [f"xcell{number} 0 rwl 0 0 rbl{number} vdd 0 lk_cell",
                  f"vmeter{number} sweep rbl{number} 0",
                  *(f"vhold{number}_{node} xcell{number}.{node} 0 {level}"
                    for node, level in (("q1", "0"), ("q2", "0"), ("qn1", "{vdd}"), ("qn2", "{vdd}")))]
    meters = " ".join(f"i(vmeter{number})" for number in range(STACK_SAMPLES))
    return f"""Lilkeep model read stack mismatch
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vrwl rwl 0 {{vdd}}
vsweep sweep 0 {{vdd}}

* Cells held at 0, so that each read port conducts, each with its own draw
{chr(10).join(cells)}

.csparam supply = {{vdd}}

.control
set wr_singlescale
set wr_vecnames
let step = supply/{STACK_LEVELS}
let top = supply + step/2
dc vsweep 0 $&top $&step
wrdata stack_on.txt {meters}
alter vrwl dc = 0
dc vsweep 0 $&top $&step
wrdata stack_off.txt {meters}
rusage time
.endc
.end
"""


def offset_deck(header, netlist, float_cap_ff, sae_shape_ps, develop_ns, center_mv):
    """Latches with their own draws, each trip point found by halving around center_mv.

    Each latch's VREF floats on a capacitor of its own like its RBL, so that the kicks of its
    two inputs match and the latches do not kick one another.
    """
    sae, start = sae_points(sae_shape_ps)
    latches = []
    for number in range(OFFSET_SAMPLES):
        latches += [f"vlevel{number} level{number} 0 {{0.65*vdd}}",
                    f"xpre{number} pre_n rbl{number} vdd vdd lk_precharge",
                    *pass_gate(str(number), f"level{number}", f"rbl{number}"),
                    *pass_gate(f"ref{number}", "vref", f"vref{number}", "hold"),
                    f"crbl{number} rbl{number} 0 {float_cap_ff:.3f}f",
                    f"cref{number} vref{number} 0 {float_cap_ff:.3f}f",
                    f"xsense{number} rbl{number} vref{number} sae 0 dout{number} vdd vdd 0 lk_sense",
                    f"cdout{number} dout{number} 0 {DOUT_LOAD_FF}f"]
    numbers = " ".join(str(number) for number in range(OFFSET_SAMPLES))
    saves = " ".join(f"v(rbl{number}) v(vref{number}) v(xsense{number}.set_n) v(xsense{number}.reset_n)"
                     for number in range(OFFSET_SAMPLES))
    return f"""Lilkeep model latch offset mismatch
.include {header}
.include {netlist}
{bitline_sources(develop_ns, start)}
.param t_stop = {{t_sae + 1.5n}}

vdd vdd 0 {{vdd}}

* Reference, held on each latch's capacitor until RBL is let go
vref vref 0 {{0.65*vdd}}
vhold hold 0 pwl(0 {{vdd}} {{t_open}} {{vdd}} {{t_open + 50p}} 0)
vhold_n hold_n 0 pwl(0 0 {{t_open}} 0 {{t_open + 50p}} {{vdd}})

* SAE as the sequencer drives it
vsae sae 0 pwl(0 0 {sae})

* Latches, each with its own draw
{chr(10).join(latches)}

.csparam supply = {{vdd}}
.csparam t_stop = {{t_stop}}
.csparam t_sae = {{t_sae}}
.csparam t_start = {{t_sae {sae_shape_ps[0]:+.3f}p}}

.control
save {saves}
setplot const
let t_judge = t_sae + 0.9n
let center = 0.65*supply + {center_mv:.4f}m
let lo = vector({OFFSET_SAMPLES})*0 + center - {OFFSET_SPAN_MV}m
let hi = vector({OFFSET_SAMPLES})*0 + center + {OFFSET_SPAN_MV}m
let ups = vector({OFFSET_SAMPLES})*0
let downs = vector({OFFSET_SAMPLES})*0
let shift = vector({OFFSET_SAMPLES})*0

* Halve every latch's interval at once
repeat {OFFSET_ROUNDS}
  setplot const
  let trial = (lo + hi)/2
  foreach number {numbers}
    let level = trial[$number]
    alter vlevel{{$number}} dc = $&level
  end
  tran 5p $&t_stop 0 20p
  set decided = ( )
  set started = ( )
  foreach number {numbers}
    meas tran set_end find v(xsense{{$number}}.set_n) at=$&t_judge
    meas tran reset_end find v(xsense{{$number}}.reset_n) at=$&t_judge
    meas tran rbl_start find v(rbl{{$number}}) at=$&t_start
    meas tran vref_start find v(vref{{$number}}) at=$&t_start
    let decided_high = set_end lt reset_end
    let input = rbl_start - vref_start
    set decided = ( $decided $&decided_high )
    set started = ( $started $&input )
  end
  setplot const
  let index = 0
  foreach high $decided
    if $high
      let hi[index] = trial[index]
      let ups[index] = ups[index] + 1
    else
      let lo[index] = trial[index]
      let downs[index] = downs[index] + 1
    end
    let index = index + 1
  end
  let index = 0
  foreach input $started
    let shift[index] = $input - (trial[index] - 0.65*supply)
    let index = index + 1
  end
end

* Each trip point as RBL less VREF as SAE starts
setplot const
let offsets = ((lo + hi)/2 - 0.65*supply + shift)/1m
foreach number {numbers}
  let offset = offsets[$number]
  let up = ups[$number]
  let down = downs[$number]
  echo "fig offset_$number = $&offset"
  echo "fig ups_$number = $&up"
  echo "fig downs_$number = $&down"
end
rusage time
.endc
.end
"""


def cell_deck(header, netlist, vdd):
    """One cell with q1 = q2 and qn1 = qn2 forced over a grid, for the pair's node currents."""
    low = -0.4
    high = vdd + 0.2
    step = (high - low) / (CELL_POINTS - 1)
    return f"""Lilkeep model cell pair currents
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
xcell 0 0 0 0 vdd vdd 0 lk_cell
vq q 0 0
vqn qn 0 0
vmeter_q1 q xcell.q1 0
vmeter_q2 q xcell.q2 0
vmeter_qn1 qn xcell.qn1 0
vmeter_qn2 qn xcell.qn2 0

.control
set wr_singlescale
set wr_vecnames
dc vq {low:.6f} {high + step / 2:.6f} {step:.6f} vqn {low:.6f} {high + step / 2:.6f} {step:.6f}
wrdata cell_currents.txt v(q) v(qn) i(vmeter_q1) i(vmeter_qn1)
rusage time
.endc
.end
"""


def read_deck(header, netlist, access_text, macro_text):
    """The access bench's deck with lk_macro's sequencer on a meter and more columns in its table."""
    lines = access_text.splitlines()
    body = "\n".join(lines[1:])
    include = re.compile(r"^\.include\s+\$ROOT/circuits/lk_macro\.spice\s*$", re.M | re.I)
    if len(include.findall(body)) != 1:
        raise RunError(f"{ACCESS_DECK.name}: no single .include of lk_macro")
    body = include.sub(lambda match: metered_macro(macro_text), body)

    # Save and write the model bench's own columns too
    run = re.compile(r"^run\s*$", re.M)
    table = re.compile(rf"^(wrdata {re.escape(ACCESS_TABLE)} .*)$", re.M)
    if len(run.findall(body)) != 1 or len(table.findall(body)) != 1:
        raise RunError(f"{ACCESS_DECK.name}: no single run and wrdata {ACCESS_TABLE} in its control block")
    extras = " ".join(ACCESS_EXTRAS)
    body = run.sub(lambda match: f"save {extras}\nrun", body)
    body = table.sub(lambda match: f"{match.group(1)} {extras}", body)
    return f"Lilkeep model access read\n.include {header}\n.include {netlist}\n{body}\n"


def schematic_tile(text):
    """Deck text with the tile's cell nodes written as the schematic names them."""
    return re.sub(r"(xtile\.xr\d+c\d+)_(qn?[12])\b", r"\1.\2", text)


# Runs
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text, required, rename=None):
    """Run one deck with ngspice -b and return its figures; fail on any error or missing figure."""
    path = folder / f"model_{name}.sp"
    path.write_text(rename(text) if rename else text)
    start = children_cpu()
    print(f"model: {name} run", file=sys.stderr, flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"model_{name}.log").write_text(log)
    cpu = children_cpu() - start
    if result.returncode != 0:
        raise RunError(f"ngspice failed on {path.name} (exit {result.returncode}), see model_{name}.log")
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error", line, re.IGNORECASE) or line.rstrip().endswith("failed!")]
    if errors:
        raise RunError(f"{path.name}: {errors[0]}, see model_{name}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RunError(f"{path.name}: unreadable figure line '{line.strip()}'") from None
    missing = [key for key in required if key not in figures]
    if missing:
        raise RunError(f"{path.name}: no figure {', '.join(missing[:4])}, see model_{name}.log")
    bad = [key for key, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"{path.name}: figure {bad[0]} is not finite")
    print(f"model: {name} run took {cpu:.1f} CPU-s", file=sys.stderr, flush=True)
    return figures, cpu


def read_grid(path, count):
    """A nested DC sweep's table as a square grid of currents into q and qn, in uA."""
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if not lines:
        raise TableError(f"{path}: no such table or no rows")
    header = [name.lower() for name in lines[0]]
    wanted = ["v(q)", "v(qn)", "i(vmeter_q1)", "i(vmeter_qn1)"]
    if any(name not in header for name in wanted):
        raise TableError(f"{path}: missing columns, header is {' '.join(header)}")
    try:
        rows = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError as error:
        raise TableError(f"{path}: {error}") from None
    if rows.shape != (count * count, len(header)) or not np.all(np.isfinite(rows)):
        raise TableError(f"{path}: expected {count * count} finite rows of {len(header)}, got {rows.shape}")
    q, qn, into_q, into_qn = (rows[:, header.index(name)] for name in wanted)
    levels = q[:count]
    # The inner sweep is q, so each block of rows holds one qn level
    if not np.allclose(qn.reshape(count, count)[:, 0], levels, atol=1e-6):
        raise TableError(f"{path}: the two sweeps do not share one grid")
    # A meter's current flows into the cell, so the cell's own current into a node is its negative
    into_q = -into_q.reshape(count, count).T * 1e6
    into_qn = -into_qn.reshape(count, count).T * 1e6
    return lilkeep.CellCurrents(levels, into_q, into_qn)


def column_curves(folder, figures, meter):
    """One RBL's read or leakage curves, capacitance and wordline share, currents out of RBL in uA."""
    on = read_table(folder / "column_on.txt", [f"i({meter})"])
    off = read_table(folder / "column_off.txt", [f"i({meter})"])
    wordline = read_table(folder / "column_wordline.txt", ["i(vmeter0)"])
    if not np.allclose(on["_scale"], off["_scale"]):
        raise TableError("the two column sweeps do not share their levels")

    # Share of the selected port's current against RWL0, from column 0's read with RBL at VDD
    current = wordline["i(vmeter0)"]
    if current[-1] - current[0] <= 0:
        raise TableError("the read current does not grow with the wordline")
    share = (current - current[0]) / (current[-1] - current[0])

    digit = meter[-1]
    cap_level = np.array([figures[f"cap_level_{index}"] for index in range(len(CAP_LEVELS))])
    cap = np.array([figures[f"cap{digit}_{index}"] for index in range(len(CAP_LEVELS))])
    return lilkeep.Column(on["_scale"], on[f"i({meter})"] * 1e6, off[f"i({meter})"] * 1e6, cap_level, cap,
                          wordline["_scale"], share)


def stack_sigmas(on, off, count, vdd):
    """Relative sigmas of one read port's current and leakage from the stack run's two tables.

    Each port's current is taken relative to the mean of all ports at every level. Its scale
    is the mean of that ratio over the levels from STACK_LOWEST_SHARE VDD up, through which
    RBL develops, and the current sigma is the sample sigma of the scales. The leakage sigma
    is the sample sigma of the leakage at the highest level over its mean.
    """
    if count < 2:
        raise TableError("a sigma needs two or more samples")
    names = [f"i(vmeter{number})" for number in range(count)]
    for table in (on, off):
        missing = [name for name in names if name not in table]
        if missing:
            raise TableError(f"the stack table lacks {missing[0]}")
    levels = on["_scale"]
    if len(levels) != len(off["_scale"]) or not np.allclose(levels, off["_scale"]):
        raise TableError("the two stack sweeps do not share their levels")
    used = levels >= STACK_LOWEST_SHARE * vdd - 1e-9
    if not used.any():
        raise TableError(f"no stack level at or above {STACK_LOWEST_SHARE:g} VDD")
    currents = np.array([on[name][used] for name in names])
    mean = currents.mean(axis=0)
    if np.any(mean <= 0):
        raise TableError("the read ports draw no current out of RBL")
    scales = (currents / mean).mean(axis=1)
    top = int(np.argmax(levels))
    leaks = np.array([off[name][top] for name in names])
    if leaks.mean() <= 0:
        raise TableError("the read ports leak no current out of RBL")
    return {"stack_sigma": float(np.std(scales, ddof=1)), "leak_sigma": float(np.std(leaks, ddof=1) / leaks.mean()),
            "stack_current_ua": float(mean[-1] * 1e6), "leak_na": float(leaks.mean() * 1e9)}


def offset_sigma(figures, count):
    """Mean and sample sigma in mV of the offsets that the offset run printed.

    Every latch must have decided both ways during its search, so that its trip point
    lies inside the searched span.
    """
    if count < 2:
        raise RunError("a sigma needs two or more samples")
    offsets = []
    for number in range(count):
        names = (f"offset_{number}", f"ups_{number}", f"downs_{number}")
        if any(name not in figures for name in names):
            raise RunError(f"the offset run printed no {' or '.join(names)}")
        if figures[f"ups_{number}"] < 1 or figures[f"downs_{number}"] < 1:
            raise RunError(f"latch {number} decided one way only, so its trip point is outside the search")
        offsets.append(figures[f"offset_{number}"])
    return float(np.mean(offsets)), float(np.std(offsets, ddof=1))


def slowest_bit(table, edge, value, tclk, vdd, bits=access.BITS):
    """Bit whose DOUT crosses VDD/2 toward value last within four cycles of edge, and its delay."""
    delays = {}
    for bit in range(bits):
        column = f"v(dout{bit})"
        if column not in table:
            raise TableError(f"the read table lacks {column}")
        rising, falling = crossings(table["_scale"], table[column], vdd / 2)
        wanted = [time for time in (rising if value else falling) if edge < time < edge + access.ACCESS_CYCLES * tclk]
        if not wanted:
            raise access.MissingEvent(f"DOUT{bit} never crossed toward {value} after the edge at {edge:g}")
        delays[bit] = wanted[0] - edge
    bit = max(delays, key=delays.get)
    return bit, delays[bit]


def slice_reads(table, vdd):
    """The slowest bit of each of the access bench's reads: value to (bit, read time, edge 2), in s."""
    tclk, first_edge = access.parameters(table)
    reads = {}
    for number, value in access.READS:
        start = first_edge + number * access.ACCESS_CYCLES * tclk
        edge0 = access.clock_edge(table, start, tclk, vdd)
        edge2 = access.clock_edge(table, start + 2 * tclk, tclk, vdd)
        bit, delay = slowest_bit(table, edge0, value, tclk, vdd)
        reads[value] = (bit, delay, edge2 - edge0)
    return reads


def errors_pct(model_ns, model_edge2_ns, read_ns, read_edge2_ns):
    """Error of the model's access against the transistors' in %, whole and after edge 2."""
    if read_ns <= read_edge2_ns or read_ns <= 0:
        raise lilkeep.ModelError(f"a read of {read_ns:g} ns ends before its edge 2 at {read_edge2_ns:g} ns")
    whole = abs(model_ns - read_ns) / read_ns * 100
    after = abs((model_ns - model_edge2_ns) - (read_ns - read_edge2_ns)) / (read_ns - read_edge2_ns) * 100
    return whole, after


def meter_energy(table, name, start, stop, vdd):
    """Energy from VDD of the charge through a meter between two times, positive toward the load."""
    return -access.supply_energy(table, name, start, stop, vdd)


def margin_reference(path=MARGIN_REFERENCE):
    """Rows of the committed table of the margin bench's last run, for comparison only."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    rows = []
    with path.open(newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    for row in csv.DictReader(lines):
        try:
            rows.append({"run": row["run"], "process": row["process"], "vdd": float(row["vdd"]),
                         "temp": float(row["temp"]), "low_sigma_mv": float(row["low_sigma_mv"]),
                         "high_sigma_mv": float(row["high_sigma_mv"])})
        except (KeyError, TypeError, ValueError) as error:
            raise TableError(f"{path}: bad row {row} ({error})") from None
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def write_waveforms(table, reads, path):
    """CLK, RWL15, SAE, VREF and the slowest bit's RBL and DOUT of each read, for the datasheet."""
    columns = {"v(clk)": table["v(clk)"], "v(rwl15)": table[access.RWL], "v(sae)": table[access.SAE],
               "v(vref)": table["v(vref)"]}
    for value, (bit, *_) in sorted(reads.items()):
        columns[f"v(rbl_read{value})"] = table[f"v(xmacro.rbl{bit})"]
        columns[f"v(dout_read{value})"] = table[f"v(dout{bit})"]
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for index, time in enumerate(table["_scale"]):
            handle.write(" ".join(f"{value:.6e}" for value in [time, *(columns[name][index] for name in names)]) + "\n")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    names = ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if not folder or any(name not in os.environ for name in names):
        fail("run under signoff: SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER and SIGNOFF_NETLIST "
             "must be set")
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    skip_read = os.environ.get("SIGNOFF_TRANSISTOR_READ", "1").strip() in ("0", "0.0")
    cpu = {}

    try:
        extracted = is_extracted(Path(netlist))
        access_text = ACCESS_DECK.read_text()
        macro_text = MACRO.read_text()
        header_text = Path(header).read_text()

        # Sequencer
        timing, cpu["sequencer"] = simulate(
            folder, "sequencer", sequencer_deck(header, netlist, macro_text, access_text),
            [name for name, *_ in SEQUENCER_DELAYS] + [f"sae_shape_{index}" for index in range(len(SAE_SHARES))])
        sae_shape = [timing[f"sae_shape_{index}"] for index in range(len(SAE_SHARES))]
        develop = timing["tclk_ns"] + timing["sae_start_ns"] - timing["rwl_ns"]

        # Column
        cap_names = [f"{kind}_{index}" for kind in ("cap_level", "cap0", "cap1", "latch_cap")
                     for index in range(len(CAP_LEVELS))]
        column, cpu["column"] = simulate(
            folder, "column", column_deck(header, netlist),
            cap_names + ["pre_coupling_ff", "rwl_coupling_ff", "node_cap_ff", "coupling_cap_ff", "opposite_cap_ff"],
            extracted_name if extracted else None)
        columns = {0: column_curves(folder, column, "vmeter0"), 1: column_curves(folder, column, "vmeter1")}

        # RBL at sense from the sequencer and the column alone
        params = lilkeep.Parameters(
            vdd_v=vdd, temp_c=temp, tclk_ns=timing["tclk_ns"], pre_ns=timing["pre_ns"], rwl_ns=timing["rwl_ns"],
            rwl_rise_ps=timing["rwl_rise_ps"], sae_ns=timing["sae_ns"], sae_start_ns=timing["sae_start_ns"],
            sae_rise_ps=timing["sae_rise_ps"], read_current_ua=float(columns[0].current_ua(vdd, 1.0)),
            rbl_cap_ff=float(columns[0].capacitance_ff(vdd)), pre_coupling_ff=column["pre_coupling_ff"],
            rwl_coupling_ff=column["rwl_coupling_ff"], node_cap_ff=column["node_cap_ff"],
            opposite_cap_ff=column["opposite_cap_ff"], coupling_cap_ff=column["coupling_cap_ff"])
        low_trials, high_trials = trial_levels(lilkeep.rbl_at_sense(params, columns[0]),
                                               lilkeep.rbl_at_sense(params, columns[1]), vdd)

        # Sense latches, RBL floating on the column less the latch's own input
        vref = lilkeep.VREF_SHARE * vdd
        latch_level = [column[f"cap_level_{index}"] for index in range(len(CAP_LEVELS))]
        latch_cap = [column[f"latch_cap_{index}"] for index in range(len(CAP_LEVELS))]
        float_cap = float(columns[0].capacitance_ff(vref) - np.interp(vref, latch_level, latch_cap))
        trials = [f"{side}_{kind}_{index}" for side in ("low", "high")
                  for kind in ("difference", "decision", "output") for index in range(4)]
        latch, cpu["latch"] = simulate(
            folder, "latch", latch_deck(header, netlist, access_text, macro_text, float_cap, sae_shape, develop,
                                         low_trials, high_trials),
            trials + ["offset_low_mv", "offset_high_mv", "trip_low_ups", "trip_low_downs", "trip_high_ups",
                      "trip_high_downs"])
        if min(latch[name] for name in ("trip_low_ups", "trip_low_downs", "trip_high_ups", "trip_high_downs")) < 1:
            raise RunError("the trip point search did not see each probe decide both ways")
        fits = {}
        for side in ("low", "high"):
            difference = [latch[f"{side}_difference_{index}"] for index in range(4)]
            decision = [latch[f"{side}_decision_{index}"] for index in range(4)]
            output = [latch[f"{side}_output_{index}"] for index in range(4)]
            fits[side] = (*lilkeep.fit_latch(difference, decision, vdd), float(np.mean(output)))
            print(f"model: {side} decisions " + ", ".join(f"{dv * 1e3:.0f} mV {t:.1f} ps"
                                                           for dv, t in zip(difference, decision)),
                  file=sys.stderr)

        # Cell pair currents
        _, cpu["cell"] = simulate(folder, "cell", cell_deck(header, netlist, vdd), [])
        cell = read_grid(folder / "cell_currents.txt", CELL_POINTS)

        # Mismatch of the read stack
        stack_header = folder / "header_read_stack.spice"
        stack_header.write_text(mismatch_header(header_text, SEEDS["read_stack"]))
        _, cpu["read_stack"] = simulate(folder, "read_stack", stack_deck(stack_header, netlist), [])
        stack = stack_sigmas(read_table(folder / "stack_on.txt"), read_table(folder / "stack_off.txt"),
                             STACK_SAMPLES, vdd)

        # Mismatch of the latch offset
        offset_header = folder / "header_latch_offset.spice"
        offset_header.write_text(mismatch_header(header_text, SEEDS["latch_offset"]))
        offsets, cpu["latch_offset"] = simulate(
            folder, "latch_offset",
            offset_deck(offset_header, netlist, float_cap, sae_shape, develop, 0.0),
            [])
        offset_mean, offset_sigma_mv = offset_sigma(offsets, OFFSET_SAMPLES)
    except (RunError, TableError, RuntimeError, lilkeep.ModelError) as error:
        fail(str(error))

    # Model
    params.t0_low_ps, params.tau_low_ps, params.output_low_ps = fits["low"]
    params.t0_high_ps, params.tau_high_ps, params.output_high_ps = fits["high"]
    params.offset_low_mv, params.offset_high_mv = latch["offset_low_mv"], latch["offset_high_mv"]
    print(f"model: read current {params.read_current_ua:.2f} uA on {params.rbl_cap_ff:.1f} fF of RBL", file=sys.stderr)
    try:
        sigma_low, sigma_high, spreads = lilkeep.margin_sigmas_mv(params, columns, stack["stack_sigma"],
                                                                  stack["leak_sigma"], offset_sigma_mv)
        params.sigma_low_mv, params.sigma_high_mv = sigma_low, sigma_high
        params.restore_ua = cell.restore_ua()
        params.trip_v = cell.trip_v()
        access_ns, reads = lilkeep.access(params, columns)
        qcrit, charges = lilkeep.pair_charge(params, cell)
    except lilkeep.ModelError as error:
        fail(f"model: {error}")
    first_order = lilkeep.pair_charge_first_order_fc(params.node_cap_ff, vdd - params.trip_v, params.restore_ua)
    print(f"model: sigmas from {STACK_SAMPLES} read stacks (seed read_stack = {SEEDS['read_stack']}) and "
          f"{OFFSET_SAMPLES} latches (seed latch_offset = {SEEDS['latch_offset']}): current "
          f"{stack['stack_sigma'] * 100:.2f} %, leakage {stack['leak_sigma'] * 100:.1f} %, offset "
          f"{offset_sigma_mv:.2f} mV, margin low {sigma_low:.2f} mV, high {sigma_high:.2f} mV", file=sys.stderr)

    # Margin bench's last run beside the model's sigmas, never fed into them
    try:
        references = margin_reference()
    except TableError as error:
        fail(str(error))
    for row in references:
        print(f"model: margin bench, {row['run']}, {row['process']} {row['vdd']:g} V {row['temp']:g} C: "
              f"sigma low {row['low_sigma_mv']:.2f} mV, high {row['high_sigma_mv']:.2f} mV", file=sys.stderr)

    # Access slice's read
    slice_figures = {}
    if skip_read:
        print("model: access read skipped (transistor_read = 0), so no error against the transistors",
              file=sys.stderr)
    else:
        rename = None if extracted else schematic_tile
        try:
            _, cpu["access_read"] = simulate(folder, "access_read", read_deck(header, netlist, access_text, macro_text),
                                             [], rename)
            table = read_table(folder / ACCESS_TABLE, ["v(clk)", access.SUPPLY, CTRL_METER, access.SAE, access.RWL])
            judged, missing = access.judge(table, vdd)
            for reason in missing:
                print(f"model: {reason}", file=sys.stderr)
            transistor = slice_reads(table, vdd)
            tclk, first_edge = access.parameters(table)
            start = first_edge + access.ENERGY_ACCESS * access.ACCESS_CYCLES * tclk
            ctrl_energy = meter_energy(table, CTRL_METER, start, start + access.ACCESS_CYCLES * tclk, vdd)
            write_waveforms(table, transistor, folder / WAVEFORMS)
        except (RunError, TableError, KeyError) as error:
            fail(str(error))
        slowest = max(transistor, key=lambda value: transistor[value][1])
        bit, read_s, edge2_s = transistor[slowest]
        try:
            whole, after = errors_pct(access_ns, 2 * params.tclk_ns, read_s * 1e9, edge2_s * 1e9)
            per_value = {value: errors_pct(reads[value].access_ns, 2 * params.tclk_ns, item[1] * 1e9, item[2] * 1e9)
                         for value, item in transistor.items()}
        except lilkeep.ModelError as error:
            fail(f"model: {error}")
        print(f"model: slowest bit of the access slice is DOUT{bit} reading {slowest}, "
              f"{read_s * 1e9:.4f} ns, {(read_s - edge2_s) * 1e9:.4f} ns after edge 2", file=sys.stderr)
        slice_figures = {
            "access_error_pct": whole, "edge2_error_pct": after, "read_ns": read_s * 1e9,
            "read_after_edge2_ns": (read_s - edge2_s) * 1e9, "model_after_edge2_ns": access_ns - 2 * params.tclk_ns,
            "read_low_ns": transistor[0][1] * 1e9, "read_high_ns": transistor[1][1] * 1e9,
            "read_low_bit": transistor[0][0], "read_high_bit": transistor[1][0],
            "access_low_error_pct": per_value[0][0], "access_high_error_pct": per_value[1][0],
            "edge2_low_error_pct": per_value[0][1], "edge2_high_error_pct": per_value[1][1],
            "read_bits_wrong": judged["wrong"], "read_energy_pj": judged["energy"] * 1e12,
            "ctrl_energy_pj": ctrl_energy * 1e12, "ctrl_share_pct": ctrl_energy / judged["energy"] * 100,
        }

    # Figures
    figures = {"access_ns": access_ns, **slice_figures}
    figures.update({
        "access_low_ns": reads[0].access_ns,
        "access_high_ns": reads[1].access_ns,
        "rbl_low_v": reads[0].rbl_v,
        "rbl_high_v": reads[1].rbl_v,
        "low_mean_v": reads[0].margin_mean_v,
        "high_mean_v": reads[1].margin_mean_v,
        "sigma_low_mv": sigma_low,
        "sigma_high_mv": sigma_high,
        "rbl_spread_low_mv": spreads[0],
        "rbl_spread_high_mv": spreads[1],
        "stack_sigma_pct": stack["stack_sigma"] * 100,
        "leak_sigma_pct": stack["leak_sigma"] * 100,
        "offset_sigma_mv": offset_sigma_mv,
        "offset_samples_mean_mv": offset_mean,
        "error_rate_low": reads[0].error_rate,
        "error_rate_high": reads[1].error_rate,
        "error_rate_low_log10": reads[0].error_rate_log10,
        "error_rate_high_log10": reads[1].error_rate_log10,
        "pair_qcrit_fc": qcrit,
        "pair_qcrit_high_fc": charges["high"],
        "pair_qcrit_low_fc": charges["low"],
        "pair_qcrit_first_order_fc": first_order,
    })
    for row in references:
        key = "cold" if row["temp"] < 27 else "hot"
        figures[f"margin_bench_sigma_low_{key}_mv"] = row["low_sigma_mv"]
        figures[f"margin_bench_sigma_high_{key}_mv"] = row["high_sigma_mv"]
    parameters = {key: value for key, value in asdict(params).items() if key not in ("vdd_v", "temp_c")}
    parameters.update({"ren_ns": timing["ren_ns"], "clamp_ns": timing["clamp_ns"],
                       "decoder_ns": timing["decoder_ns"], "float_cap_ff": float_cap})
    for name, seconds in cpu.items():
        figures[f"cpu_{name}_s"] = seconds
    figures["cpu_s"] = sum(cpu.values()) + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])

    # Record the run for the sweep and the datasheet's plots
    (folder / RESULTS).write_text(json.dumps({
        "source": "Lilkeep model, parameters and sigmas from block and mismatch runs at this corner",
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": vdd, "temp": temp, "transistor_read": not skip_read, "figures": figures,
        "parameters": parameters, "seeds": SEEDS,
        "samples": {"read_stack": STACK_SAMPLES, "latch_offset": OFFSET_SAMPLES},
        "margin_bench": references,
        "columns": {str(stored): {key: np.asarray(value).tolist() for key, value in asdict(item).items()}
                    for stored, item in columns.items()},
    }, indent=1))

    for name, value in {**figures, **parameters}.items():
        print(f"{name} = {value:.6g}")


# Sweep
SWEEP_COLUMNS = ("vdd", "temp", "process", "corner", "access_ns", "low_mean_v", "high_mean_v", "error_rate_low",
                 "error_rate_high", "error_rate_low_log10", "error_rate_high_log10", "pair_qcrit_fc", "rbl_low_v",
                 "rbl_high_v")


def sweep(runs, table, points):
    """Gather every run's model.json under runs into one CSV, and fail unless all points ran."""
    folders = sorted(path.parent for path in Path(runs).rglob("command.log"))
    missing = [folder.name for folder in folders if not (folder / RESULTS).is_file()]
    if missing:
        fail(f"no {RESULTS} in {', '.join(missing)}, see each command.log")
    if len(folders) != points:
        fail(f"{len(folders)} runs under {runs}, expected {points}")
    rows = []
    for folder in folders:
        record = json.loads((folder / RESULTS).read_text())
        row = {"vdd": record["vdd"], "temp": record["temp"], "process": record["process"],
               "corner": record["corner"]}
        row.update({key: record["figures"][key] for key in SWEEP_COLUMNS[4:]})
        row.update(record["parameters"])
        rows.append(row)
        print(f"model sweep: {record['process']} {record['vdd']:g} V {record['temp']:g} C, "
              f"access {row['access_ns']:.3f} ns", file=sys.stderr)
    rows.sort(key=lambda row: (row["process"], row["vdd"], row["temp"]))
    table = Path(table)
    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as handle:
        handle.write("# Lilkeep model over supply and temperature, figures from the model with parameters from "
                     "the model bench's block runs at each point (transistor read skipped); ss uses the ss_cold "
                     "corner's passives; written by python3 -m measure.model sweep\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"model sweep: {len(rows)} points from the model written to {table}", file=sys.stderr)


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "sweep":
        sweep(sys.argv[2], sys.argv[3], int(sys.argv[4]))
    elif len(sys.argv) == 1:
        main()
    else:
        fail("usage: python3 -m measure.model [sweep RUNS TABLE POINTS]")
