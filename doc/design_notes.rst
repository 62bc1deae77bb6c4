Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Each figure names its run, either a ``signoff sim`` run of one bench or a whole sign-off run that CI made on a named commit, and says whether the tile in it was the schematic or the extracted layout. The entries written before the tile was drawn are from the schematic.

Bit cell leakage over budget
----------------------------

The first cell leaked 4.5 nA per bit at ff_hot (``signoff sim hold``, schematic), against a cell budget of 2.5 nA. Its NMOS had been drawn long to cut leakage, but in this kit an NMOS near minimum width leaks more as its length grows, so the long devices made it worse. The pull-downs, access devices and read port went back to 0.13 um and the PMOS stayed long (0.35 um). The column then leaked 3.41 nA per bit at ff_hot in the whole sign-off run on commit d746ec7, of which the cells took 2.7 nA (``signoff sim hold``), both on the schematic. The cell was still 0.2 nA over its own share of the budget, and the row is met because the column periphery takes less than its 0.5 nA.

Macro hold leakage over the limit
---------------------------------

The hold bench holds a column with its precharge and write drivers, as the plan budgets it. The decoder, the 16 sense latches and lk_ctrl are shared by all 256 bits and were left out of that budget. The hold_periphery bench at ff_hot gives, in ``signoff sim`` and in the whole sign-off run on commit d746ec7 alike, both on the schematic, 934 nA for lk_ctrl, 360 nA for the sense latches and 160 nA for the decoder, which is 5.68 nA per bit. With the column's 3.41 nA the macro leaks 9.09 nA per bit against the 4 nA of the specification. Most of it is the 26 standard-cell flip-flops of lk_ctrl at 1.32 V and 85 C. The fix is the retention mode, under Hold leakage in retention below, and the hold bench now holds the whole macro, so the hold_periphery bench and the goal hold_macro_na are gone.

Write driver leakage
--------------------

The idle write driver holds both bitlines low with an NMOS that must sink a struck node's current without letting the bitline move, so the partner node is not dragged. A wider output NMOS bought little and added gate leakage that flows whenever the column is idle. At 1 um it costs 0.19 nA per bit at ff_hot (``signoff sim hold``, schematic). In a copy of the strike bench that also saved the bitlines (``signoff sim``, tt, schematic), the idle bitlines stayed within 21 mV of VSS through all 32 strikes.

Hold bench start state
----------------------

A symmetric DICE has a DC solution with every node at mid-rail, which an operating point can find and which draws microamps. Every cell of the hold bench is set by .ic, and ``measure.leakage`` fails the run unless every storage node ends within 10% of the rail its data needs. The supply current is averaged over the second half of the run, and the measure fails unless the two quarters of that window agree within 10%.

Sense latch offset
------------------

The first StrongARM latch had an offset sigma of 14.5 mV over 40 mismatch runs of the margin bench at ss, 1.0 V (``signoff sim margin``, schematic), above the 10 mV of the plan. The input pair was lengthened to 1 um by 0.8 um and the cross-coupled NMOS to 0.6 um by 0.45 um, which gave 8.4 mV at ss_cold and 9.7 mV at ss, 85 C in the whole sign-off run on commit d746ec7, on the schematic. The longer input devices also carry more current at the 0.6 V gate of VREF, because of the kit's reverse short-channel effect.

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

The slice is the longest run. With ``method=gear``, ``signoff sim macro`` at tt, pattern 0, on the schematic, took the following CPU time.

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

KLU saved about 10% and the looser reltol more than half, while gentler edges gave almost nothing. The macro and access benches keep KLU and reltol 1e-3, and 50 ps edges. The run without KLU came from a copy of the deck that still had the early start above, and its bits are not comparable, so only its CPU time is used here. In the whole sign-off run on commit d746ec7 (schematic) the longest macro run took 653 s.

Pair critical charge
--------------------

The pair bench found 6.235 fC at tt in the whole sign-off run on commit d746ec7, on the schematic, against the 20 fC stretch goal. On the extracted tile, whose nodes carry more wire, it finds 10.69 fC (the whole CI run on commit 1330296). When q1 and q2 are struck together, both nodes of the pair that hold the state are flipped at once, and the cell has no node left to restore them. The long, narrow pull-ups that let the write win also restore slowly. The stretch row is printed and gates nothing, and no attempt to raise it has been made. A larger pair charge needs stronger pull-ups and wider node spacing in the drawn cell, which the write margin must then be checked against.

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

lk_ctrl now takes its reset from RST_N and VDDP_OK through a two-flop synchroniser, asserted at once and released on the clock. The wordline enables fall at once, while WDE, D_Q, A_Q and the write flag hold through the first clock edge in reset and clear on the second, so the row closes on steady bitlines and its address does not move. WEN is gated by WDE, so no write wordline can open while the drivers hold both bitlines low. A register awake follows the release by one edge, and BUSY stays high until it is set, so requests are taken from the fourth edge after RST_N rises.

The reset bench (``benches/reset.sp``) holds the sequencer behind the power switch, the clamps, the decoder, the write drivers of columns 12 to 15 and rows 0, 1, 14 and 15 of those columns as full cells. It cuts writes and reads at ten points and a write with SLEEP, and counts every bit that ends other than old or new. The logic bench checks that WDE, D_Q and A_Q hold through the first edge in reset, that WEN never rises without WDE, and that a request held through the release of RST_N or VDDP_OK starts a whole access at the edge after BUSY falls.

Benches start one cycle later
-----------------------------

Because BUSY now stays high until the third edge after RST_N rises, the macro and access benches, which release RST_N at one clock period, missed their first request at edge 3.5 tclk and measured read access from the wrong edge (6.85 ns at tt in ``signoff sim access``, schematic). Their first edge 0 is now at 4.5 tclk.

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

Note that the shared current rises with VDDP. In a 400 ns scratch run of the hold bench (``signoff sim``, ff_hot, schematic) that started with VDDP near 0.1 V it fell from 316 nA to 228 nA while VDDP decayed to 0.057 V, because the long NMOS of the VDDP detector and the clamp inputs conduct more as VDDP rises. A macro that rests with VDDP at its own balance of header and domain leakage may therefore draw more than the figure at VDDP = 0, and that balance has not been simulated.

The idle figure of the same bench, out of retention with the clock stopped, is 10.43 nA per bit at ff_hot, of which 1,936 nA is shared (``signoff sim hold --at retain=0``, ff_hot, schematic).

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

The detector is a ratioed inverter on VDD, so its trip point follows VDD less a PMOS threshold, and 0.8 VDD is reached only at ff_hot. A wider PMOS and a longer NMOS stack raised it by about 0.05 of VDD for each fourfold step in their strength ratio, in the same runs of the power switch alone. VDDP's lowest level in use must stay above the trip point, or a droop in an access releases VDDP_OK. The access bench printed a droop of 8.2% at tt in the whole CI run on commit 1330296 (extracted tile). This first detector had no hysteresis, and its mismatch was not run; see VDDP detector hysteresis below.

VDDP detector hysteresis
------------------------

The first detector had no hysteresis. At ff_hot the precharge's restore after an all-one read pulled VDDP to 1.188 V, 66 mV above its trip, and a trip inside an access clamps REN and WEN and resets lk_ctrl. Its mismatch had not been run.

``lk_detector`` now keeps the first design's wide PMOS branch for the rising trip, in series with a PMOS that VDDP_OK switches off. Once VDDP_OK is high, only a long weak PMOS (0.15 um by 3 um) pulls against the stack of three 0.15 um by 4 um NMOS, so VDDP must fall to about half of VDD before VDDP_OK falls. The detector bench ramps VDDP up and down over 64 us through 50 Ohm into 2 pF, with 40 instances in one deck, each with its own mismatch draw. With the weak PMOS at 1 um the hysteresis at ss_cold was 0.115 of VDD, too close to the 0.1 required, so it was lengthened to 3 um. Shorter ramps read the hysteresis high, because the long NMOS stack lags the ramp (by 0.09 of VDD at ss_cold with 1 us ramps and 0.005 with 16 us). With 500 Ohm in the VDDP source, the kick of 40 detectors switching together turned one back for 5 ns at ff_hot, so the source is 50 Ohm like the header. At sf_cold one run stopped with "timestep too small" at VDDP on a falling trip, and ``.option rshunt=1e12`` lets it through with the same trips to 0.004 of VDD.

The trips below come from ``signoff sim detector --samples 2`` at each corner (80 instances per corner, schematic), as shares of VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least hysteresis
     - Rising trip
     - Falling trip
   * - tt
     - 0.264
     - 0.720 to 0.732
     - 0.446 to 0.465
   * - ss_cold
     - 0.150
     - 0.589 to 0.599
     - 0.431 to 0.445
   * - ff_hot
     - 0.351
     - 0.837 to 0.849
     - 0.468 to 0.492
   * - fs_hot
     - 0.302
     - 0.711 to 0.721
     - 0.392 to 0.414
   * - sf_cold
     - 0.193
     - 0.674 to 0.687
     - 0.474 to 0.492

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

The DOUT and REN clamps put a NAND2 and an inverter in the read path, and read access at tt rose from 4.69 ns to 4.85 ns (``signoff sim access``, tt, schematic) (2.87 ns at 1 GHz against the 3 ns stretch row). The read energy rose from 2.64 pJ to 3.04 pJ. lk_ctrl's share, now read from the current of its 0.1 Ohm supply strap, is 1.80 pJ against 1.63 pJ, since it has three more flops. The remaining 0.23 pJ of the rise was not split further.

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

The slice holds fewer full cells now. Column 15 is full in every row and row 15 in every column, as before, and the tile stands for rows 12 to 15 of columns 12 to 15. Rows 0 to 11 of columns 12 to 14 became loads. The bench checks 40 bits a pattern instead of 76. Each run below is ``signoff sim`` of the macro bench at tt, pattern 0, one ngspice thread, on the slice before the clamps and the power switch were added, with up to four runs sharing the machine, so the times are wall times of the run and not exact CPU. Whether the tile in these runs was its schematic or its extraction was not recorded, so only the ratios between the rows are used.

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

With the fixed budgets, the whole sign-off run on commit d746ec7, on the schematic, gave 620 mV and 610 mV of low margin and 372 mV and 369 mV of high margin, mean less 4 sigma. The low margin's sigma has doubled because RBL0 is no longer fully discharged when SAE rises, so the read stack's own mismatch now shows. Every goal still holds with more than 300 mV to spare.

Before the clamps, on the schematic tile, RWL rose 0.26 ns later than the plan's 0.8 ns at ss_cold. In one run (``signoff sim margin``, ss_cold, schematic), CLK to REN inside lk_ctrl took 0.82 ns and REN to RWL0 in the decoder 0.25 ns. SAE came 0.22 ns early, so RBL still developed for about 1.5 ns, more than the 1.2 ns the plan requires. On the final design it develops for less; see Read wordline late at ss_cold below.

The bench costs about 1.5 times its earlier CPU. Run two at a time beside the earlier deck on the same sample, one run took 38.6 s and 37.3 s against 27.0 s and 23.2 s, and 23.3 s and 25.4 s against 16.1 s and 16.2 s with trials at reltol 1e-3. Most of the increase is the parse and the operating point of about 1,900 devices, which take about 7 s before the read starts, and the read itself, about 7 s. The 80 runs took 4,198 CPU-seconds in ``signoff sim`` (schematic) on a machine shared with other jobs. About 44 CPU-minutes are therefore expected in CI against 29 before, which is more than the 35 that were allowed for this bench.

Crossings of supply, temperature, process and passives
-------------------------------------------------------

The CI corners pair slow with cold and fast with hot. Each block's shortest bench was also run once, outside CI, at the crossings that the specification's ranges allow. These runs were made on the schematic tile with the estimated wire loads, on the design before the retention mode, its clamps and the VDDP rail were added, so the figures of the write, strike and margin benches stand for the cell, the write driver, the latch and the precharge as they still are, while the sequencer, the decoder's timing and the read path changed afterwards. The runs that were repeated on the final design are listed after the table. The runs use a scratch configuration that is not committed. You can rebuild it as ``build/crossings.toml``:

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

Five of these runs were repeated on the final design, with the retention mode, the clamps, the VDDP rail and the extracted tile, each once with ``signoff sim`` outside CI (extracted tile, every other block its schematic, one ngspice thread a run). Every row that they judge was met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench and command
     - Figures
     - Result
   * - ss, 1.0 V, 85 C
     - access, ``--corner ss_cold --at temp=85 --at tclk=2e-9``
     - read access 5.69 ns, 0 bits wrong, 2.11 pJ, VDDP droop 7.0%
     - met
   * - ss, 1.0 V, 85 C
     - retention, ``--corner ss_cold --at temp=85``
     - 0 bits wrong, wake 21.97 ns
     - met
   * - ff, 1.0 V, 85 C
     - strike, ``--corner ff_hot --at vdd=1.0``
     - 0 upsets in 48 cases, 30.72 fC, 0 read errors
     - met
   * - sf, 1.32 V, 85 C
     - write, ``--corner sf_cold --at vdd=1.32 --at temp=85``
     - 4 nodes set in 40 of 40 samples
     - met
   * - ss, 1.0 V, -20 C, bcs
     - margin, ``build/crossings.toml --corner ss_cold_bcs --samples 4``
     - low 392 mV (sigma 74 mV) at -20 C and 416 mV (sigma 60 mV) at 85 C, high 429 mV and 435 mV (sigma 7 mV)
     - met

In these runs (extracted tile), the access time at ss, 1.0 V, 85 C is 0.31 ns inside the 6 ns limit, about as close as at ss_cold. The wake at ss, 1.0 V, 85 C is about 4 ns longer than at ss_cold; the wake has no limit. In the margin run on the final design, RWL0 rose 1.43 ns after CLK edge 1 at -20 C and 1.39 ns at 85 C, against 1.07 ns and 0.99 ns before the clamps, and SAE rose 0.58 ns and 0.55 ns after CLK edge 2 as before. RBL0 therefore develops for about 1.15 ns at -20 C before SAE rises, less than the 1.2 ns that the plan requires, and had fallen only to 0.18 V to 0.34 V when SAE rose, so the low margin is smaller than before and its sigma, from four samples only, is larger. Mean less 4 sigma is still 97 mV at -20 C and 177 mV at 85 C on these four samples, above the 50 mV of the margin rows. The other crossings were not repeated on the final design.

First whole run with the extracted tile
---------------------------------------

The first whole sign-off run with the extracted tile in every bench (CI on commit 611d100, SIGNOFF FAIL) failed four items, none of them a design fault.

- The reset bench stopped at tt with a time step too small at 23.7 ns, 3.7 ns after a reset was released, once the heavier wire loads of the extracted tile were in. reltol 1e-4, abstol 1e-11, trtol 20 and a shunt on every node did not help (runs of the saved deck). A step cap of 50 ps or 75 ps ran through, and so did trapezoidal integration with the 100 ps cap, which was fastest (353 s at tt and 313 s at ss_cold against 406 s and 361 s with the 75 ps cap). The bench now integrates with the trapezoidal rule.
- Sample 20 of the margin bench at ss, 1.0 V, 85 C found no operating point for its read: gmin stepping, source stepping and the transient operating point all stopped at VREF. A shunt of 1 TOhm on every node (``.option rshunt``) lets it converge, and the four samples rerun at ss_cold with it moved no margin by more than 1.5 mV.
- The planted fault dice_cross_coupled changed only lk_cell's schematic, so the strike bench, which now simulates the extracted tile, never saw it and kept all 48 cases. A designer who misreads the loop order draws the slip into the cell as well, so the patch now makes the same slip in layout/lk_tile.py, where the ring that should reach the pull-up gate of q1 from qn2 lands on qn1. LVS still matches, and the strike bench at tt upsets 23 of the 48 cases (``signoff sim`` on a patched copy, extracted tile).
- The pair bench stopped with an unknown subcircuit lk_precharge, because the extracted tile no longer brings its precharge quarters into the netlist. The bench now lists lk_precharge among its cells. Its row is a stretch row, so the run still ended with the fault and spec items above as the only failures.

That run took 43.5 minutes on 8 cores and 249 CPU-minutes, over the 200 that a machine of 2 cores allows within its limit. The sum of its run times per bench was 85 minutes for the macro bench, 79 for the margin bench, 27 for the strike bench, 18 for the hold bench, 10 for the access bench, 9 for the write bench and 7 each for the retention and reset benches. These changes followed:

- The strike sources place a PWL vertex every 10 ps instead of every 5 ps. The solver takes about four time points per vertex, and 92% of the strike bench's time points lay inside the strikes. The strike delivers 30.72 fC instead of 30.74 fC (whole sign-off runs, extracted tile).
- The hold bench's operating point goes straight to gmin stepping (noopiter). The operating point of the whole macro in retention took 525 s with plain Newton steps first and 243 s without them (runs of the saved deck at ff_hot, sharing the machine), and it is almost the whole run.
- The margin bench's trip point search starts from a bracket of 60 mV instead of 100 mV about the reference and makes eight trials instead of ten, to a resolution of 1.9 mV, and each trial floats RBL 0.8 ns after the start instead of 1.3 ns. On four samples at ss_cold the margins and offsets moved by at most 3 mV (``signoff sim margin --samples 4``).
- The slice benches go straight to gmin stepping too, which saved 6 s of the 32 s operating point of the macro bench.

Two other savings were tried on the margin bench and dropped. A clock of 1 GHz for the three edges of the sequencer's wake before the read saved under 3% of the run. Starting the read from the initial conditions without an operating point (uic) saved a fifth of the run, but at ss_cold the sequencer then took its request one edge late, and the read was measured from the wrong edge.

Second whole run with the extracted tile
----------------------------------------

The whole sign-off run on commit 268e3b5, made as CI makes it in a fresh clone with an empty HOME, ended SIGNOFF OPEN for signoff/lilkeep.toml, with only the pending rows open, and SIGNOFF PASS for signoff/lk_tile.toml. It took 30.0 minutes on 8 cores and 199.4 CPU-minutes of user time and 1.0 of system time, so 200.4 in all, just over the 200 that a machine of 2 cores allows. Summed from the times of each run's files, the macro bench took 85.4 minutes, the margin bench 56.9, the strike bench 14.6, the write bench 10.0, the reset bench 9.5, the access bench 9.3, the retention bench 5.8, the hold bench 4.6 and the pair bench 1.2, and the planted fault dice_cross_coupled 2.7.

Three more savings were tried, each with ``signoff sim`` at one corner on the extracted tile, several runs sharing the machine, and two were dropped.

- Trapezoidal integration on the macro bench, which had served the reset bench, stopped with a time step too small at VDDP at 165 ns at tt, pattern 1. It ran through at ss_cold.
- trtol 40 on the margin bench's read moved SAE by about 50 ps and the low margin by up to 66 mV, on two samples at each temperature at ss_cold against the default trtol of 7 on the same samples. It saved about a sixth of the read's analysis time, in runs that shared a busy machine.
- The strike sources kept a PWL vertex every 10 ps over the first 0.3 ns of each strike, where the struck node moves, and spread the tail's vertices by 1.2 times each, from 121 vertices a strike to 47. The strike bench at tt took 120 s against 187 s with the even vertices, and with KLU, reltol 1e-3 and gmin stepping first it took 89 s. The run then holds half as many time points. Every case still kept its data at tt, ss_cold and ff_hot, and the strike delivers 30.77 fC instead of 30.72 fC, because the straight segments of the tail lie above the exponential. This was kept.

The whole sign-off run on commit 006b684, which has the graded strike sources, took 30.5 minutes on 8 cores and 211.2 CPU-minutes (210.2 user, 1.0 system), over the 200 allowed. The strike bench fell from 14.6 to 6.9 minutes, but every other bench took longer than in the run on 268e3b5 with the same deck: the macro bench 94.2 minutes against 85.4, the margin bench 62.2 against 56.9, the access bench 12.7 against 9.3 and the write bench 11.9 against 10.0. The machine's own load therefore moves the total by about 5% between runs, and the whole run lies at the limit of 200 CPU-minutes rather than safely within it. The next whole run, on commit 1330296, which changes only the README, these notes and the pending list, took 27.1 minutes and 188.0 CPU-minutes, with the macro bench at 82.6 minutes and the margin bench at 57.1.

Three more savings were tried on the macro bench, at every CI corner and both patterns (``signoff sim macro -j 8``, extracted tile), and all failed.

- A time step cap of 200 ps stopped 8 of the 10 runs with a time step too small at VDDP, between 14 ns and 84 ns. About a third of the macro bench's time points lie at the 100 ps cap, so this would have saved up to a sixth of its CPU.
- With the 200 ps cap, an ideal 1.94 pF capacitor in place of the MIM device on VDDP, an ideal ammeter in place of the 0.1 Ohm supply strap of lk_ctrl, and a shunt of 1 TOhm on every node each still stopped at sf_cold and fs_hot, pattern 1. The cause of the failure at VDDP has not been found.
- trtol 80 with the 100 ps cap stopped 5 of the 10 runs in the same way.

A cap of 200 ps on the access, reset and retention benches ran through at one corner each (tt, tt and ss_cold; ``signoff sim``, extracted tile, the reset bench on its schematic cells) and cut their time points by 10%, 10% and 21%, with read access within 0.4 ps and the wake within 4 ps. It was not kept, because the failure at VDDP could strike those benches at the other corners too. In the margin bench's read, the operating point takes about 8 s of the read's 23 to 30 s (a copy of one run's deck, one thread), and it was not made faster: with gminsteps=3 in place of dynamic gmin stepping, ngspice fell back to source stepping and then a transient operating point, which failed after 594 s.

Read wordline late at ss_cold
-----------------------------

On the final design the read wordline rises later than the plan's 0.8 ns after CLK edge 1 at ss_cold. In the whole CI run on commit 1330296 (margin bench, 40 samples each, extracted tile), RWL0 rose 1.44 ns after edge 1 at -20 C and 1.38 ns at 85 C, and SAE 0.59 ns and 0.56 ns after edge 2, so RBL0 develops for about 1.15 ns before SAE, against the 1.2 ns of the plan. A copy of the margin bench that also saved REN on both sides of its clamp (``signoff sim margin --corner ss_cold --samples 2``, extracted tile) split the delay at -20 C into 0.74 to 0.75 ns from CLK to REN inside lk_ctrl, 0.34 to 0.35 ns through the REN clamp, and 0.33 to 0.34 ns from REN to RWL0 in the decoder. Before the clamps, on the schematic tile with the estimated wire, the same path took 0.82 ns, nothing and 0.25 ns. The cause is therefore the clamp's NAND2 and inverter in the REN path and the heavier extracted read wordline. No fix has been made: every margin row and goal is still met with the shorter development (the smallest, low margin mean less 4 sigma at -20 C, is 229 mV against 50 mV), and read access is set mainly by SAE, which is timed from edge 2. A fix, such as raising REN earlier in lk_ctrl, has not been tried.

Model against the transistor read
---------------------------------

The model bench compares the model's read access with one transistor read of each stored value on the margin bench's read circuit, at the same corner. Each figure below is from ``signoff sim model`` at one corner (extracted tile), as access_error_pct and edge2_error_pct, the error on the whole access and on the delay after CLK edge 2.

.. list-table::
   :header-rows: 1

   * - Model
     - tt
     - ss_cold
   * - RWL0 as a step at VDD/2, each latch on 1/16 of the VREF capacitor, SAE a straight ramp
     - 0.30% and 1.99%
     - 0.95% and 3.64%
   * - RWL0 as a ramp through its measured 10% and 90% points with the read port's share of its current at each wordline level, one VREF shared by 16 latches, SAE as the sequencer drives it
     - 0.13% and 0.90%
     - 0.36% and 1.38%

The first model left RBL0 at 0.107 V as SAE starts at ss_cold, against 0.200 V in the transistor read, because it turned the read port fully on at RWL0's midpoint. The second is kept. Its remaining 38 mV on RBL0 at ss_cold is mostly the margin bench's trial pass gate (0.88 fF on RBL0, about 4% of its capacitance), which the model's column leaves out, as the macro does. The shared VREF added 14 ps to the decision for a stored 0 and 20 ps to its output stage at ss_cold, because the kick of 16 latches pulls VREF down to about 0.558 V.

The model's read error rate for a stored 1 underflowed to 0 in double precision at every corner, because its margin is 40 to 80 sigmas. The bench now also prints the error rate's base-10 logarithm from the asymptotic series of erfc, and the datasheet's figure plots that.

The model also showed that the margin bench's trial pass gate adds 0.88 fF to RBL0, about 4% of its capacitance, which leaves RBL0 about 35 mV higher as SAE starts at ss_cold than the column of the macro would. The low margin of the margin bench is therefore pessimistic by about that much. The pass gate was kept, because the trip point search needs it.

The first-order pair charge, node capacitance times the swing to the loop's trip level plus the restoring current over 164 ps, gave 5.92 fC at tt against 10.69 fC from the pair bench in the CI run on commit 1330296. The struck pair's two node equations, with the cell's DC currents tabulated over both levels and the extracted node and coupling capacitances, gave 10.79 fC, and the model uses them. The first-order figure is still printed beside it.

With narrow_read_stack applied (``signoff sim model`` on a patched copy of commit bdc0a47, extracted tile), the read current that the model fits fell from 60.9 uA to 8.41 uA at tt and from 23.4 uA to 4.90 uA at ss_cold. At tt the model then read RBL0 at 0.729 V against 0.777 V in the transistor read, and its error on the delay after edge 2 rose to 12.2%. At ss_cold the model found the stored 0 read wrong (a latch input difference of -188 mV) and the bench stopped, as the margin bench's failing low margin shows too.

Sequencer outputs in the flow
-----------------------------

The first configuration of the stock flow on lk_ctrl gave the outputs half the cycle (an output delay of 1.0 ns), and the slow corner (1.08 V, 125 C) then missed setup by 0.30 ns (``make flow``). The slowest path was write_drive through an AND3, a NAND2 and the inv_8 of WEN, which arrives 1.25 ns after CLK including 0.39 ns of clock tree. The outputs now have 0.5 ns ahead of the next edge for the clamps, the decoder, the write drivers and the latches, and setup is met with 0.099 ns of slack. That budget is not checked against the periphery at the Liberty's slow corner, since the periphery is simulated only at the specification's corners.

Two more failures were met while the flow was set up (``make flow``). The sized output drivers, once fixed against resizing, were skipped by the flow's own supply connection, so their VDD and VSS pins were left open. flow/keep_drivers.tcl now connects the supplies before it fixes the drivers. The platform's synthesis does not map the kit's clock gate (sg13g2_lgcp_1), so the enabled registers of the flow's block take multiplexers instead, and the flow's netlist is not the one that the transistor benches simulate. Until then the flow's report reader checked only that both had the same ports and the same six sized drivers. The next section replaces that with the routed netlist itself.

Sequencer as routed
-------------------

The benches first simulated lk_ctrl from a synthesis of its own, with CLK wired straight to every flop, while the routed block has a clock tree. ``make ctrl`` now runs the stock flow once and writes lk_ctrl's transistor netlist from the routed netlist, clock tree included, with each net's capacitance from the flow's extraction as one capacitor to VSS. The flow bench reads that same run and fails unless the simulated netlist is exactly its conversion. OpenSTA writes the description of a long startpoint name, such as a flop of the reset synchroniser, on the next line of its path report, so the first latency reader failed on the real report. It now joins that line back to its startpoint.

Four forms of the block were tried. The figures of the first three are from ``make ctrl`` and ``signoff sim access`` on scratch copies (schematic periphery, extracted tile), the last from the same commands on the final sources.

1. The kit's clock gate placed by hand, as a black box retyped before mapping like the sized drivers, so that A_Q and the write flag are clocked once an access and D_Q once a write. The clock tree step built a tree of its own for the two gates and balanced the flops against it with two delay buffers and one more root buffer, which raised the flops' clock latency from 0.36 to 0.72 ns at the slow corner. Setup missed by 0.114 ns at the slow corner (WEN), and hold by 0.341 ns (WE to the write flag) and 0.117 ns at the fast corner. The options for delay buffer derate (0, 0.0 and 0.01), level balancing and no insertion delay each still inserted both delay buffers.
2. The platform's multiplexers for the enabled registers. The flow closed with 0.026 ns of setup slack (192 cells, 521.6 fF of wire, 0.36 ns of clock latency at the slow corner), but at ss_cold the access bench read 16 bits wrong, because the block never took a write. The clock tree puts the flops' edge 0.43 ns after the CLK pin there, and the request logic (WE's input buffer, two gates, a NAND4 and the 21-way capture enable) reached the D inputs of write_drive and the write flag 0.10 ns before that edge. At ss, 1.0 V and -20 C the cells are about 1.4 times slower than at the Liberty's slow corner, which the flow times. The read energy at tt was 6.60 pJ against the 4 pJ limit, since the 21 registers and a tree of nine buffers were clocked on every cycle.
3. The multiplexers with a registered idle term, so that a request is CS and one register, the host inputs timed from a virtual clock with 0.35 ns more setup uncertainty, a hold bound of 0.5 ns after the edge, and CS alone selecting the 21 registers. The access bench then read every bit at ss_cold, tt and ff_hot (5.16, 4.62 and 4.49 ns), but the read energy at tt was 7.59 pJ, of which lk_ctrl drew about three quarters.
4. The clock gates of the first form, taken off the CLK net by a hook before the clock tree step and put back on the CLK pin's own net after it, with timing repair run in the hook after the gates are back. The tree for the seven other flops is three buf_2 with no dummy load. The flow closes with 0.115 ns of setup and 0.075 ns of hold slack (151 cells, 397.6 fF of wire), with 0.29 to 0.30 ns of clock latency at the slow corner, 0.26 ns on A_Q and 0.45 ns on D_Q (the flow bench of the CI run on commit 74a8a0b; an earlier reading gave 0.33 and 0.27 ns, and the run it came from was not kept). Hold repair puts a delay cell on each A and D input, because the host's earliest change is 0.1 ns after the edge. The access bench reads every bit at ss_cold and tt, with 5.13 ns and 4.61 ns of read access, and 3.98 pJ of read energy at tt. With a tree of three buf_4 and a dummy load the energy had been 4.19 pJ, and with buf_2 and the dummy load 3.99 pJ.

The energy is within 0.5% of its limit, so a periphery that draws more once it is drawn will need the sequencer's share cut further, for example by gating the reset synchroniser's flops.

narrow_read_stack
-----------------

The planted fault draws N9 and N10 at 0.15 um by 1.3 um, ten times their length and half their width. In a DC run of the read stack with both gates at VDD (``ngspice -b`` with the kit's models, the schematic devices), its current fell from 23.4 uA to 4.90 uA at ss, 1.0 V, -20 C and from 60.9 uA to 8.41 uA at tt, a fivefold and sevenfold fall rather than tenfold, because the long devices have the lower threshold and the narrow ones a higher one. That is enough to fail margin_low_mean_cold: on two samples at ss, 1.0 V (``signoff sim margin --samples 2`` on a patched copy of commit 3cecf9a, extracted tile) the low margin fell from 0.411 and 0.429 V to -0.216 and -0.235 V at -20 C. A tenfold fall at ss_cold would have needed a length of about 3 um.

Macro and margin bench CPU, third round
---------------------------------------

The model bench (about 60 to 70 CPU-seconds at each of five corners), the flow (about 1.2 CPU-minutes) and narrow_read_stack (40 more runs of the margin bench at ss_cold) add about 40 CPU-minutes to a run that already stood at 188 to 211. More savings were tried on copies of one run's deck from the CI run on commit 3cecf9a (``ngspice -b`` with one thread, extracted tile).

- On the macro bench at sf_cold, pattern 1, with the 200 ps step cap, the run stopped with a time step too small at VDDP with the step cut to 2.5e-22 s, at 14.38 ns with KLU, at 9.44 ns without KLU, at 5.86 ns with first-order gear, at 14.38 ns with itl4=40 or delmin=1e-16, and at 14.34 ns with the header replaced by a 1 Ohm resistor. The header is therefore not the cause, and the step collapses as if Newton cannot converge at VDDP at any step. The cause has still not been found.
- On the margin bench's read at ss_cold, sample 1, trtol 40 cut the time points from 288 to 190 but not the Newton iterations (1320 against 1363), and trapezoidal integration gave 1158. Without the shunt or without KLU the iterations were the same. The read takes about 4.7 Newton iterations a time point whatever the setting.
- The read's operating point with gminfactor=3 took 200 iterations against 315, with every measured figure the same to the last digit, about 1 s of a 40 s run. gminfactor=5 took 804 and 100 failed, and plain Newton first or source stepping alone were slower or failed. It was not kept for so small a saving.
- Starting the read without an operating point (uic, RST_N held low for 0.5 ns) cut the iterations by about a third, but SAE pulsed high as the buffers' inner nodes came up from 0 V, the latches fired and the read's measures were taken at the wrong edge. It was dropped.

First whole run with the model, the flow and narrow_read_stack
--------------------------------------------------------------

The whole CI run on commit 2db133e ended SIGNOFF FAIL, only because the planted fault narrow_read_stack was not caught. Its rerun of margin_low_mean_cold on the patched copy lost sample 34 at ss_cold, whose read stopped with a time step too small at 0.57 ns at node clk, before the first clock edge, so the row had no figure rather than a failing one. At that time the master latch of the first reset flop (release_q_0) comes out of reset. The saved deck of that sample (``ngspice -b``, one thread) ran through with any of gminfactor=3, gmin=1e-10, vntol=1e-5, rshunt=1e9, reltol=1e-4 or trapezoidal integration, and failed again with abstol=1e-10. gminfactor=3 and gmin=1e-10 gave the same operating point and the same RBL levels, so the default gmin steps of 10 had left the read on a slightly different start. The read now shrinks its gmin steps by 3. On the unpatched design the 80 runs of the margin bench then gave the same figures as the CI run to the last printed digit (``signoff sim margin -j 8``, extracted tile), and on the patched copy every one of the 40 samples at ss_cold gave a figure, with a mean low margin of -0.222 V.

The same run took 41.0 minutes on 8 cores and 228.0 CPU-minutes (226.7 user, 1.3 system). Summed from the times of each run's files, the macro bench took 88.3 minutes, the margin bench 58.5, the write bench 10.8, the access bench 10.4, the reset bench 9.7, the strike bench 6.6, the retention bench 6.1, the hold bench 4.4, the model bench 4.0 and the pair bench 1.4, and the rerun of the margin bench for narrow_read_stack 25.3. The flow took about 1.2 CPU-minutes in a run of ``make flow`` on the same design.

The gmin options were also tried on the macro bench at sf_cold, pattern 1, with the 200 ps step cap: gmin=1e-10 stopped at VDDP at 25.4 ns, and vntol=1e-5, with or without it, at 9.44 ns.

The write bench's step cap was raised from 100 ps to 250 ps. Its 200 runs (``signoff sim write -j 8``, extracted tile) then held 294 time points a run at tt sample 1 against 362, took 9.0 CPU-minutes against 10.8 in the CI run on 2db133e, and gave the same range of settle times at every corner to the fourth decimal, with all four nodes set in every sample. The write bench holds no sequencer and no VDDP, whose failure stopped the same cap on the macro bench.

The whole CI run on commit fc77581, with both changes, ended SIGNOFF PASS for signoff/lilkeep.toml and signoff/lk_tile.toml, and narrow_read_stack was caught with a mean low margin of -0.222 V. It took 38.1 minutes on 8 cores and 206.6 CPU-minutes (205.4 user, 1.2 system), still over the 200 allowed. The macro bench took 73.6 minutes in it against 88.3 in the run on 2db133e with the same deck, so the machine's load alone moves the total by about a tenth. The row ci_cpu_minutes stays in signoff/pending.

Reset bench on the extracted tile
---------------------------------

The reset bench held rows 0, 1, 14 and 15 of columns 12 to 15 as schematic lk_cell instances with lumped wire, so reset_access was not judged on the drawn tile's extraction. It now holds two lk_tile instances, rows 0 to 3 and 12 to 15, each with its quarter of the precharge, and the lumped loads and wire stand only for the cells outside them. Rows 0, 1, 14 and 15 are still the judged rows. ``signoff sim reset`` at tt and ss_cold (extracted tile, -j 2) then gave 0 of 176 bits wrong at both corners, in 12.8 CPU-minutes against 7.9 in the CI run on fc77581 (the machine was shared with an 80-run margin bench).

The margin bench's read stopped at 12.5 ns, while DOUT0 crosses at about 12.45 ns at ss_cold, so out_low_ns was close to being lost. The read now runs to 12.8 ns, still before CLK edge 3. Its 80 runs (``signoff sim margin -j 6``, extracted tile) gave the same margin rows as the CI run on fc77581 to the printed digit. The model bench's read runs to 13.5 ns as before.

These two changes and a shared delay table in measure/model.py (whose ``signoff sim model`` at tt gave the same figures) came after the CI run on fc77581, and no whole CI run was made on them.

Read access with firing gates
-----------------------------

REN and SAE are fired from the CLK pin by lk_fire gates on VDDP. Each output is the gated clock OR its window from lk_ctrl, so the sequencer's clock tree stands only in front of windows that settle a cycle ahead. The first cut met every row, on the synthesised lk_ctrl without its clock tree (``signoff sim access``, extracted tile): read access was 5.14 ns at ss_cold, against 5.71 ns before and the plan's 5.6 ns, 4.61 ns at tt, 4.48 ns at ff_hot and 2.60 ns at 1 GHz (tt). RBL developed for 1.22 ns at ss_cold, and the set-reset latch flipped at least 2.09 ns before SAE fell. A clock high for 60% of its period moved the access at ss_cold by 2 ps. The lowest VDDP was 0.908 of VDD at ff_hot. The figures on the routed lk_ctrl are in the README.

Margin bench without the sequencer
----------------------------------

The margin bench runs 40 mismatch samples at each of two temperatures, and lk_ctrl's 151 cells took two fifths of each run. It now drives PRE_N, REN_EN and SAE_EN from sources, timed as lk_ctrl drives them at ss, 1.0 V (PRE_N 0.73 ns after edge 0, the windows 0.8 ns after their edges), and keeps the firing gates, the REN clamp, the decoder and their wire, which time RWL and SAE from the CLK pin. The windows settle about a cycle before the edges that fire them, so their exact timing does not move RBL's development. A sample took 31 s against 51 s. Over 3 samples the means at ss_cold moved from 0.495 V to 0.501 V (stored 0) and from 0.417 V to 0.419 V (stored 1) (``signoff sim margin --samples 3``, extracted tile). The bench no longer holds the routed lk_ctrl, whose timing the access bench covers at every corner.

Time steps at VDDP
------------------

Once the firing gates and the latches drew from VDDP, runs of the macro and access benches stopped with "timestep too small" at xmacro.vddp, at points that moved with any change of the netlist. The macro bench at tt stopped in both patterns with trtol 40 (at 16.23 and 211.3 ns) and with trtol 20 (at 157.2 and 197.2 ns), and with abstol 1e-13 alone. abstol 1e-13 with chgtol 1e-16 read every bit in both patterns, with twice the time points. On one access run at tt with a clock of 60% duty (scratch copy, ``ngspice -b``), the run went through with the default trtol of 7 (208 s), with chgtol 1e-15 (242 s) and with chgtol 1e-16 (360 s), and still stopped with method=trap, gmin 1e-11, maxord 2, 1 TOhm on every node, a plain 2.1 pF in place of the MIM capacitor, the detector's long devices split into 1 um devices, its wide branch removed, 5 fF on its inner node or on VDDP_OK, its output inverter replaced by a resistor, or without KLU, and every one of these stopped at the same 33.6136 ns. It went through with the whole detector replaced by a resistor to VDD. The cause has not been found. The access bench runs at the default trtol, and the macro bench kept abstol 1e-13 and chgtol 1e-16 until the fourth round on its CPU below.

narrow_read_stack on the access bench
-------------------------------------

The planted fault now reruns one run of the access bench at ss_cold, through the row access_bits_wrong_cold, in place of 40 margin samples (26.7 CPU-minutes in the run on commit fc77581). On a patched copy it left 16 bits wrong (``signoff sim access``, ss_cold, extracted tile).

Strike bench on the macro's read timing
---------------------------------------

The strike bench's read cases raised RWL 0.3 ns after edge 1 and fired SAE 2.05 ns later, with 0.6 pF on VREF for four latches and the latches on VDD. The bench now first runs the macro's sequencer, firing gates, REN and address clamps and decoder, copied by name from lk_macro, for one read of row 1 at the run's corner, and places its strikes on the crossings of RWL and SAE found there: at RWL's rise, halfway to SAE and 0.1 ns before SAE, on both cells of row 1. The latches are on VDDP, and VREF has a quarter of the macro's MIM capacitor behind 20 kOhm, about 19 fF per latch. With the hold and retention cases there are 80 cases a corner. In ``signoff sim strike`` on the extracted tile, RWL rose 0.540, 0.986, 0.417, 0.817 and 0.810 ns after edge 1 and SAE 0.125, 0.216, 0.096, 0.180 and 0.180 ns after edge 2 at tt, ss_cold, ff_hot, sf_cold and fs_hot, and every case kept its data.

The first run of this bench at tt stopped in its operating point with a singular matrix, and ngspice then crashed. The strike sources, written into the run folder, still named the schematic nodes (xtile.xr1c1.q1), so on the extracted tile they drove nodes that nothing else connected to. The measure now renames the nodes of its sources as it does those of the deck.

At ss_cold and fs_hot a strike that pulls qn1 of r1c1 (stored 0) down as RWL rises holds the read port off while RBL should discharge, and column 1 latches 1. The cell keeps its data, and the read is counted in seu_read_errors (1 at each of those corners). dice_cross_coupled still upsets 39 of the 80 cases at tt on a patched copy. Neither a 500 ps step cap nor dropping the 1 TOhm shunt made the timing run cheaper.

Model against the access slice
------------------------------

The model bench now runs the access bench's read itself and compares the model with its slowest bit, and takes its sigmas from its own mismatch runs of 64 read ports and 40 latches. Three runs failed on the way (``signoff sim model``, extracted tile, on the multiplexer form of lk_ctrl).

- The first latch run, 16 real latches on one VREF, took the access bench's source and 5 kOhm but not lk_macro's 0.30 pF capacitor. As SAE rose, the latches pulled VREF from 0.78 V to 0.41 V at tt, where the slice's VREF fell only to 0.65 V, and the low decision took 481 ps. The latch run now takes the capacitor from lk_macro by name. The low decision fell to 218 ps, and the model's error against the slice at tt went from 5.9% to 0.52%, and after edge 2 from 44% to 3.9%.
- The sequencer run at ss_cold timed the first access, while the late isolation still clamped the address, so RWL15 never rose. It now times the access bench's first read.
- The first offset run held VREF stiff, so RBL alone was kicked down by about 150 mV as SAE rose, and the trip points fell into two clusters near +50 mV and +135 mV. Each latch's VREF now floats on its own capacitor like its RBL, and the offset sigma was 28.2 mV at tt and 14.3 mV at ss_cold. The margin bench, which fires its latch with a 50 ps ramp of SAE, gave 8.8 mV at ss_cold. The cause of the difference has not been found.

In a sweep of six latches at tt, one decided 1 at 0.75 V, 0 from 0.76 to 0.79 V and 1 again above that, also at reltol 1e-5 with 1 ps steps, so the halving search for a trip point can land on either crossing, about 40 mV apart.

Macro bench CPU, fourth round
-----------------------------

In the whole CI run on commit 0ab93e4 the macro bench, with abstol 1e-13 and chgtol 1e-16, took 252 of the run's 395.6 CPU-minutes. Commit e6cc2a6 runs it at the default trtol of 7, which had carried the access bench through the time steps at VDDP. ``signoff sim macro`` at each of the five corners, both patterns (extracted tile, ten runs at once with four more runs on 8 cores), read all 40 bits of both patterns right at every corner, and took 49 to 63 CPU-minutes a corner, 279 in all, and up to 38 minutes of wall time a run. The whole CI run on commit 74a8a0b then gave 257 minutes for the bench, against 252 with the tight tolerances in the run on 0ab93e4, but its other benches, with the same decks, took 1.6 to 2.7 times their minutes of that run, so the machine was slower that day and the two settings were not compared on equal footing. The bench's limit of 40 minutes a run was raised to 60, since a run that ends in a time-out fails.

Copies of the tt run cut to its first 40 ns (``ngspice -b``, one thread, ``rusage all``) show where the time goes:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Setting
     - Time points
     - Rejected
     - Newton iterations
     - CPU (s)
   * - Default trtol, 100 ps cap (the bench)
     - 1471
     - 263
     - 6756
     - 267
   * - Default trtol, 200 ps cap
     - 1472
     - 278
     - 6799
     - 277
   * - method=trap
     - 1071
     - 159
     - 5581
     - 213

The device load takes 202 s of the 220 s of the bench's transient (234 s of the whole run with the operating point), about 30 ms an iteration (the CPU column is the whole run's user time, parse and operating point included), so the cost is the evaluation of the slice's 3,450 transistors, not the matrix. The routed lk_ctrl holds 1,578 of them (28 flops, 27 one-drive buffers, 24 tie cells and 21 hold delay cells among its 151 cells), against the 40 full cells' 560 and the tile's 228. The step cap never binds in the writes, so a longer cap saves nothing there, and trapezoidal integration, about a fifth cheaper, had stopped the access run at VDDP. Neither was kept. In the CI run on 74a8a0b the benches other than the macro bench took about 280 minutes, so even without it the run would not fit the 180 CPU-minutes on that day's machine, and no setting tried here comes near the cut needed. ci_cpu_minutes stays in signoff/pending with the run's 537.8 CPU-minutes. The next whole run, on commit c2dfecd, which changed only tests and documents, took 585.2 CPU-minutes and 87.6 minutes on 8 cores, with the macro bench at 302 minutes. Ways still open are fewer sequencer transistors in the slice (the tie cells and the hold delay cells come from the flow), and the cause of the time step failure at VDDP, whose repair would let trtol 40 back in (734 s against 1025 s with the default trtol on the slice before the firing gates, in the second round above).

Margin bench with the routed sequencer
--------------------------------------

The margin bench drives PRE_N, REN_EN and SAE_EN from sources (see "Margin bench without the sequencer" above), so it does not hold the sequencer as routed. One trial put the routed lk_ctrl back, as the bench stood before that change. A_Q, WDE and D_Q reached the decoder and the write data's nets through lk_clamp with the isolation off and the macro's 15 fF and 40 fF of wire. The write drivers were left out. In ``signoff sim margin --samples 2`` at ss_cold (extracted tile), sample 1 and both samples at 85 C gave margins within 20 mV of the CI run's means. At -20 C, sample 2 left RBL0 at 1.05 V through the read, a low margin of -0.42 V, although RWL0 rose 0.96 ns after edge 1, as in the other samples. Each run took about 2 CPU-minutes, against about 50 s with the sources in the CI run on 74a8a0b. The cell's stored 0 is set by an initial condition, so one cause could be a write wordline pulse while the sequencer comes out of reset, through the clamps that the trial added. That was not checked, and the trial was not kept. The gap stands in signoff/pending as margin_bench_sequencer.

Read energy after an address change
-----------------------------------

The access bench read row 15 at every access, so its energy window never held an address change. With its reads alternating between row 0 (all ones) and row 15 (all zeros), as ``--at alternate=1`` now runs them, the read of row 15 drew 4.48 pJ at tt against the 4 pJ of the specification, where the read at a held address drew 3.94 pJ (``signoff sim access``, tt, extracted tile, routed lk_ctrl, commit 56502bb). Copies of both decks with a meter on the supply of each block, and of each cell of lk_ctrl (``ngspice -b`` with one thread, commit 56502bb, extracted tile), split the read at a held address into 2.07 pJ for lk_ctrl, 0.72 pJ for the sense latches, 0.53 pJ for the precharge, 0.41 pJ for the firing gates and 0.20 pJ for the clamps and lk_decoder. The address change added 0.26 pJ in lk_ctrl (0.14 pJ in the A_Q registers, 0.09 pJ in the hold delay cells and 0.03 pJ each in the input buffers and the clear gates), 0.14 pJ in the address clamps with their 15 fF of wire, and 0.14 pJ in lk_decoder.

Even a free address change would have left the read at 3.94 pJ, so the sequencer's clock was cut as well. It took 1.19 pJ of lk_ctrl's share: 0.47 pJ in the tree of three buf_2, 0.54 pJ in the seven flops on it, of which the reset synchroniser, which moves only around a reset, took 0.23 pJ, and 0.18 pJ in the clock pins of the two clock gates. PRE_N's buf_16 took 0.27 pJ. Each step below was a scratch build, made by ``make ctrl`` and read by the flow bench's reader, and its energy is the read of row 15 after row 0 in a copy of the alternating deck at tt (``ngspice -b``, extracted tile), which gave 4.47 pJ on commit 56502bb before the first step.

.. list-table::
   :header-rows: 1
   :widths: 60 16 24

   * - Step
     - Energy
     - Flow's setup and hold slack
   * - Every register behind a clock gate. The reset synchroniser's gate is open until release_q and awake are set, and the gate of the counter and WDE's register while a request, an access or WDE is in hand. The tree step then finds no sink and builds no tree.
     - 4.08 pJ
     - 0.123 ns and 0.077 ns
   * - No port buffers
     - 4.04 pJ
     - 0.244 ns and 0.036 ns
   * - A_Q, D_Q and the write flag cleared by their flops' reset from a registered clear, to take the clear gates off the inputs. Hold repair then put two delay cells on each D input, because D_Q's clock arrives 0.46 ns after the CLK pin at the flow's slow corner. Dropped.
     - not run
     - 0.017 ns and 0.006 ns
   * - PRE_N on a buf_4 in place of the buf_16
     - 3.91 pJ
     - 0.243 ns and 0.045 ns
   * - run decoded from the two phase bits, which the Johnson counter moves one at a time, in place of its own flop
     - 3.74 pJ
     - 0.275 ns and 0.026 ns

Two faults were met on the way. The counter's gate first opened only on a request, an access or WDE, so WDE's register, which has no reset, stayed unknown in the logic bench's run of the routed netlist (13 checks failed, and WDE was unknown after reset). The gate now also opens while the sequencer is not ready, so the clear of a reset reaches that register. Without port buffers, CS reached the counter through two gates, and hold repair put a delay cell of about 0.4 ns at tt on that path. The access bench at 1 GHz, whose requests rise only 0.5 ns ahead of their edge, then took every access an edge late, and read_access_1ghz was 3.59 ns at tt against its 3 ns (``signoff sim access``, extracted tile). CS now passes a kit buffer that the flow keeps, as the port buffer did before, and hold repair puts nothing on that path.

The hold delay cells stay on A, D and WE, because A_Q and D_Q are clocked through their gates 0.28 and 0.49 ns after the CLK pin at the flow's slow corner, and the host may change its inputs 0.1 ns after the edge. The final design reads row 15 after row 0 with 3.76 pJ, and at a held address with 3.23 pJ, with a read access of 4.60 ns at tt, 2.59 ns at 1 GHz and 5.12 ns at ss_cold (``signoff sim access`` at tt and ss_cold on the sources of commit aee3d51, extracted tile). lk_ctrl has 128 cells and 1,484 transistors, against 151 and 1,578. PRE_N now rises 1.30 to 1.34 ns after edge 0 at ss, 1.0 V, against 1.05 ns before and still 1.6 ns ahead of the read wordline, and the windows 1.11 to 1.20 ns after their edges (copies of the access deck with those nets saved, -20 C and 85 C). The margin bench's sources were moved to these delays. The energy of a change of the write data alone was not measured on the final design.

On the new sequencer the macro bench's pattern 0 at tt stopped with a time step too small at VDDP at 262.7 ns (``signoff sim macro`` on the sources of commit aee3d51, extracted tile), the failure of "Time steps at VDDP" above, while pattern 1 at tt and pattern 0 at ss_cold read every bit. Copies of that run's deck went through with reltol 5e-4 in 20.7 CPU-minutes, with chgtol 1e-15 in 31.9 and with abstol 1e-13 and chgtol 1e-16 in 54.4, and stopped again with gmin 1e-11 at the same 262.7 ns and with trapezoidal integration at 137.6 ns. The bench now runs at reltol 5e-4, and its ten runs read all 40 bits right at every corner (``signoff sim macro``, extracted tile, 21 to 26 minutes a run with ten runs on 8 cores). That costs about a sixth more CPU than reltol 1e-3. The alternating read adds one access run at tt, about 3.5 CPU-minutes. To pay for it, the access bench stops a quarter cycle after access 3's energy window rather than two cycles, which cuts each of its eight runs and the model bench's five copies of it by about 8%.

The whole CI run on commit aee3d51 ended SIGNOFF PASS for both configurations, with read_energy_address at 3.76 pJ, read_energy at 3.23 pJ, read access at most 5.12 ns (ss_cold), every macro run reading all 40 bits, and the flow's hold slack 0.053 ns at its fast corner. It took 52.6 minutes on 8 cores and 366.9 CPU-minutes, the macro bench 195 of them.

Input capture at 1.0 V
----------------------

The datasheet left the input timing to the testbenches' falling clock edge ahead of edge 0, which is 0.8 ns ahead with the clock high for 60% of its period, while the flow gives the host half the cycle at the Liberty's corners only, 1.08 V and above. A deck of the routed lk_ctrl of commit 38bd1d9 alone (ngspice, one thread, ss, 1.0 V, 85 C, VDDP at 0.98 VDD, every input from a sg13g2_buf_2, CLK from a sg13g2_buf_8, a 2 ns clock high for 60% of its period, 100 fF on PRE_N and 20 fF on each other output) ran a read of row 1, a write of row 14, a read of row 1 and a read of row 14 back to back, with CS held high and WE, A and D moved a set time ahead of each edge 0 after the first. The captured A_Q and the write wordline enable were read in each access:

.. list-table:: Inputs moved ahead of edge 0, routed lk_ctrl, ss, 1.0 V, 85 C
   :header-rows: 1
   :widths: 20 80

   * - Time ahead
     - Captured
   * - 3.0, 1.0, 0.9 and 0.8 ns
     - every access right
   * - 0.7 ns
     - the write went to row 6, A3 taken from the previous access, and the read of row 14 went to row 6
   * - 0.6 ns
     - the write was taken as a read of row 1, and the reads after it took mixed addresses, one with A_Q3 left at 0.80 V
   * - 0.5 and 0.4 ns
     - every access took the previous access's inputs

So at that corner the inputs need between 0.7 and 0.8 ns ahead of edge 0 on their paths to the flops, which hold hold repair's delay cells, and a host that launches them from the falling edge, after its own clock-to-output delay, loses writes. The fix is in the access protocol: WE, A0 to A3 and D0 to D15 change at least 1.5 cycles ahead of edge 0 and CS rises at the falling edge before it or earlier, as the macro and access benches drive them, and the setup and hold times are stated as not characterised. The time ahead that the inputs need at the other 1.0 V corners was not measured.

The same deck released RST_N at a falling edge, 1.2 ns after a rising one. BUSY fell after the third rising edge that followed, and the request at the fourth was taken, as in the RTL: release_q takes two edges and awake a third. The datasheet had said the third edge, and now says the fourth, and that after power-up the VDDP detector holds the sequencer in reset until VDDP has risen. Read access is measured with the access bench's 10 fF on each DOUT, beyond the 10 fF of wire inside the macro, and the datasheet's read timing now says so. Read access at other loads was not measured.
