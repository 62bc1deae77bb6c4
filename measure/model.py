"""Model bench: block runs, the model and one transistor read."""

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

from measure.pair import is_extracted
from measure.wrdata import TableError, extracted_name, fail, read_table
from model import lilkeep

ROOT = Path(__file__).resolve().parent.parent
MARGIN_DECK = ROOT / "benches" / "margin.sp"
WAVEFORMS = "read_waveforms.txt"
RESULTS = "model.json"
FIGURE = re.compile(r"^fig (\w+) = (\S+)\s*$")

# Clock of the margin bench's read
TCLK_NS = 2.0

# Row 0 of the column as the margin bench stores it: column 0 reads 0, column 1 reads 1
STORED = {(0, 0): 0, (1, 0): 1, (2, 0): 0, (3, 0): 0, (0, 1): 1, (1, 1): 0, (2, 1): 0, (3, 1): 0}
PAIR_CELL = (1, 2)

# RBL levels of the capacitance probes, and latch trials, as shares of VDD
CAP_LEVELS = (0.05, 0.3, 0.55, 0.8, 1.05)
LOW_DIFFERENCES = (0.16, 0.32, 0.48, 0.64)
HIGH_DIFFERENCES = (0.1, 0.2, 0.3, 0.4)

# Shares of VDD at which the sequencer run times SAE, for the latch run's SAE
SAE_SHARES = (0.1, 0.3, 0.5, 0.7, 0.9, 0.95)

# Levels of each axis of the cell run's grid
CELL_POINTS = 37

# Wire of one cell on RWL, from the extracted tile
RWL_WIRE_FF = 1.62


class RunError(RuntimeError):
    """A simulation that failed or left a figure out."""


# Decks
# Delays that the decks print, as (name, later event, earlier event, unit)
SEQUENCER_DELAYS = (
    ("pre_ns", "t_pre", "t_edge0", "n"),
    ("ren_ns", "t_ren_ctrl", "t_edge1", "n"),
    ("clamp_ns", "t_ren", "t_ren_ctrl", "n"),
    ("decoder_ns", "t_rwl", "t_ren", "n"),
    ("rwl_ns", "t_rwl", "t_edge1", "n"),
    ("sae_ns", "t_sae", "t_edge2", "n"),
    ("sae_start_ns", "t_sae_low", "t_edge2", "n"),
    ("sae_rise_ps", "t_sae_high", "t_sae_low", "p"),
    ("rwl_rise_ps", "t_rwl_high", "t_rwl_low", "p"),
    ("tclk_ns", "t_edge2", "t_edge1", "n"),
)
READ_DELAYS = (
    ("read_low_ns", "t_dout_fall", "t_edge0", "n"),
    ("read_high_ns", "t_dout_rise", "t_edge0", "n"),
    ("tclk_ns", "t_edge1", "t_edge0", "n"),
    ("rwl_ns", "t_rwl", "t_edge1", "n"),
    ("sae_ns", "t_sae", "t_edge2", "n"),
)


def delay_lines(delays):
    """Control lines that compute each delay and print it as a figure."""
    lets = [f"let {name} = ({later} - {earlier})/1{unit}" for name, later, earlier, unit in delays]
    echoes = [f'echo "fig {name} = $&{name}"' for name, *_ in delays]
    return "\n".join(lets + echoes)


def sequencer_deck(header, netlist):
    """lk_ctrl, its firing gates, the REN clamp and the decoder, with latches, precharge and row 0 as gate loads."""
    data = " ".join(["d"] * 16)
    return f"""Lilkeep model sequencer timing
.include {header}
.include {netlist}
.option klu rshunt=1e12
.param tclk = {TCLK_NS}n
.param edge = 50p
.param first_edge = {{3.5*tclk}}
.param t_stop = {{first_edge + 2*tclk + 0.8n}}

* Clock, reset and a read of row 0 held on CS, as the margin bench drives them
vdd vdd 0 {{vdd}}
vclk clk_src 0 pulse(0 {{vdd}} {{tclk/2}} {{edge}} {{edge}} {{tclk/2 - edge}} {{tclk}})
rclk clk_src clk 500
vrst rst_src 0 pwl(0 0 {{edge}} {{vdd}})
rrst rst_src rst_n 500
vcs cs_src 0 pwl(0 0 {{edge}} {{vdd}})
rcs cs_src cs 500
rwe 0 we 500
ra0 0 a0 500
ra1 0 a1 500
ra2 0 a2 500
ra3 0 a3 500
rd 0 d 500

* Sequencer
xctrl clk rst_n vdd cs we a0 a1 a2 a3 {data}
+ pre_n wen ren_window sae_window wde a_q0 a_q1 a_q2 a_q3
+ d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10 d_q11 d_q12 d_q13 d_q14 d_q15 busy vdd 0 lk_ctrl
xfire_ren clk ren_window ren_ctrl vdd 0 lk_fire ws=1u wn=0.6u wp=2u
xfire_sae clk sae_window sae vdd 0 lk_fire ws=4u wn=3u wp=14u
cwde wde 0 40f
cbusy busy 0 10f
{chr(10).join(f"cd_q{bit} d_q{bit} 0 2f" for bit in range(16))}

* Gates of 16 sense latches on SAE and of 64 precharge quarters on PRE_N
xload_sae_tail 0 sae 0 0 sg13_lv_nmos w=3u l=0.18u m=16
xload_sae_pre vdd sae vdd vdd sg13_lv_pmos w=0.15u l=0.2u m=64
xload_pre vdd pre_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u m=64

* Read wordline path
xclamp_ren ren_ctrl 0 ren vdd 0 lk_clamp wg=1u wn=2u wp=4u
xdecoder a_q0 a_q1 a_q2 a_q3 wen ren
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd 0 lk_decoder

* Row 0, 16 read gates and their wire
xload_rwl0 0 rwl0 0 0 sg13_lv_nmos w=0.3u l=0.13u m=16
cwire_rwl0 rwl0 0 {16 * RWL_WIRE_FF:.2f}f

.csparam supply = {{vdd}}
.csparam t_stop = {{t_stop}}
.csparam edge0_from = {{first_edge - 0.25*tclk}}
.csparam edge1_from = {{first_edge + 0.75*tclk}}
.csparam edge2_from = {{first_edge + 1.75*tclk}}

.control
save v(clk) v(pre_n) v(ren_ctrl) v(ren) v(rwl0) v(sae)
* Start from gmin stepping at the read's reltol, as the margin bench's read does
option noopiter reltol=1e-3
tran 10p $&t_stop 0 250p
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* Times from the CLK pin
meas tran t_edge0 when v(clk)=$&half rise=1 from=$&edge0_from
meas tran t_edge1 when v(clk)=$&half rise=1 from=$&edge1_from
meas tran t_edge2 when v(clk)=$&half rise=1 from=$&edge2_from
meas tran t_pre when v(pre_n)=$&half rise=1 from=$&edge0_from
meas tran t_ren_ctrl when v(ren_ctrl)=$&half rise=1 from=$&edge1_from
meas tran t_ren when v(ren)=$&half rise=1 from=$&edge1_from
meas tran t_rwl when v(rwl0)=$&half rise=1 from=$&edge1_from
meas tran t_sae when v(sae)=$&half rise=1 from=$&edge2_from
meas tran t_sae_low when v(sae)=$&low rise=1 from=$&edge2_from
meas tran t_sae_high when v(sae)=$&high rise=1 from=$&edge2_from
meas tran t_rwl_low when v(rwl0)=$&low rise=1 from=$&edge1_from
meas tran t_rwl_high when v(rwl0)=$&high rise=1 from=$&edge1_from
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


def latch_deck(header, netlist, float_cap_ff, sae_shape_ps, vdd):
    """Two lone latches, one reading low and one high, RBL floating on the column's capacitance."""
    low_levels = " ".join(f"{(lilkeep.VREF_SHARE - share) * vdd:.6f}" for share in LOW_DIFFERENCES)
    high_levels = " ".join(f"{(lilkeep.VREF_SHARE + share) * vdd:.6f}" for share in HIGH_DIFFERENCES)

    # SAE through the sequencer's crossings, from 0 V before the first to VDD after the last
    times = list(sae_shape_ps)
    start = times[0] - SAE_SHARES[0] * (times[1] - times[0]) / (SAE_SHARES[1] - SAE_SHARES[0])
    stop = times[-1] + (1 - SAE_SHARES[-1]) * (times[-1] - times[-2]) / (SAE_SHARES[-1] - SAE_SHARES[-2])
    points = [(start, 0.0), *zip(times, SAE_SHARES), (stop, 1.0)]
    sae = " ".join(f"{{t_sae {time:+.3f}p}} {{{share:g}*vdd}}" for time, share in points)
    return f"""Lilkeep model sense latch
.include {header}
.include {netlist}
.param t_sae = 0.5n
.param t_open = {{t_sae {start:+.3f}p - 0.2n}}
.param t_stop = {{t_sae + 1n}}

vdd vdd 0 {{vdd}}

* Reference through 5 kOhm on the MIM capacitor, shared with 14 more latches that decide as
* the high one does, so that it moves with the kick of 15 latches reading 1 and one reading 0
vref vref_src 0 {{0.65*vdd}}
rref vref_src vref 5k
xcap vref 0 cap_cmim w=14u l=14u
vmeter_ref vref vref_high 0
frest vref 0 vmeter_ref 14
vlow_ref vref vref_low 0

* RBL set through a switch that opens 0.2 ns before SAE starts
.model pass sw vt=0.5 vh=0.1 ron=100 roff=1e13
vopen open 0 pwl(0 1 {{t_open}} 1 {{t_open + 10p}} 0)
vlevel_low level_low 0 {{0.5*vdd}}
vlevel_high level_high 0 {{0.8*vdd}}
slow level_low rbl_low open 0 pass
shigh level_high rbl_high open 0 pass
crbl_low rbl_low 0 {float_cap_ff:.3f}f
crbl_high rbl_high 0 {float_cap_ff:.3f}f

* SAE as the sequencer drives it
vsae sae 0 pwl(0 0 {sae})
xlow rbl_low vref_low sae 0 dout_low vdd vdd 0 lk_sense
xhigh rbl_high vref_high sae 0 dout_high vdd vdd 0 lk_sense
cdout_low dout_low 0 10f
cdout_high dout_high 0 10f

* The low latch starts set and the high one reset, so each output moves
.ic v(xlow.q)={{vdd}} v(xlow.qb)=0 v(xhigh.q)=0 v(xhigh.qb)={{vdd}}

.csparam supply = {{vdd}}
.csparam t_stop = {{t_stop}}
.csparam t_sae = {{t_sae}}
.csparam t_start = {{t_sae {sae_shape_ps[0]:+.3f}p}}

.control
save v(sae) v(rbl_low) v(rbl_high) v(vref) v(dout_low) v(dout_high)
save v(xlow.set_n) v(xlow.reset_n) v(xhigh.set_n) v(xhigh.reset_n)
setplot const
let half = 0.5*supply
let t_judge = t_sae + 0.9n

* Decision and output delays at four differences a side
setplot const
compose low_levels values {low_levels}
compose high_levels values {high_levels}
let index = 0
repeat 4
  setplot const
  let low_level = low_levels[index]
  let high_level = high_levels[index]
  alter vlevel_low dc = $&low_level
  alter vlevel_high dc = $&high_level
  tran 5p $&t_stop 0 20p
  meas tran sae_half when v(sae)=$&half rise=1
  meas tran rbl_low_start find v(rbl_low) at=$&t_start
  meas tran rbl_high_start find v(rbl_high) at=$&t_start
  meas tran vref_start find v(vref) at=$&t_start
  meas tran low_decided when v(xlow.reset_n)=$&half fall=1
  meas tran low_out when v(dout_low)=$&half fall=1
  meas tran high_decided when v(xhigh.set_n)=$&half fall=1
  meas tran high_out when v(dout_high)=$&half rise=1
  let low_difference = vref_start - rbl_low_start
  let high_difference = rbl_high_start - vref_start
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

* Trip point of the low latch, halved seven times within 100 mV of the reference
setplot const
let lo = 0.65*supply - 0.1
let hi = 0.65*supply + 0.1
let reference = 0.65*supply
let flipped_below = 0
let flipped_above = 0
repeat 7
  setplot const
  let trial = (lo + hi)/2
  alter vlevel_low dc = $&trial
  tran 5p $&t_stop 0 20p
  meas tran vref_trial find v(vref) at=$&t_start
  meas tran set_end find v(xlow.set_n) at=$&t_judge
  meas tran reset_end find v(xlow.reset_n) at=$&t_judge
  let decided_high = set_end lt reset_end
  set high = $&decided_high
  set sampled = $&vref_trial
  setplot const
  let reference = $sampled
  if $high
    let hi = trial
    let flipped_above = flipped_above + 1
  else
    let lo = trial
    let flipped_below = flipped_below + 1
  end
end
setplot const
let offset_mv = ((lo + hi)/2 - reference)/1m
echo "fig offset_mv = $&offset_mv"
echo "fig trip_low_trials = $&flipped_below"
echo "fig trip_high_trials = $&flipped_above"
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


def margin_circuit():
    """The margin bench's deck without its title, control block and end."""
    lines = MARGIN_DECK.read_text().splitlines()
    body, control = [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif not control and word != ".end":
            body.append(line)
    if control or not any(line.strip().lower().startswith(".if (search == 0)") for line in body):
        raise RunError(f"{MARGIN_DECK}: no read section or an open control block")
    return "\n".join(body)


def read_deck(header, netlist):
    """The margin bench's read of row 0 (search = 0) under a control block of its own."""
    return f"""Lilkeep model transistor read
.include {header}
.include {netlist}
{margin_circuit()}

.control
save v(clk) v(rwl0) v(rbl0) v(rbl1) v(vref) v(sae) v(dout0) v(dout1)
* The margin bench's own start and reltol for this read, run 0.7 ns past its stop so that a slow
* DOUT still crosses
option noopiter reltol=1e-3
let read_stop = t_stop + 0.7n
tran 10p $&read_stop 0 250p
let half = 0.5*supply
let tenth = 0.1*supply
let edge0_from = 2*edge1_from - edge2_from

meas tran t_edge0 when v(clk)=$&half rise=1 from=$&edge0_from
meas tran t_edge1 when v(clk)=$&half rise=1 from=$&edge1_from
meas tran t_edge2 when v(clk)=$&half rise=1 from=$&edge2_from
meas tran t_rwl when v(rwl0)=$&half rise=1 from=$&edge1_from
meas tran t_sae when v(sae)=$&half rise=1 from=$&edge2_from
meas tran t_sae_start when v(sae)=$&tenth rise=1 from=$&edge2_from
meas tran t_dout_fall when v(dout0)=$&half fall=1 from=$&edge0_from
meas tran t_dout_rise when v(dout1)=$&half rise=1 from=$&edge0_from
meas tran rbl_low find v(rbl0) at=$&t_sae_start
meas tran rbl_high find v(rbl1) at=$&t_sae_start
meas tran vref_start find v(vref) at=$&t_sae_start
{delay_lines(READ_DELAYS)}
echo "fig rbl_low_v = $&rbl_low"
echo "fig rbl_high_v = $&rbl_high"
echo "fig vref_v = $&vref_start"

set wr_singlescale
set wr_vecnames
wrdata {WAVEFORMS} v(clk) v(rwl0) v(rbl0) v(rbl1) v(vref) v(sae) v(dout0) v(dout1)
rusage time
.endc
.end
"""


# Runs
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate(folder, name, text, extracted, required):
    """Run one deck with ngspice -b and return its figures; fail on any error or missing figure."""
    path = folder / f"model_{name}.sp"
    path.write_text(extracted_name(text) if extracted else text)
    start = children_cpu()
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
        raise RunError(f"{path.name}: no figure {', '.join(missing)}, see model_{name}.log")
    bad = [key for key, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise RunError(f"{path.name}: figure {bad[0]} is not finite")
    print(f"model: {name} run took {cpu:.1f} CPU-s", file=sys.stderr)
    return figures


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
    start_cpu = children_cpu()

    try:
        extracted = is_extracted(Path(netlist))

        # Sequencer
        timing = simulate(folder, "sequencer", sequencer_deck(header, netlist), extracted,
                          ["pre_ns", "rwl_ns", "sae_ns", "sae_start_ns", "sae_rise_ps", "rwl_rise_ps", "tclk_ns",
                           "ren_ns", "clamp_ns", "decoder_ns"]
                          + [f"sae_shape_{index}" for index in range(len(SAE_SHARES))])

        # Column
        cap_names = [f"{kind}_{index}" for kind in ("cap_level", "cap0", "cap1", "latch_cap")
                     for index in range(len(CAP_LEVELS))]
        column = simulate(folder, "column", column_deck(header, netlist), extracted,
                          cap_names + ["pre_coupling_ff", "rwl_coupling_ff", "node_cap_ff", "coupling_cap_ff",
                                       "opposite_cap_ff"])
        columns = {0: column_curves(folder, column, "vmeter0"), 1: column_curves(folder, column, "vmeter1")}

        # Sense latch, RBL floating on the column less the latch's own input
        vref = lilkeep.VREF_SHARE * vdd
        latch_level = [column[f"cap_level_{index}"] for index in range(len(CAP_LEVELS))]
        latch_cap = [column[f"latch_cap_{index}"] for index in range(len(CAP_LEVELS))]
        float_cap = float(columns[0].capacitance_ff(vref) - np.interp(vref, latch_level, latch_cap))
        trials = [f"{side}_{kind}_{index}" for side in ("low", "high")
                  for kind in ("difference", "decision", "output") for index in range(4)]
        sae_shape = [timing[f"sae_shape_{index}"] for index in range(len(SAE_SHARES))]
        latch = simulate(folder, "latch", latch_deck(header, netlist, float_cap, sae_shape, vdd),
                         extracted, trials + ["offset_mv", "trip_low_trials", "trip_high_trials"])
        if latch["trip_low_trials"] < 1 or latch["trip_high_trials"] < 1:
            raise RunError("the trip point search did not see the latch decide both ways")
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
        simulate(folder, "cell", cell_deck(header, netlist, vdd), extracted, [])
        cell = read_grid(folder / "cell_currents.txt", CELL_POINTS)
    except (RunError, TableError, RuntimeError) as error:
        fail(str(error))

    # Model
    sigma_low, sigma_high = lilkeep.margin_sigma_mv(temp)
    params = lilkeep.Parameters(
        vdd_v=vdd, temp_c=temp, tclk_ns=timing["tclk_ns"],
        pre_ns=timing["pre_ns"], rwl_ns=timing["rwl_ns"], rwl_rise_ps=timing["rwl_rise_ps"], sae_ns=timing["sae_ns"],
        sae_start_ns=timing["sae_start_ns"], sae_rise_ps=timing["sae_rise_ps"],
        read_current_ua=float(columns[0].current_ua(vdd, 1.0)),
        rbl_cap_ff=float(columns[0].capacitance_ff(vdd)),
        pre_coupling_ff=column["pre_coupling_ff"], rwl_coupling_ff=column["rwl_coupling_ff"],
        t0_low_ps=fits["low"][0], tau_low_ps=fits["low"][1], output_low_ps=fits["low"][2],
        t0_high_ps=fits["high"][0], tau_high_ps=fits["high"][1], output_high_ps=fits["high"][2],
        offset_mv=latch["offset_mv"], sigma_low_mv=sigma_low, sigma_high_mv=sigma_high,
        node_cap_ff=column["node_cap_ff"], opposite_cap_ff=column["opposite_cap_ff"],
        coupling_cap_ff=column["coupling_cap_ff"])
    print(f"model: read current {params.read_current_ua:.2f} uA on {params.rbl_cap_ff:.1f} fF of RBL", file=sys.stderr)
    try:
        params.restore_ua = cell.restore_ua()
        params.trip_v = cell.trip_v()
        access_ns, reads = lilkeep.access(params, columns)
        qcrit, charges = lilkeep.pair_charge(params, cell)
    except lilkeep.ModelError as error:
        fail(f"model: {error}")
    first_order = lilkeep.pair_charge_first_order_fc(params.node_cap_ff, vdd - params.trip_v, params.restore_ua)

    # Transistor read
    transistor = None
    if skip_read:
        print("model: transistor read skipped (transistor_read = 0), so no error against the transistors",
              file=sys.stderr)
    else:
        try:
            transistor = simulate(folder, "read", read_deck(header, netlist), extracted,
                                  ["read_low_ns", "read_high_ns", "tclk_ns", "rwl_ns", "sae_ns", "rbl_low_v",
                                   "rbl_high_v", "vref_v"])
        except RunError as error:
            fail(str(error))
        if not (folder / WAVEFORMS).is_file():
            fail(f"the transistor read wrote no {WAVEFORMS}")

    # Figures
    figures = {"access_ns": access_ns}
    if transistor is not None:
        read_ns = max(transistor["read_low_ns"], transistor["read_high_ns"])
        edge_two = 2 * transistor["tclk_ns"]
        figures["access_error_pct"] = abs(access_ns - read_ns) / read_ns * 100
        figures["edge2_error_pct"] = abs((access_ns - edge_two) - (read_ns - edge_two)) / (read_ns - edge_two) * 100
        figures["read_ns"] = read_ns
        figures["read_low_ns"] = transistor["read_low_ns"]
        figures["read_high_ns"] = transistor["read_high_ns"]
        figures["read_rbl_low_v"] = transistor["rbl_low_v"]
        figures["read_rbl_high_v"] = transistor["rbl_high_v"]
        figures["read_sae_ns"] = transistor["sae_ns"]
        figures["read_rwl_ns"] = transistor["rwl_ns"]
    figures.update({
        "access_low_ns": reads[0].access_ns,
        "access_high_ns": reads[1].access_ns,
        "rbl_low_v": reads[0].rbl_v,
        "rbl_high_v": reads[1].rbl_v,
        "low_mean_v": reads[0].margin_mean_v,
        "high_mean_v": reads[1].margin_mean_v,
        "error_rate_low": reads[0].error_rate,
        "error_rate_high": reads[1].error_rate,
        "error_rate_low_log10": reads[0].error_rate_log10,
        "error_rate_high_log10": reads[1].error_rate_log10,
        "pair_qcrit_fc": qcrit,
        "pair_qcrit_high_fc": charges["high"],
        "pair_qcrit_low_fc": charges["low"],
        "pair_qcrit_first_order_fc": first_order,
    })
    parameters = {key: value for key, value in asdict(params).items() if key not in ("vdd_v", "temp_c")}
    parameters.update({"ren_ns": timing["ren_ns"], "clamp_ns": timing["clamp_ns"],
                       "decoder_ns": timing["decoder_ns"], "float_cap_ff": float_cap})
    cpu = children_cpu() - start_cpu + sum(resource.getrusage(resource.RUSAGE_SELF)[:2])
    figures["cpu_s"] = cpu

    # Record the run for the sweep and the datasheet's plots
    (folder / RESULTS).write_text(json.dumps({
        "source": "Lilkeep model, parameters from block runs at this corner",
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": vdd, "temp": temp, "transistor_read": transistor is not None, "figures": figures,
        "parameters": parameters,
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
