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

The margin bench takes RWL and SAE from the plan's budgets (0.8 ns after the edge at 1.0 V), not from the transistor sequencer.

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

Word line coupling in the tile
------------------------------

In the first drawing of lk_tile, RWL and WWL ran on neighbouring Metal2 tracks along the whole row, and the wire that closes the ring from q1 to the pull-down of qn2 ran next to WWL. The extracted tile (``signoff extract signoff/lk_tile.toml lk_tile``) had 6.5 fF between RWL and WWL in each tile, 17.7 fF on each WWL and 12.3 fF on each RWL, and 1.6 fF from WWL to q1 in every cell. A rising read wordline would have kicked the write wordline of its own row, which holds the access devices of every cell in that row, and the write of cell r3c3 settled 2.18 ns after the wordline rose at tt (``signoff run signoff/lk_tile.toml``, extracted), against 0.19 ns on the schematic (``signoff sim signoff/lk_tile.toml tile_write --schematic``, tt). RWL now runs on the free track below the bitline contacts, and the short jumper from q2 sits between WWL and the two ring wires. The same extraction now gives 0.86 fF between RWL and WWL, 13.0 fF on a WWL, 6.1 to 6.9 fF on an RWL and 0.40 fF from WWL to q1. The write measure's settling time is then 2.07 ns at tt, 2.09 ns at ss_cold and 2.07 ns at ff_hot (``signoff run signoff/lk_tile.toml``, extracted), which the next section explains.

Unequal storage node loads in the tile
--------------------------------------

The four nodes of a drawn cell do not carry equal wire loads. The extracted wiring capacitance of cell r3c3 is 4.23 fF on q1, 3.49 fF on qn2, 2.89 fF on q2 and 2.44 fF on qn1, which also carries the gate of N9 (``signoff extract signoff/lk_tile.toml lk_tile``). With the nodes placed in the order q1, qn1, q2, qn2, the ring closes across the whole cell, from q1 to the pull-down of qn2 and from qn2 to the pull-up of q1. Each of the two nodes therefore carries a 6 um Metal2 wire, and the two wires are neighbours with 1.67 fF between them. They cannot be spaced further apart without a taller cell, because the four Metal2 tracks above the bitline contacts already set its height of 3.14 um. No further fix has been made.

On the extracted tile the write itself is not slower. In ``signoff sim signoff/lilkeep.toml write`` at every corner (extracted tile, 40 mismatch runs each), the four nodes of cell r3c3 cross VDD/2 within 0.6 ns of the wordline's rise at tt and at ss_cold, and stand within 3% of their rails 1 ns after it, well before the 2 ns pulse ends (read from the first sample of each corner). The settling time that the write measure prints (2.05 to 2.13 ns on the extracted tile, 0.19 ns on the schematic) is set by the falling wordline instead. Its edge couples into the high nodes of the cell and pulls q2 down by about 0.13 V at tt and 0.12 V at ss_cold for some 100 ps, just outside the measure's band of 10% of VDD, so the nodes enter the band for good only after the pulse. Every node holds its value 4 ns after the pulse, and write_pulse and tile_write_pulse are met. The coupling between q1 and qn2 joins two nodes that always hold opposite values, so a strike on either one pushes the other towards its own rail.

Reset inside a write
--------------------

The first cut cleared D_Q and WDE at once when RST_N fell. With a write wordline open, the write drivers dropped both bitlines before the wordline had closed, so the open row was written with BL and BLB both low, and a row rewritten with all ones could end holding all zeros. That case was found on the first cut's RTL and was not rerun here.

lk_ctrl now takes its reset from RST_N and VDDP_OK through a two-flop synchroniser, asserted at once and released on the clock. The wordline enables fall at once, while WDE, D_Q, A_Q and the write flag hold through the first clock edge in reset and clear on the second, so the row closes on steady bitlines and its address does not move. WEN is gated by WDE, so no write wordline can open while the drivers hold both bitlines low. A register awake follows the release by one edge, and BUSY stays high until it is set, so requests are taken from the third edge after the release.

The reset bench (``benches/reset.sp``) holds the sequencer behind the power switch, the clamps, the decoder, the write drivers of columns 12 to 15 and rows 0, 1, 14 and 15 of those columns as full cells. It cuts writes and reads at ten points and a write with SLEEP, and counts every bit that ends other than old or new. The logic bench checks that WDE, D_Q and A_Q hold through the first edge in reset, that WEN never rises without WDE, and that a request held through the release of RST_N or VDDP_OK starts a whole access at the edge after BUSY falls.

Benches start one cycle later
-----------------------------

Because BUSY now stays high until the third edge after RST_N rises, the macro and access benches, which release RST_N at one clock period, missed their first request at edge 3.5 tclk and measured read access from the wrong edge (6.85 ns at tt in ``signoff sim access``). Their first edge 0 is now at 4.5 tclk.

Hold leakage in retention
-------------------------

The hold bench holds the whole macro in retention: four lk_column blocks of 64 cells, 16 write drivers, the decoder, the clamps and the power switch on VDD, and lk_ctrl and the 16 sense latches on VDDP. VDDP starts at 0. Blocks 0 and 1 store 0 and blocks 2 and 3 store 1, each on its own supply with its write drivers, and ``measure.leakage`` counts every bit at the worse stored value. Every figure below is from ``signoff sim hold`` at ff_hot on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Shared blocks (nA)
     - Macro per bit (nA)
   * - 1
     - run started without an operating point, so VDDP began near 0.1 V
     - 340
     - 4.25
   * - 2
     - RWL driver PMOS of the decoder at 0.2 um instead of 0.15 um, same start
     - 291
     - 4.06
   * - 3
     - operating point with VDDP held at 0 by .ic, found with KLU
     - 207
     - 3.68

The third attempt meets the specification's 4 nA. The first two did not start from a collapsed VDDP, so they are not valid figures for the row. Without KLU the operating point of the collapsed domain did not converge within ten minutes. The cells with their write drivers take 2.87 nA per bit storing 0 and 2.82 nA storing 1. In a scratch run under the conditions of the first attempt the shared 340 nA split into 174 nA for the decoder, 67 nA for the 39 clamps and 98 nA for the power switch, whose header alone leaks about 50 nA.

Note that the shared current rises with VDDP. In a 400 ns run that started with VDDP near 0.1 V it fell from 316 nA to 228 nA while VDDP decayed to 0.057 V, because the long NMOS of the VDDP detector and the clamp inputs conduct more as VDDP rises. A macro that rests with VDDP at its own balance of header and domain leakage may therefore draw more than the figure at VDDP = 0, and that balance has not been simulated.

The idle figure of the same bench, out of retention with the clock stopped, is 10.43 nA per bit at ff_hot, of which 1,936 nA is shared.

Power switch
------------

The header is 200 um of sg13_lv_pmos at 0.5 um, and VDDP is decoupled by a 36 um by 36 um MIM capacitor (about 2 pF). A run of the power switch alone (``signoff sim`` of a scratch bench, schematic) gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDDP_OK trip, share of VDD
     - ISO_LATE after ISO_EARLY (ns)
     - Leakage in retention (nA)
   * - tt
     - 0.74
     - 1.32
     - 1.2
   * - ss_cold
     - 0.65
     - 2.45
     - 0.05
   * - ff_hot
     - 0.85
     - 0.99
     - 57

The detector is a ratioed inverter on VDD, so its trip point follows VDD less a PMOS threshold, and 0.8 VDD is reached only at ff_hot. A wider PMOS and a longer NMOS stack raised it by about 0.05 of VDD for each fourfold step in their strength ratio. The trip point must stay above the VDDP droop in use, which the access bench prints (8.2% at tt).

Retention, reset and read with the clamps
-----------------------------------------

Every figure below is from the schematic, each from one ``signoff sim`` run of the named bench. The time is that of the run's folder, from its deck to its log, with one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Figures
     - Run time (s)
   * - retention
     - tt
     - 0 bits wrong, wake 13.50 ns
     - 188
   * - retention
     - ss_cold
     - 0 bits wrong, wake 18.04 ns
     - 113
   * - retention
     - ff_hot
     - 0 bits wrong, wake 13.37 ns
     - 122
   * - reset
     - tt
     - 0 of 176 bits wrong
     - 347
   * - reset
     - ss_cold
     - 0 of 176 bits wrong
     - 334
   * - hold
     - ff_hot
     - 3.68 nA per bit in retention
     - 184
   * - hold, retain = 0
     - ff_hot
     - 10.43 nA per bit idle
     - 248
   * - hold
     - ss_cold
     - 0.0034 nA per bit in retention, every storage node on its rail
     - 301
   * - macro, pattern 0
     - tt
     - 0 of 76 bits wrong
     - 900
   * - strike
     - tt
     - 0 upsets in 48 cases, least charge 30.74 fC, 0 read errors
     - 260
   * - access
     - tt
     - read 4.85 ns, 3.04 pJ, lk_ctrl 1.80 pJ, VDDP droop 8.2%
     - 164
   * - access, tclk = 1 ns
     - tt
     - read 2.87 ns
     - 179

The strike bench now runs its 16 hold cases twice, once idle with RBL held by the precharge and once in retention, with the precharge rail collapsed to 0 so that RBL floats. The bench does not save RBL, so its level in those slots was not looked at.

The wake is two to three clock cycles of header turn-on and VDDP rise, the two edges of the reset release and the edge that sets awake. In the reset bench every write cut in phase 1 kept its old word or took its new one, the rewrite of all ones cut in mid-pulse kept all ones, and the write cut by SLEEP in phase 1 kept its old word while row 0 kept its own.

The DOUT and REN clamps put a NAND2 and an inverter in the read path, and read access at tt rose from 4.69 ns to 4.85 ns (2.87 ns at 1 GHz against the 3 ns stretch row). The read energy rose from 2.64 pJ to 3.04 pJ. lk_ctrl's share, now read from the current of its 0.1 Ohm supply strap, is 1.80 pJ against 1.63 pJ, since it has three more flops. The remaining 0.23 pJ of the rise was not split further.

Idle current at ss_cold does not settle
---------------------------------------

The hold bench with retain = 0 at ss_cold failed its settling check (``signoff sim hold --corner ss_cold``, schematic): the shared current fell from 30.4 nA to 20.9 nA between the two quarters of its averaging window, so the 60 ns run is too short for the idle sequencer and latches to settle at -20 C. The idle row is printed at ff_hot only, where it settles, so no row fails. A longer run at ss_cold was not tried.

Hold leakage at a resting VDDP
------------------------------

The hold bench starts retention with VDDP at 0. The shared current rises with VDDP, because the long NMOS stack of the VDDP detector and the clamp inputs conduct more, so a macro that rests with VDDP above 0 would draw more than the bench shows. Two runs of ``signoff sim hold --corner ff_hot`` on the schematic tile bound the resting level and its current. Started at 0, VDDP stays within 1 mV of 0 through the 60 ns run, because the header's off-current is sunk by the periphery on VDDP. Started at 0.132 V (0.1 VDD), VDDP falls to 116 mV by the end of the run. The macro draws 3.68 nA per bit from the start at 0 and 3.85 nA per bit from the start at 0.132 V, so the limit holds for any resting level up to 0.1 VDD. The deck parameter vddp_start of the hold bench sets that start. A detector whose stack is cut while SLEEP is high lowered the figure at 0.132 V to 3.80 nA per bit and left it unchanged at 0, and was not kept, because the resting level lies at 0.

On the extracted tile, the whole macro draws 3.66 nA per bit in retention and 10.41 nA per bit idle with the clock stopped (``signoff sim hold --corner ff_hot``, extracted tile).

Wire loads from the extracted tile
----------------------------------

Before the tile was drawn, every bench carried the estimates of lk_tile_wires (3.8 fF per tile on a wordline, 2.9 fF per tile on a bitline) and the same figures per cell for the lumped cells. The extracted tile (``signoff extract signoff/lk_tile.toml lk_tile``) carries 12.9 fF on each WWL, 6.1 to 6.9 fF on each RWL, 7.8 fF on each BL, 7.5 fF on each BLB and 3.8 fF on each RBL, which is up to three times the estimate. lk_tile_wires is gone, since every bench that holds the tile simulates its extraction. The cells that stand as loads now carry the extracted figures per cell (3.24 fF on WWL, 1.62 fF on RWL, 1.95 fF on BL, 1.87 fF on BLB, 0.94 fF on RBL), in the slice, the strike, pair, write and margin benches, and the reset bench.

Tile nodes inside the slice
---------------------------

The first run of the macro bench on the extracted tile stopped at once with an .ic syntax error on ``v(xmacro.xtile.xr0c0.q1)`` (``signoff sim macro``, tt). signoff renames the nodes of an extracted cell from xtile.xr0c0.q1 to xtile.xr0c0_q1 only where the tile is placed in the deck itself. Inside lk_macro or lk_column the deck's names are passed as written, and the flat extracted tile has no instance xr0c0. The macro, access, retention and hold benches now name the storage nodes of their nested tiles as the extraction does (xmacro.xtile.xr0c0_q1), and ``measure.wrdata`` reads every such column under its schematic name, so the measures serve both forms. These four benches therefore run on the extracted tile only, and ``--schematic`` stops them at their .ic lines.

Macro bench CPU, second round
-----------------------------

The slice holds fewer full cells now. Column 15 is full in every row and row 15 in every column, as before, and the tile stands for rows 12 to 15 of columns 12 to 15. Rows 0 to 11 of columns 12 to 14 became loads. The bench checks 40 bits a pattern instead of 76. Each run below is ``signoff sim`` of the macro bench at tt, pattern 0, one ngspice thread, on the slice before the clamps and the power switch were added, with up to four runs sharing the machine, so the times are wall times of the run and not exact CPU.

.. list-table::
   :header-rows: 1

   * - Slice and options
     - Time points
     - Run time (s)
   * - four tiles, reltol 1e-3, KLU, step cap 100 ps
     - 6527
     - 699
   * - four tiles, step cap 200 ps
     - 6156
     - 678
   * - one tile and single cells, step cap 200 ps
     - 6160
     - 570
   * - the same with abstol 1e-10 and vntol 1e-5
     - 6160
     - 657
   * - the same with trtol 20
     - 4785
     - 567
   * - the same with trtol 40, or with reltol 2e-3 and trtol 20
     - 4175
     - 457 to 465

The smaller slice saved about 16%, and a looser truncation error cut the time points by a third. The time step cap and abstol and vntol gave nothing. Against the run with the default trtol, trtol 20 moved the DOUT crossings of bits 3, 14 and 15 by at most 11 ps and trtol 40 by at most 26 ps. The macro and retention benches, which only count bits, take trtol 40, and the access bench, which times the read, takes trtol 20.

On the slice with the power switch and the clamps, a first step of 100 ps with a cap of 200 ps stopped the run with "timestep too small" at VDDP at tt, with trtol 40 at 30 ns and with trtol 20 at 138 ns (``signoff sim macro``, tt, extracted tile). Both settings were returned to a first step of 10 ps and a cap of 100 ps. With these, trtol 40 read all 40 bits right at tt in 4853 time points and 734 s, against 6788 time points and 1025 s with the default trtol, and moved the DOUT crossings by at most 40 ps (``signoff sim`` of copies of the macro bench, tt, pattern 0, extracted tile, three runs sharing the machine).
