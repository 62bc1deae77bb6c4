Lilkeep datasheet
=================

Lilkeep is a 16-word by 16-bit static memory macro on IHP SG13G2 for an implantable cardiac monitor, where it holds sensing thresholds and therapy settings through radiotherapy. Its bit cell keeps its data when a particle strike of 30 fC hits any one storage node. The cell has 14 sg13_lv transistors: a DICE quad of four interlocked nodes (q1, qn1, q2, qn2), four NMOS write access devices that drive all four nodes at once, and a read port of two series NMOS onto one read bitline, so a read never disturbs the quad. The macro runs from one supply of 1.0 to 1.32 V over -20 to 85 C, makes one access every four cycles of a 500 MHz clock, and has a retention mode in which only the array and its row and write circuits stay powered.

Block diagram
-------------

::

    CLK RST_N SLEEP CS WE A[3:0] D[15:0]                          VREF
         |                                                          |
    +-----------------+ A_Q WEN         +------------+ WWL RWL  +----------------------+
    | lk_ctrl on VDDP |---- clamps ---->| lk_decoder |--------->| 16 x 16 lk_cell,     |
    |                 |- REN_EN -> lk_fire - REN ->|            | as 4 x 4 lk_tile     |
    |                 |---- PRE_N ------------------------------>|                      |
    |                 |---- WDE D_Q -- clamps --> 16 x lk_write_driver - BL BLB ---->|
    |                 |- SAE_EN -> lk_fire - SAE -> 16 x lk_sense on VDDP <-- RBL ---+
    +-----------------+    (lk_fire on VDDP, fed from CLK)   | DOUT, clamped in the output stage
           | BUSY_CTRL                                  DOUT[15:0]
    +-----------------+
    | lk_power_switch |-- VDDP, ISO_EARLY, ISO_LATE, VDDP_OK (lk_detector)
    +-----------------+-- BUSY

lk_ctrl is the sequencer and input register. It runs with the sense latches and the read bitline precharge on VDDP, a rail that lk_power_switch switches from VDD. The array, lk_decoder and the write drivers are on VDD. The clamps hold the wordline enables, the address, the write data and DOUT at fixed levels while VDDP is off. Two firing gates, lk_fire on VDDP, raise REN and SAE from the CLK pin, each the gated clock OR its window from lk_ctrl, so that lk_ctrl's clock gates do not stand in front of them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - Clock, 500 MHz nominal
   * - RST_N
     - in
     - Asynchronous reset, active low. It returns the macro to idle from any phase.
   * - SLEEP
     - in
     - Retention while high. Raise it while BUSY is low.
   * - CS
     - in
     - Access request, sampled at a rising CLK edge while BUSY is low
   * - WE
     - in
     - High for a write, sampled with CS
   * - A0 to A3
     - in
     - Word address, sampled with CS
   * - D0 to D15
     - in
     - Write data, sampled with CS in a write
   * - VREF
     - in
     - Sense reference, 0.65 VDD through 5 kOhm. It is decoupled inside the macro by a 0.30 pF MIM capacitor.
   * - DOUT0 to DOUT15
     - out
     - Read data, held until the next read and held low in retention
   * - BUSY
     - out
     - High in the first three cycles of an access, in reset until one cycle after its release, and in retention until the wake ends
   * - VDD, VSS
     - supply
     - The only supply. VDDP is switched from VDD inside the macro.

Access protocol
---------------

An access starts at a rising edge of CLK where CS is high and BUSY is low, called edge 0 below. CS, WE, A0 to A3 and, in a write, D0 to D15 are captured at edge 0. The access then runs four phases of one clock cycle each. BUSY is low in the last phase, so a request held high at edge 4 starts the next access at once, and you can keep CS high to access every four cycles. Change WE, A0 to A3 and D0 to D15 at least 1.5 cycles ahead of edge 0, and raise CS at the falling edge before it or earlier, as the testbenches do. At 1.0 V, inputs that change at the falling edge before edge 0 can be captured from the previous access, which loses a write. The setup and hold times have not been characterised.

A read precharges the read bitlines (RBL) until edge 0, raises the read wordline of the addressed row for one cycle, and fires a StrongARM latch in each column against VREF at edge 2. A cell storing 0 pulls its RBL low, and a cell storing 1 leaves it high. A write drives BL and BLB from the write drivers through phases 0 to 2 and pulses the write wordline for the whole of phase 1, so all four nodes of each cell are driven at once. DOUT changes only in a read.

.. list-table:: Phases of an access at 500 MHz
   :header-rows: 1
   :widths: 8 14 33 33 12

   * - Phase
     - Time from edge 0
     - Read
     - Write
     - BUSY
   * - 0
     - 0 to 2 ns
     - Precharge off, the decoder settles on the address
     - Write drivers on, BL and BLB settle to D and its inverse
     - high
   * - 1
     - 2 to 4 ns
     - Read wordline high, RBL falls in columns that store 0
     - Write wordline high for 2 ns
     - high
   * - 2
     - 4 to 6 ns
     - Read wordline low, sense enable high, the latches decide and DOUT updates
     - Write wordline low, the drivers hold BL and BLB
     - high
   * - 3
     - 6 to 8 ns
     - Sense enable low, precharge on
     - Write drivers off, both bitlines held low, precharge on
     - low

.. list-table:: Read timing at 500 MHz
   :header-rows: 1
   :widths: 40 60

   * - Parameter
     - Value
   * - Read access, from edge 0 at the CLK pin to the slowest DOUT at VDD/2, with 10 fF on each DOUT
     - At most 6 ns at every corner (row read_access). The figure at each corner is in the electrical table.
   * - DOUT valid
     - From 6 ns after edge 0 of a read until edge 2 of the next read
   * - Access rate
     - One access every four cycles (8 ns)
   * - Clock duty cycle
     - CLK high for 40% to 60% of its period. The 60% end gives the firing gates of REN and SAE the shortest low phase in which to latch their windows, and row access_duty_cold reads at that end at ss_cold.

The wordlines are never high while the precharge is on, so a read bitline never sees a path from VDDP to VSS. Outside an access the precharge is on, both wordlines of every row are low and the write drivers hold BL and BLB low.

RST_N low returns the sequencer to idle at once and closes any open wordline. Its release passes through two flops, and BUSY stays high until one cycle after that, so a request is taken from the fourth CLK edge after RST_N rises. After power-up the VDDP detector holds the sequencer in reset until VDDP has risen, so wait for BUSY to fall before the first request. A reset in the middle of an access may lose the word in flight, which then keeps its old value or takes its new one. Every other word keeps its value.

Retention protocol
------------------

In retention lk_power_switch turns off the PMOS header of VDDP, the rail of lk_ctrl, the sense latches and the precharge. The array, the decoder and the write drivers stay on VDD and keep every word.

.. list-table:: Retention
   :header-rows: 1
   :widths: 12 30 58

   * - Step
     - You
     - The macro
   * - Enter
     - Raise SLEEP while BUSY is low, between accesses.
     - ISO_EARLY clamps the wordline enables, then ISO_LATE clamps the address, the write data and DOUT, and the header turns VDDP off. BUSY is high and DOUT is low.
   * - Retain
     - Keep SLEEP high.
     - Every word is held on VDD while VDDP collapses towards 0. The supply current is that of row hold_leakage.
   * - Leave
     - Lower SLEEP, with CLK running.
     - The header turns on and VDDP rises. The VDDP detector then releases the clamps and the sequencer's reset, which leaves reset on the clock's edges.
   * - Resume
     - Wait for BUSY to fall, then start the next access.
     - BUSY falls after the wake time (row wake_time), and the first read returns the word held through retention (row retention_read).

A SLEEP raised in the middle of an access may lose the word in flight, as a reset does, and every other word keeps its value. In retention VDDP does not fall to 0. It settles where the header's off-current balances the leakage of the VDDP domain, near 14 mV at ff_hot, with about 3.68 nA per bit, in hold bench runs of 800 ns made for the review of the built design (schematic periphery, extracted tile, before the detector gained its hysteresis). The hold_leakage row is measured from VDDP at 0, the start of retention, and the resting level has not been rerun on the final design. The current with the clock stopped and VDDP on is row hold_idle.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.0 to 1.32 V, 1.2 V nominal
   * - Temperature
     - -20 to 85 C
   * - Reference VREF
     - 0.65 VDD through 5 kOhm
   * - Clock
     - 500 MHz (2 ns period)

Every row of the specification is checked at the five corners below, or at those that the row names. Where matching matters (write_pulse and the margin rows), each corner is run as 40 mismatch samples. The margin rows are also run at ss_cold with the temperature raised to 85 C.

.. list-table:: Corners
   :header-rows: 1
   :widths: 12 10 10 10 18 40

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
     - Purpose
   * - tt
     - tt
     - 1.2
     - 27
     - typical
     - Typical figures, read energy and the stretch rows
   * - ss_cold
     - ss
     - 1.0
     - -20
     - worst case (wcs)
     - Slowest read, least headroom and the read margin
   * - ff_hot
     - ff
     - 1.32
     - 85
     - best case (bcs)
     - Highest leakage
   * - sf_cold
     - sf
     - 1.0
     - -20
     - typical
     - Slow NMOS against fast PMOS, for the cell's write and restore fights
   * - fs_hot
     - fs
     - 1.0
     - 85
     - typical
     - Fast NMOS against slow PMOS, the other side of the same fights

Electrical characteristics
--------------------------

Every bench that holds lk_tile simulates its extracted layout, the Magic extraction of the drawn tile with its devices and the capacitance of its wires and without wire resistance. The other blocks are simulated from their schematics, and the cells that stand as loads carry the extracted tile's wire per cell. The logic rows are a digital simulation of the RTL. The Source column gives this for each row. signoff's own table labels every row of signoff/lilkeep.toml "on the schematic", because the configuration is of kind models.

.. include:: electrical.rst

Figures outside the table
~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are not rows of the specification. They are from the CI run on commit aee3d51, from which the table was drawn, and from ``make layout`` on the same design.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Figure
     - Value
     - From
   * - lk_tile size
     - 31.20 um by 15.77 um (492 um2)
     - ``make layout``, drawn layout
   * - lk_cell size
     - 6.8 um by 3.14 um
     - ``make layout``, drawn layout
   * - Least distance between the diffusions of a sensitive pair (q1 and q2, qn1 and qn2)
     - 3.72 um
     - ``make layout``, drawn layout
   * - lk_ctrl's share of the read energy at tt
     - 1.39 pJ of 3.23 pJ
     - model bench's access read, tt, extracted tile
   * - RBL's development before SAE, slowest bit at ss_cold
     - 1.23 ns
     - access bench, extracted tile
   * - Set-reset latch's flip before SAE falls, least over the corners
     - 2.19 ns (ff_hot)
     - access bench, extracted tile
   * - Model's pair critical charge at tt, beside qcrit_pair
     - 10.79 fC
     - model bench, tt, from the model
   * - Access slice's slowest bit, read by the model bench, tt and ss_cold
     - 4.60 ns and 5.12 ns
     - model bench, extracted tile
   * - Setup and hold slack of the flow at its slow corner (1.08 V, 125 C)
     - 0.242 ns and 0.062 ns
     - flow bench, routed netlist
   * - Setup and hold slack of the flow at its fast corner (1.32 V, -40 C)
     - 0.659 ns and 0.053 ns
     - flow bench, routed netlist
   * - Clock latency of the outputs' launching flops at the flow's slow corner, through the clock gates
     - 0.23 ns (PRE_N, BUSY, WDE), 0.28 ns (WEN, REN_EN, SAE_EN, A_Q) and 0.49 ns (D_Q)
     - flow bench, routed netlist
   * - CPU of the whole CI run, user and system
     - 314.8 CPU-minutes on commit 90aa0e1 (366.9 on commit aee3d51 with the same decks, 585.2 on commit c2dfecd on a slower day of the same machine)
     - ``time bash .ci/run``

Only lk_tile is drawn. The array of 16 tiles and the periphery have no layout yet, so the macro has no area figure.

Figures
-------

.. figure:: figures/lk_tile.png

   The 4 x 4 tile as drawn, from ``make layout-png`` on the layout that every extracted bench simulates.

.. figure:: figures/margin.png

   Read margins of the 40 mismatch samples at ss, 1.0 V, -20 C and 85 C, from the margin bench of |run| on the extracted tile.

.. figure:: figures/strike.png

   The four storage nodes of cell r1c2, which stores 1, when a strike pulls q1 down in hold at tt, from the strike bench of |run| on the extracted tile.

.. figure:: figures/read.png

   One read at tt, from the model bench's run of the access slice in |run| on the extracted tile: all ones written and read, then all zeros.

.. figure:: figures/access.png

   Read access against supply from the model, with the access bench's figure (circles) and the model bench's own transistor read (squares) at each corner of the CI run on commit fc77581, both on the extracted tile. This figure was drawn before the firing gates and the routed sequencer, and has not been redrawn, because the model sweep that it needs takes about two CPU-hours with the model bench's mismatch runs.

.. figure:: figures/error_rate.png

   Read error rate of each stored value against supply from the model, with the points from the margin rows of the CI run on commit fc77581 on the extracted tile. Like the access figure, it was drawn before the firing gates and the routed sequencer and has not been redrawn.

``make datasheet-figures`` draws every figure but the tile's, and each figure names its run in its title. margin.png, strike.png, read.png and the electrical table were drawn from the CI run on commit aee3d51. The model's lines in access.png and error_rate.png are from build/model/sweep.csv, written by the command of ``make model-sweep`` (run with 8 cores) on commit bdc0a47, whose model and blocks are those of fc77581.

Model
-----

model/lilkeep.py computes the read access, the read error rate and the critical charge of the sensitive pair from parameters that the model bench measures on block runs at the same supply, temperature and process. The bench then runs the access bench's read itself, with the routed lk_ctrl, the firing gates, the clamps, lk_decoder, the extracted tile and 16 latches, and prints the model's error against the slowest bit of that read as model_access. It also prints the error of the delay after CLK edge 2 alone (edge2_error_pct), since the two clock periods before edge 2 are common to the model and the read.

Read access runs from CLK edge 0 to DOUT at VDD/2:

.. math::

   t_{access} = 2 T_{clk} + t_{SAE} + t_0 + \tau \ln \frac{V_{DD}}{\Delta V} + t_{out}

t_SAE is the sequencer's delay from edge 2 to SAE. t0 and tau describe the StrongARM decision and t_out the set-reset latch and output inverter, each fitted for each stored value from the latch alone at four input differences. ΔV is the latch's input difference as SAE starts: VREF less RBL for a stored 0, RBL less VREF for a stored 1, with VREF = 0.65 VDD. RBL follows

.. math::

   C(V) \frac{dV}{dt} = -\left[I_{off}(V) + s(V_{RWL}) \left(I_{on}(V) - I_{off}(V)\right)\right]

from the column's DC current against its level with the read wordline high and low, its AC capacitance, and the read port's share s of its current at each wordline level. RWL0 is a ramp through its measured 10% and 90% points, and the rise of PRE_N and RWL0 lifts RBL by their coupling capacitance. The access is the slower of the two stored values.

The read margin's mean is VREF + Vos - RBL for a stored 0 and RBL - VREF - Vos for a stored 1, with Vos the lone latch's trip point less VREF, and each read's error rate is the Gaussian tail Q(mean / sigma). Each sigma is the lone latch's offset sigma and the spread of RBL at sense, added in quadrature. The model bench takes both from its own mismatch runs at each corner, 64 read ports under the seed read_stack and 40 latches under the seed latch_offset, with the kit's mismatch section. The margin bench's sigmas from its last recorded run (model/margin_bench.csv) are printed beside them for comparison and are never used, so the error-rate figure compares two independent results.

The pair's critical charge comes from the two node equations of a struck pair, with the cell's DC currents into each node tabulated over both levels, the extracted node and coupling capacitances and the strike I0 (exp(-t / 164 ps) - exp(-t / 50 ps)). The least I0 that flips the pair, times 114 ps, is the charge. The first-order form, node capacitance times the swing to the loop's trip level plus the restoring current times 164 ps, gave about half the pair bench's figure and is printed beside it only.

.. list-table:: Model parameters
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Block run
   * - pre_ns, rwl_ns, sae_ns, rwl_rise_ps, sae_rise_ps
     - the power switch, lk_ctrl, both firing gates, the clamps and lk_decoder taken from lk_macro, with 16 latches, 64 precharge quarters and a row of cells as loads: PRE_N after edge 0, RWL after edge 1, SAE after edge 2, and their edges
   * - read_current_ua, rbl_cap_ff, pre_coupling_ff, rwl_coupling_ff
     - the extracted tile on its column with the precharge and one latch input: DC current of RBL0 against its level, AC capacitance, coupling of PRE_N and RWL0
   * - t0_low_ps, tau_low_ps, output_low_ps, and the same for a stored 1; offset_mv
     - two groups of 16 lk_sense latches, each RBL precharged by lk_precharge and set through a kit pass gate, VREF on lk_macro's MIM capacitor, at four input differences, and a trip point search
   * - node_cap_ff, coupling_cap_ff, restore_ua, trip_v
     - lk_cell: DC currents into q and qn over both levels, and the extracted node and coupling capacitances
   * - sigma_low_mv, sigma_high_mv
     - 64 read ports and 40 latches with the kit's mismatch, under named seeds

The lines of access.png and error_rate.png are from ``make model-sweep``, which runs the block runs alone at tt and ss for five supplies and three temperatures. They are model figures. Only the points on them come from transistor runs.

Sequencer layout flow
---------------------

``make ctrl`` places and routes lk_ctrl with the kit's stock OpenROAD flow on one thread, with a 2 ns clock, a 5% derate on every delay, early and late, and the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners. The host inputs are given half the cycle, which holds at the Liberty's corners only. The outputs must arrive 0.5 ns ahead of the next edge, a budget for the clamps, the decoder, the write drivers and the latches. Four of the kit's clock gates (sg13g2_lgcp_1) clock every register: A_Q and the write flag once an access, D_Q once a write, the counter and WDE's register while a request, an access, WDE or a reset is in hand, and the reset synchroniser until it has released. They are taken off the CLK net while the clock tree step runs, which then finds no sink, and they sit on the CLK pin's own net, so lk_ctrl has no clock tree. The ports have no buffers, because each address or data change through one costs read energy, except CS, whose kit buffer the flow keeps so that hold needs no delay cell on its short path into the counter. Hold repair puts one delay cell on each of A0 to A3, D0 to D15 and WE.

lk_ctrl's transistor netlist is written from the routed netlist, with its clock gates and hold delay cells, and each net carries its total capacitance from the flow's extraction as one capacitor to VSS. Every transistor bench that holds lk_ctrl simulates that netlist, and the flow bench (flow/lk_ctrl.sh) fails unless the simulated netlist is exactly its conversion. The flow bench prints the router's violations, the worst setup and hold slack over both corners, the derate that the final timing applied, and the clock latency of each output's launching flop. The kit's Liberty stops at 1.08 V, so the flow cannot time the 1.0 V corners (ss_cold, sf_cold and fs_hot), nor the typical corner. At those corners the sequencer is covered by the transistor benches only. The flow's ``make lvs`` fails as installed, so its GDS has no LVS, and its route figure is the router's own count, since the kit's DRC deck is not run on the flow's GDS.

Limits not met
--------------

These items are not met in the run of the electrical table.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - State
   * - qcrit_pair (stretch, qcrit_pair in signoff/pending)
     - Missed, 10.69 fC against 20 fC at tt (pair bench, extracted tile, CI run on commit aee3d51). When q1 and q2 are struck together, both nodes that hold the state flip at once and no node is left to restore the cell. The row gates nothing.
   * - Margin bench on the routed sequencer (margin_bench_sequencer in signoff/pending)
     - The margin rows are judged with PRE_N, REN_EN and SAE_EN from sources timed as the routed lk_ctrl drives them in the access slice at ss, 1.0 V, and with RWL and SAE fired through the firing gates from CLK. A trial with the routed lk_ctrl put back lost the read of one of two samples at ss_cold, -20 C, with the cause not found (doc/design_notes.rst).
   * - lk_array and lk_bist (in signoff/pending)
     - The whole extracted array and the March self-test, which the specification names as later work, are not built.
   * - CPU of the whole CI run (ci_cpu_minutes in signoff/pending)
     - 314.8 CPU-minutes in the CI run on commit 90aa0e1 against 180, of which the macro bench took about 174, so a machine of 2 cores could not finish within the 120 minutes of CI. The machine's speed moves the figure by up to a factor of two from one day to another.
