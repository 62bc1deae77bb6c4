Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Every figure is from the schematic. Each names its run, either a ``signoff sim`` run of one bench or the whole sign-off run that CI made on commit d746ec7.

Bit cell leakage over budget
----------------------------

The first cell leaked 4.5 nA per bit at ff_hot (``signoff sim hold``), against a cell budget of 2.5 nA. Its NMOS had been drawn long to cut leakage, but in this kit an NMOS near minimum width leaks more as its length grows, so the long devices made it worse. The pull-downs, access devices and read port went back to 0.13 um and the PMOS stayed long (0.35 um). The column now leaks 3.41 nA per bit at ff_hot in the whole sign-off run, of which the cells take 2.7 nA (``signoff sim hold``). The cell is still 0.2 nA over its own share of the budget, and the row is met because the column periphery takes less than its 0.5 nA.

Macro hold leakage over the limit
---------------------------------

The hold bench holds a column with its precharge and write drivers, as the plan budgets it. The decoder, the 16 sense latches and lk_ctrl are shared by all 256 bits and were left out of that budget. The hold_periphery bench at ff_hot gives, in ``signoff sim`` and in the whole sign-off run alike, 934 nA for lk_ctrl, 360 nA for the sense latches and 160 nA for the decoder, which is 5.68 nA per bit. With the column's 3.41 nA the macro leaks 9.09 nA per bit against the 4 nA of the specification. Most of it is the 26 standard-cell flip-flops of lk_ctrl at 1.32 V and 85 C. No fix has been tried yet, and the goal hold_macro_na stands on the pending list with this figure.

Write driver leakage
--------------------

The idle write driver holds both bitlines low with an NMOS that must sink a struck node's current without letting the bitline move, so the partner node is not dragged. A wider output NMOS bought little and added gate leakage that flows whenever the column is idle. At 1 um it costs 0.19 nA per bit at ff_hot (``signoff sim hold``). In a copy of the strike bench that also saved the bitlines (``signoff sim``, tt), the idle bitlines stayed within 21 mV of VSS through all 32 strikes.

Hold bench start state
----------------------

A symmetric DICE has a DC solution with every node at mid-rail, which an operating point can find and which draws microamps. Every cell of the hold bench is set by .ic, and ``measure.leakage`` fails the run unless every storage node ends within 10% of the rail its data needs. The supply current is averaged over the second half of the run, and the measure fails unless the two quarters of that window agree within 10%.

Sense latch offset
------------------

The first StrongARM latch had an offset sigma of 14.5 mV over 40 mismatch runs of the margin bench at ss, 1.0 V (``signoff sim margin``), above the 10 mV of the plan. The input pair was lengthened to 1 um by 0.8 um and the cross-coupled NMOS to 0.6 um by 0.45 um, which gives 8.4 mV at ss_cold and 9.7 mV at ss, 85 C in the whole sign-off run. The longer input devices also carry more current at the 0.6 V gate of VREF, because of the kit's reverse short-channel effect.

Margin bench search
-------------------

The margin bench sets RBL to a trial level through a transmission gate and floats it before SAE. With rail-driven gates at 1.0 V and ss, the gate passes nothing between about 0.5 V and 0.65 V, so the search stalled exactly where the trip point lies. The gate controls now swing from VDD - 1.5 V to 1.5 V in this bench only.

A trial close to the trip point can still be resolving when the bench judges it, so the search failed on a decision that was merely slow. The search now needs one fully fired decision of each kind, and keeps the RBL level of the closest decision of each kind.

Sequencer glitches
------------------

WDE was first decoded from the phase counter and the write flag. At edge 0 of a read that follows a write both change, and the decode glitched high, so the write drivers briefly drove the bitlines. WDE is now a register of its own. SAE is REN delayed by one cycle in a register, which also keeps the inverter of a falling counter bit out of the clock-to-SAE path.

A_Q first cleared asynchronously on RST_N. A reset asserted while a wordline enable was falling moved the row address under it, and the decoder pulsed another row. A_Q and the write flag now clear on the clock while RST_N is low.

Yosys writes the ports of lk_ctrl in its own order, which did not match the order the macro instantiates. ``scripts/ctrl_netlist.py`` now writes the subcircuit with the port order that the Makefile passes, and its test checks that order.

Sequencer netlist at the other corners
--------------------------------------

The first whole sign-off run gave lk_ctrl its synthesised netlist under the ``netlist`` key only. signoff used it at tt, but stopped function_corners and read_access at every other corner with "lk_ctrl has no schematic". The same file is now the ``schematic`` of lk_ctrl, and the second whole run simulated it at all five corners.

Macro bench started one cycle early
-----------------------------------

CS and WE first rose 1.5 cycles ahead of the intended edge 0, so the sequencer took the first request one edge early. The bits were still right, but the access bench measured read access from the wrong edge. The requests now rise on the falling clock edge just before edge 0, and the bench prints the first edge and the clock period so that the measure reads them from the run.

Macro bench CPU
---------------

The slice is the longest run. With ``method=gear``, ``signoff sim macro`` at tt, pattern 0, took the following CPU time.

.. list-table::
   :header-rows: 1

   * - Options
     - CPU (s)
   * - reltol 1e-4, no KLU
     - 1447
   * - reltol 1e-4, KLU
     - 1314
   * - reltol 1e-3, KLU
     - 563
   * - reltol 1e-3, KLU, 100 ps input edges
     - 549

KLU saved about 10% and the looser reltol more than half, while gentler edges gave almost nothing. The macro and access benches keep KLU and reltol 1e-3, and 50 ps edges. The run without KLU came from a copy of the deck that still had the early start above, and its bits are not comparable, so only its CPU time is used here. In the whole sign-off run the longest macro run took 653 s.

Pair critical charge
--------------------

The pair bench finds 6.235 fC at tt in the whole sign-off run, against the 20 fC stretch goal. When q1 and q2 are struck together, both nodes of the pair that hold the state are flipped at once, and the cell has no node left to restore them. The long, narrow pull-ups that let the write win also restore slowly. The stretch row is printed and gates nothing, and no attempt to raise it has been made. A larger pair charge needs stronger pull-ups and wider node spacing in the drawn cell, which the write margin must then be checked against.

Margin bench timed by the sequencer
-----------------------------------

The margin bench first raised RWL and SAE from fixed budgets (0.8 ns after the clock edge at 1.0 V), so its margins did not follow the transistors' own timing. The read is now driven by lk_ctrl and lk_decoder from a 500 MHz clock through 500 Ohm, and PRE_N comes from lk_ctrl too. Row 0 is read in one access, with a stored 0 on column 0 and a stored 1 on column 1, and RBL0, RBL1 and VREF are sampled as SAE starts to rise. The high margin therefore pairs RBL1 with the trip point of latch 0. Both latches are the same circuit and draw their mismatch apart from the cells, so the figure has the distribution it had when one column was read twice.

The trip point search runs on the same deck reparsed with ``search = 1``, which drops the sequencer, the decoder and their loads. ngspice keeps the seed across the reparse, and every kit device of the column and latches stands ahead of the dropped branch, so they draw the same mismatch in both circuits. The bench compares the threshold shift of both latch inputs and of the last shared device before and after the reparse, and fails the run if they differ. If you add a kit device to this deck, place it above the ``.if`` branch for this reason.

The read runs at reltol 1e-3 and goes straight to gmin stepping, because the sequencer's operating point never converges by plain Newton steps. The trials keep the configured reltol of 1e-4. At 1e-3, a trial close to the trip point stopped with a time step too small at sf, 1.32 V, 85 C (sample 2 of ``signoff sim margin --samples 4`` at that crossing), and the same sample passed at 1e-4.

The figures below are from ``signoff sim signoff/lilkeep.toml margin --corner ss_cold -j 2`` on the schematic, 40 samples at each temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - -20 C
     - 85 C
   * - low margin, mean
     - 638.0 mV
     - 634.2 mV
   * - low margin, sigma
     - 17.0 mV
     - 13.5 mV
   * - low margin, mean less 4 sigma
     - 570.1 mV
     - 580.2 mV
   * - high margin, mean
     - 405.7 mV
     - 407.3 mV
   * - high margin, sigma
     - 8.6 mV
     - 9.7 mV
   * - high margin, mean less 4 sigma
     - 371.3 mV
     - 368.5 mV
   * - latch offset, sigma
     - 8.6 mV
     - 9.8 mV
   * - RWL0 from the CLK pin edge 1, mean
     - 1.06 ns
     - 0.99 ns
   * - SAE from the CLK pin edge 2, mean
     - 0.58 ns
     - 0.55 ns
   * - RBL0 at sense enable, mean (largest)
     - 16 mV (93 mV)
     - 14 mV (57 mV)

With the fixed budgets, the whole sign-off run on commit d746ec7 gave 620 mV and 610 mV of low margin and 372 mV and 369 mV of high margin, mean less 4 sigma. The low margin's sigma has doubled because RBL0 is no longer fully discharged when SAE rises, so the read stack's own mismatch now shows. Every goal still holds with more than 300 mV to spare.

RWL rises 0.26 ns later than the plan's 0.8 ns at ss_cold. In one run, CLK to REN inside lk_ctrl took 0.82 ns and REN to RWL0 in the decoder 0.25 ns. SAE comes 0.22 ns early, so RBL still develops for about 1.5 ns, more than the 1.2 ns the plan requires.

The bench costs about 1.5 times its earlier CPU. Run two at a time beside the earlier deck on the same sample, one run took 38.6 s and 37.3 s against 27.0 s and 23.2 s, and 23.3 s and 25.4 s against 16.1 s and 16.2 s with trials at reltol 1e-3. Most of the increase is the parse and the operating point of about 1,900 devices, which take about 7 s before the read starts, and the read itself, about 7 s. The 80 runs took 4,198 CPU-seconds in ``signoff sim`` on a machine shared with other jobs. About 44 CPU-minutes are therefore expected in CI against 29 before, which is more than the 35 that were allowed for this bench.

Crossings of supply, temperature, process and passives
-------------------------------------------------------

The CI corners pair slow with cold and fast with hot. Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow. The runs use a scratch configuration that is not committed. You can rebuild it as ``build/crossings.toml``:

.. code-block:: toml

   include = "signoff/lilkeep.toml"

   [[corner]]
   name = "ss_cold_bcs"
   process = "ss"
   vdd = 1.0
   temp = -20
   res = "bcs"
   cap = "bcs"
   hbt = "bcs"

   [[corner]]
   name = "ff_hot_wcs"
   process = "ff"
   vdd = 1.32
   temp = 85
   res = "wcs"
   cap = "wcs"
   hbt = "wcs"

Each crossing is a corner of that file with its supply and temperature moved by ``--at``, for example ``signoff sim build/crossings.toml strike --corner sf_cold --at vdd=1.32 --at temp=85 -j 2``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and ``--at``
     - Passives
   * - ss, 1.0 V, 85 C
     - ss_cold, temp=85
     - wcs
   * - ff, 1.0 V, 85 C
     - ff_hot, vdd=1.0
     - bcs
   * - ff, 1.32 V, -20 C
     - ff_hot, temp=-20
     - bcs
   * - sf, 1.32 V, 85 C
     - sf_cold, vdd=1.32, temp=85
     - nominal
   * - fs, 1.32 V, -20 C
     - fs_hot, vdd=1.32, temp=-20
     - nominal
   * - ss, 1.0 V, -20 C
     - ss_cold_bcs
     - bcs
   * - ff, 1.32 V, 85 C
     - ff_hot_wcs
     - wcs

The write bench ran its 40 samples, the margin bench 4 samples (``--samples 4``) and the strike and access benches one run each. The access bench ran with ``--at tclk=2e-9`` at the two crossings where the slice is slowest. At ss, 1.0 V, 85 C the margin figures are the 40 samples of the locked hot rows, which run at that crossing. Every figure is from the schematic, and every row that these benches judge was met. signoff also printed the stretch row read_access_1ghz for the access runs, which ran with a 2 ns clock, so that row is left out.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Figures
     - Result
   * - ss, 1.0 V, 85 C
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.42 ns
     - met
   * - ss, 1.0 V, 85 C
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - ss, 1.0 V, 85 C
     - margin
     - low 634.2 mV (sigma 13.5 mV), high 407.3 mV (sigma 9.7 mV)
     - met
   * - ss, 1.0 V, 85 C
     - access
     - read access 5.37 ns, 0 bits wrong
     - met
   * - ff, 1.0 V, 85 C
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.29 ns
     - met
   * - ff, 1.0 V, 85 C
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - ff, 1.0 V, 85 C
     - margin
     - low 628.1 mV (sigma 9.6 mV), high 423.1 mV (sigma 9.3 mV)
     - met
   * - ff, 1.32 V, -20 C
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.17 ns
     - met
   * - ff, 1.32 V, -20 C
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - ff, 1.32 V, -20 C
     - margin
     - low 844.5 mV (sigma 8.8 mV), high 550.2 mV (sigma 8.5 mV)
     - met
   * - sf, 1.32 V, 85 C
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.22 ns
     - met
   * - sf, 1.32 V, 85 C
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - sf, 1.32 V, 85 C
     - margin
     - low 844.4 mV (sigma 9.8 mV), high 542.8 mV (sigma 9.2 mV)
     - met
   * - fs, 1.32 V, -20 C
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.18 ns
     - met
   * - fs, 1.32 V, -20 C
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - fs, 1.32 V, -20 C
     - margin
     - low 851.5 mV (sigma 8.0 mV), high 542.7 mV (sigma 6.7 mV)
     - met
   * - ss, 1.0 V, -20 C, bcs
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.37 ns
     - met
   * - ss, 1.0 V, -20 C, bcs
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - ss, 1.0 V, -20 C, bcs
     - margin
     - low 623.8 mV (sigma 5.9 mV), high 421.4 mV (sigma 9.7 mV)
     - met
   * - ss, 1.0 V, -20 C, bcs
     - access
     - read access 5.40 ns, 0 bits wrong
     - met
   * - ff, 1.32 V, 85 C, wcs
     - write
     - 4 nodes set in 40 of 40 samples, settled within 0.20 ns
     - met
   * - ff, 1.32 V, 85 C, wcs
     - strike
     - 0 upsets in 32 cases, 30.74 fC, 0 read errors
     - met
   * - ff, 1.32 V, 85 C, wcs
     - margin
     - low 851.1 mV (sigma 11.5 mV), high 533.1 mV (sigma 10.9 mV)
     - met

The margin figures are the means of the margin rows, judged against their 50 mV. With 4 samples the sigma is only a rough guide, but mean less 4 sigma stays above 360 mV at every crossing. The sequencer's timing at the crossings follows from the same margin runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - RWL0 from CLK edge 1 (ns)
     - SAE from CLK edge 2 (ns)
   * - ss, 1.0 V, 85 C
     - 0.99
     - 0.55
   * - ff, 1.0 V, 85 C
     - 0.63
     - 0.34
   * - ff, 1.32 V, -20 C
     - 0.36
     - 0.20
   * - sf, 1.32 V, 85 C
     - 0.44
     - 0.25
   * - fs, 1.32 V, -20 C
     - 0.43
     - 0.25
   * - ss, 1.0 V, -20 C, bcs
     - 1.07
     - 0.58
   * - ff, 1.32 V, 85 C, wcs
     - 0.38
     - 0.21

The slice is slowest at the two ss crossings, so the access bench ran there. No block stopped working or missed a row at any crossing, so no row was added to signoff/lilkeep.toml. The only failure met was the margin bench's own, a trial that stopped with a time step too small at sf, 1.32 V, 85 C while the trials ran at reltol 1e-3, as described under the margin bench above.
