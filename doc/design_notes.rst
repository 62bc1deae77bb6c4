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

In the first drawing of lk_tile, RWL and WWL ran on neighbouring Metal2 tracks along the whole row, and the wire that closes the ring from q1 to the pull-down of qn2 ran next to WWL. The extracted tile (``signoff extract signoff/lk_tile.toml lk_tile``) had 6.5 fF between RWL and WWL in each tile, 17.7 fF on each WWL and 12.3 fF on each RWL, and 1.6 fF from WWL to q1 in every cell. A rising read wordline would have kicked the write wordline of its own row, which holds the access devices of every cell in that row, and the write of cell r3c3 settled 2.18 ns after the wordline rose at tt (``signoff run signoff/lk_tile.toml``, extracted), against 0.19 ns on the schematic (``signoff sim signoff/lk_tile.toml tile_write --schematic``, tt). RWL now runs on the free track below the bitline contacts, and the short jumper from q2 sits between WWL and the two ring wires. The same extraction now gives 0.86 fF between RWL and WWL, 13.0 fF on a WWL, 6.1 to 6.9 fF on an RWL and 0.40 fF from WWL to q1. The write settles in 2.07 ns at tt, 2.09 ns at ss_cold and 2.07 ns at ff_hot (``signoff run signoff/lk_tile.toml``, extracted), which the next section explains.

Unequal storage node loads in the tile
--------------------------------------

The four nodes of a drawn cell do not carry equal wire loads. The extracted wiring capacitance of cell r3c3 is 4.23 fF on q1, 3.49 fF on qn2, 2.89 fF on q2 and 2.44 fF on qn1, which also carries the gate of N9 (``signoff extract signoff/lk_tile.toml lk_tile``). With the nodes placed in the order q1, qn1, q2, qn2, the ring closes across the whole cell, from q1 to the pull-down of qn2 and from qn2 to the pull-up of q1. Each of the two nodes therefore carries a 6 um Metal2 wire, and the two wires are neighbours with 1.67 fF between them. They cannot be spaced further apart without a taller cell, because the four Metal2 tracks above the bitline contacts already set its height of 3.14 um. No further fix has been made.

The extra load slows the high node of a write through the long pull-ups. At the end of the 2 ns pulse at ss_cold, q1 and q2 of cell r3c3 stand at 0.89 V and 0.83 V of 1.0 V on the extracted tile, against 0.93 V on the schematic, and they reach 90% of the rail 87 ps after the wordline falls (``signoff run signoff/lk_tile.toml``, extracted, and ``signoff sim signoff/lk_tile.toml tile_write --schematic``, ss_cold). Every node holds its value 4 ns after the pulse at tt, ss_cold and ff_hot, so tile_write_pulse is met. The coupling between q1 and qn2 joins two nodes that always hold opposite values, so a strike on either one pushes the other towards its own rail.
