Design review
=============

The plan was reviewed before any circuit was designed. Each finding below was worked as a concrete case against the plan by reading and hand calculation, and the plan was fixed before the first circuit. The figures in the failing cases are those hand calculations, not simulation results. The last column names the test or run that covers each fix now, and the README gives their figures from the whole sign-off run. A second reading of the plan and the specification added the case W1, also by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - Every strike at every corner. A prefactor of 0.263 mA over the 114 ps charge integral of the double exponential delivers 29.98 fC, just under the 30 fC of seu_charge.
     - The strike benches use I0 = 0.27 mA (30.8 fC), keep at least 2 ns of run after each strike and cap the time step across it, at 5 ps in the first cut and at 10 ps since, over the first 0.3 ns of each strike (30.77 fC delivered in the whole CI run on commit 1330296, extracted tile).
     - seu_charge at every corner, integrated from the source by ``measure.strike``
   * - DR2
     - serious
     - CS held high at edges 0 and 4. With BUSY high through phase 3, edge 4 refused the request and accesses came every five cycles.
     - BUSY is low in phase 3, so the edge that ends phase 3 starts the next access.
     - the logic bench check of accesses at edges 0, 4 and 8 with CS held high, and the back-to-back accesses of the macro bench
   * - DR3
     - serious
     - ss_cold, first read after the operating point. A bit equal to the latch's old value has no crossing, so the measure voided the run, and a read whose SAE never fired looked right.
     - Latches start from .ic, each measured read follows the inverse word, DOUT is sampled at a fixed time after edge 2, and a bit counts only when its StrongARM output fell. Crossing measures are in may_fail.
     - the macro and access benches, and the test of ``measure.bits`` with SAE held low, which counts all 40 expected bits of the slice wrong (tests/test_macro.py)
   * - DR4
     - serious
     - tt, N9 gated by q1. The read inverts but access time does not move, so the model's access row does not catch it.
     - The model-moving fault is narrow_read_stack (read stack at a tenth of its width), caught by a read row. The model bench prints its error on the delay after edge 2.
     - the planted fault narrow_read_stack (N9 and N10 at 0.15 um by 1.3 um), caught by access_bits_wrong_cold, and the model bench's printed edge2_error_pct beside model_access
   * - DR5
     - serious
     - CI on 8 cores. The first bench table came to 268 CPU-minutes plus 42 for faults.
     - One pattern per run of the macro bench, a write bench of one tile, a margin bench of one column, and KLU, gentler edges and reltol tried on the slice before anything is cut.
     - the CPU of each bench, recorded in the README from the whole run
   * - DR6
     - serious
     - tt, read of an all-zero word. Eight flops clocked for four cycles plus D_Q on every access cost about 2.3 pJ in the sequencer.
     - Two-flop Johnson counter and a run flop with decoded phases, A_Q and WE clocked once per access, D_Q only on writes, and a quarter of the precharge in each tile.
     - read_energy on an all-zero word after an all-one word, with lk_ctrl's share printed from the current of its supply strap
   * - DR7
     - minor
     - ss, 1.0 V, read of a stored 1. Firing the latch pulls about 110 mV from the floating RBL while a large VREF capacitor moves only 20 to 35 mV.
     - VREF at 0.65 VDD decoupled by about 16 RBL capacitances, latch inputs 1 um wide, offset measured with RBL floating.
     - the margin_high rows and their goals
   * - DR8
     - minor
     - ff_hot hold. Scaled Liberty off-currents give 1.4 to 1.9 nA per bit, far above the first estimate.
     - Budget of 2.5 nA for the cell and 0.5 nA for its share of the periphery, long devices off the speed path.
     - hold_leakage
   * - DR9
     - minor
     - ff_hot hold with unwritten cells. A symmetric DICE has a DC solution with every node at mid-rail.
     - Every cell is set by .ic, and the run fails unless every storage node ends within 10% of a rail.
     - the hold bench and ``measure.leakage``
   * - W1
     - serious
     - write_pulse at sf_cold on the drawn cell. The binding rows are extracted, but a write bench of one schematic cell with lumped loads never sees the drawn storage nodes, their cross-wiring, coupling and contact resistance.
     - The write bench holds lk_tile and writes its far cell r3c3 with the rest of the bitline and wordline lumped, over 40 mismatch runs at every corner. Once the tile is drawn, the same bench runs on its extraction.
     - write_pulse on the extracted tile at every corner, 40 mismatch runs each, and tile_write_pulse of signoff/lk_tile.toml on the tile alone

Review of the retention mode and the tile's layout
--------------------------------------------------

The retention mode, the hold and retention benches, the tile's layout and the flow were added to the plan later, and that part was reviewed again in the same way, by hand calculation and short runs of single devices. The plan was fixed before the circuits were built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - RST_N falls in phase 1 of a write to row 15 while the isolation follows RST_N. Every clamp closes at once, A_Q reaches 0000 before the heavier WEN net falls, and WWL0 pulses with both bitlines clamped low, so row 0 loses its data.
     - RST_N is not part of the isolation. ISO_EARLY clamps WEN and REN first and ISO_LATE clamps A_Q, WDE and D_Q about 1 ns later, so every wordline closes before the address or the data moves.
     - the reset bench's case with SLEEP raised in phase 1 of a write to row 15, which checks rows 0 and 15 (reset_access at tt and ss_cold)
   * - R2
     - serious
     - CS and WE high when RST_N is released inside the recovery time of a clock edge. The counter leaves reset but the write flag does not, so WEN rises with WDE low and the open row is written with both bitlines low. BUSY also read low through retention.
     - lk_ctrl's reset is asserted at once and released through two flops, BUSY is forced high while isolated and until one cycle after the release, and WEN is gated by WDE.
     - the logic bench checks release_request, isolated_request, wordline_driven and reset_outputs, and the retention bench
   * - R3
     - serious
     - The host releases RST_N before VDDP is up, so lk_ctrl powers up out of reset in a random state and may pulse a random write wordline.
     - A VDDP detector in lk_power_switch holds the isolation and the sequencer's reset until VDDP is good.
     - retention_read at every corner, woken from VDDP at 0
   * - R4
     - serious
     - The hold bench held 128 cells and divided by 256 bits, which would pass a macro leaking far more than 4 nA per bit.
     - The hold bench holds all 256 cells and 16 write drivers with every shared block, and counts every bit at the worse stored value.
     - hold_leakage at ff_hot, and the known-answer test of the sum in tests/test_leakage.py
   * - R5
     - serious
     - VDDP decays through the periphery's leakage for microseconds, so a retention bench of about 100 ns would wake from a rail that never fell.
     - The retention bench starts from the collapsed state by .ic and fails unless VDDP is under 0.1 VDD when the wake starts. The hold bench starts in retention with VDDP at 0.
     - the start check of ``measure.retention``, and a hold run started at 0.1 VDD (design notes)
   * - R6
     - minor
     - The bench table summed to about 290 CPU-minutes plus about 30 for the faults.
     - The slice keeps only the critical row and column in full, the faults aim at one corner, and the CPU of each bench is recorded.
     - the README's run-time table from the whole run
   * - R7
     - minor
     - All four PMOS sit in one NWell strip, so both sensitive pairs cannot sit at opposite ends of the cell.
     - The nodes are placed q1, qn1, q2, qn2 along the cell, and the layout script prints the least distance between the diffusions of each pair, at least 2 um.
     - ``make layout``, which prints 3.72 um and stops under 2 um, and its test in tests/test_lk_tile.py

Review of the built design
--------------------------

The built macro was then read as at a design review, and its CI was run in a clean clone. Each case below was shown on the built files or in a run on a scratch copy. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - Two planted faults rebuilt the tile at the same moment in CI. The kit's PCell library writes and deletes one fixed file in the temporary folder, so the second KLayout drew nothing, exited 0, and its fault ran on the old GDS.
     - Every KLayout run has a temporary folder of its own. The layout target deletes its GDS first and fails when KLayout reports an error or writes none (scripts/klayout_build.sh).
     - tests/test_layout_build.py: two builds started at once in one tree both draw, and a build whose PCell library cannot load fails
   * - B2
     - serious
     - ss_cold read of the slowest bit. The benches simulated lk_ctrl from synthesis with CLK wired straight to its flops, while the routed block has a clock tree of about 0.39 ns, and the control nets carried no wire.
     - ``make ctrl`` writes lk_ctrl's netlist from the routed netlist with the flow's extracted net capacitance, the nets between undrawn blocks carry their estimated wire in lk_macro, and SAE and REN are fired from the CLK pin by lk_fire.
     - read_access at every corner on the routed sequencer, and the flow bench, which fails unless the simulated netlist is the routed one converted. The margin bench alone drives lk_ctrl's outputs from sources timed as lk_ctrl drives them, which stands open as margin_bench_sequencer in signoff/pending.
   * - B3
     - serious
     - The model was compared with a read on the margin bench's circuit and took its sigmas from the margin bench, so a model that predicted nothing after edge 2 passed at tt.
     - The model bench runs the access slice's slowest bit itself, takes its sigmas from its own mismatch runs of the read stack and the lone latch, and prints the error after edge 2.
     - model_access, and the model bench's printed edge2_error_pct
   * - B4
     - serious
     - A read at ss_cold with a strike on qn1. The strike bench's read timing, VREF capacitance and latch supply were not the macro's.
     - The read cases take RWL and SAE from a short run of the macro's sequencer, firing gates, clamps and decoder at each corner, strike at RWL rise, mid-development and 0.1 ns before SAE, with the macro's VREF per latch and the latches on VDDP.
     - seu_single_node and the strike bench's printed read errors
   * - B5
     - serious
     - ff_hot, an all-zero read after an all-one read. The precharge's restore pulled VDDP to 66 mV above the detector's trip, which had no hysteresis and whose mismatch was never run.
     - lk_detector switches its wide pull-up off once VDDP_OK is high, which gives at least 0.15 VDD of hysteresis at every corner.
     - detector_hysteresis over 40 instances in one deck at every corner, access_vddp_min and the goal vddp_detector_headroom
   * - B6
     - minor
     - lk_macro held a 0.1 Ohm ammeter, and the model's latch deck stood for 14 latches with a controlled source and set RBL with an ideal switch.
     - The ammeter moved to the benches that read it, and the model's block runs use kit devices and real latches.
     - reading circuits/lk_macro.spice and measure/model.py
   * - B7
     - minor
     - The DR4 row said the model bench and narrow_read_stack were not built, the datasheet gave VDDP at rest as 0, and the design notes had the detector's trip and the droop the wrong way round.
     - The text follows the runs.
     - the DR4 row above, the datasheet's retention section and the design note on the power switch
   * - B8
     - minor
     - The whole CI run took 206.6 to 228 CPU-minutes against 200, and narrow_read_stack reran 40 margin samples.
     - narrow_read_stack aims at a one-run row of the access bench at ss_cold, and the margin bench drives its windows from sources in place of lk_ctrl. The whole run is not held at 180 CPU-minutes: it took 314.8 in the CI run on commit 90aa0e1, the macro bench 174 of them, and ci_cpu_minutes stays in signoff/pending. Unmet.
     - the README's run-time table, and "Macro bench CPU, fourth round" in doc/design_notes.rst
   * - B9
     - serious
     - tt, row 15's all-zero word read after row 0 drew 4.48 pJ.
     - lk_ctrl's registers are clock-gated without a tree, run is decoded, A and D unbuffered, PRE_N on buf_4.
     - read_energy_address
   * - B10
     - minor
     - ss, 1.0 V, 85 C: inputs 0.7 ns ahead of edge 0 misrouted a write. The datasheet also misplaced the first request and omitted DOUT's load.
     - The datasheet follows the benches.
     - "Input capture at 1.0 V"

Review of the plan's new parts
------------------------------

The fixes above and the plan's later parts were read by one reviewer who had no part in them, by reading and hand calculation. The plan carried every fix before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - SAE fired through the kit's clock gate inside lk_ctrl still carries the clock tree, because the tree step clusters the gate's clock pin under a leaf buffer, and the platform lists the clock gates as cells not to use.
     - SAE and REN are fired by lk_fire in lk_macro on VDDP from the CLK pin, and lk_ctrl supplies only their windows. The flow prints each output's clock latency.
     - read_access at every corner, and the flow bench's clock_latency figures
   * - P2
     - serious
     - A gated clock lasts only while CLK is high, so REN fired that way falls near edge 2 and RBL floats for the rest of the development.
     - Each fired signal is the gated clock OR its window, so REN holds until after edge 2 and SAE through phase 2. The datasheet states the duty cycle range, and one access run is made at its worst end.
     - the margin rows, access_duty_cold at a duty cycle of 60%, and access_flip_margin
   * - P3
     - serious
     - The self-test's port multiplexers on a supply that the host switches off leave SLEEP floating in retention.
     - The multiplexers and their select stay on VDD behind clamps.
     - not built yet, since the macro has no self-test so far
   * - P4
     - serious
     - The repairs add about 30 CPU-minutes to a run already over 200.
     - Every addition comes with its cut, and the detector's samples are instances in one deck. The cuts were made, but the whole run still took 314.8 CPU-minutes (CI run on commit 90aa0e1), over the 200, as B8 records. Unmet.
     - the README's run-time table
   * - P5
     - serious
     - Tiles placed at the frame pitch cannot abut, since the wordlines stop at the tap columns and the bitlines short of the precharge row.
     - The tile gets its continuations drawn into itself.
     - not built yet, since only the 4 x 4 tile is drawn so far
   * - P6
     - minor
     - A self-test that paces on BUSY requests one edge late at slow corners.
     - A fixed four-cycle schedule with BUSY checked at each request.
     - not built yet, since the macro has no self-test so far
   * - P7
     - minor
     - Strike read times typed in per corner go stale when the sequencer changes.
     - The strike bench runs the sequencer and decoder briefly at each corner to set its read times.
     - seu_single_node, and tests/test_strike.py
   * - P8
     - minor
     - An array with one VDD port loses the per-block supplies that R4's known-answer test reads.
     - Each row of tiles keeps its own VDD.
     - not built yet, since only the 4 x 4 tile is drawn so far
