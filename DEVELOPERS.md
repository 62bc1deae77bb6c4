# Working on Lilkeep

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit for each leaf block, and the .include levels lk_column and lk_macro |
| rtl/ | lk_ctrl, the sequencer and input registers, in SystemVerilog |
| benches/ | ngspice decks, one for each bench of signoff/lilkeep.toml, and the logic bench in benches/logic/ |
| measure/ | the measurements that the benches' post scripts and command benches run |
| scripts/ | lk_ctrl's transistor netlist from the routed netlist, its logic bench, the KLayout wrapper and the datasheet's figures |
| layout/ | the KLayout script that draws lk_tile from the PDK's PCells, and the script of its figure |
| model/ | the model of read access, read error rate and pair critical charge, whose parameters the bench model measures |
| flow/ | the stock OpenROAD flow on lk_ctrl: its script, configuration, constraints and hooks |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements and scripts, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review, the design notes and the committed figures in doc/figures/ |

Everything under build/ is generated and is never committed.

## Benches

| Bench | Circuit | Deck parameters | Rows |
|---|---|---|---|
| macro | lk_macro slice, all 16 rows written and read back, 40 bits checked (column 15 in every row, the tile's four columns in rows 12 to 15, and all of row 15) | pattern (0 checkerboard, 1 its inverse) | function_typical, function_corners |
| access | lk_macro slice, all ones written and read, then all zeros; prints read access, read energy, VDDP's lowest level, RBL's development and the set-reset latch's flip against SAE's fall | tclk, duty (share of the period with CLK high), alternate (1 runs four reads of rows 0 and 15 in turn, all ones and all zeros, with no write) | read_access, read_access_1ghz, read_energy, read_energy_address, access_flip_margin, access_vddp_min, access_duty_cold, access_bits_wrong_cold |
| retention | lk_macro slice woken from a collapsed VDDP, then a read of the word that row 15 held | | retention_read, wake_time |
| reset | lk_ctrl behind the power switch and clamps, the decoder, four write drivers and two tiles of columns 12 to 15 (rows 0 to 3 and 12 to 15, rows 0, 1, 14 and 15 judged), cut by RST_N at ten points of accesses and by SLEEP in a write | | reset_access |
| strike | command (measure/strike.py): a short run of lk_macro's sequencer, firing gates, clamps and decoder times one read at the corner, then one tile on its column periphery takes 80 strike cases, 16 in hold, 16 in retention with VDDP collapsed and 48 in reads at RWL's rise, halfway to SAE and 0.1 ns before SAE | | seu_single_node, seu_single_node_typical, seu_charge, seu_read_errors |
| pair | one cell of a tile with its write drivers, search on the pair charge | | qcrit_pair |
| write | far cell of one tile with its write drivers and the rest of the bitline lumped | | write_pulse |
| margin | one column with its precharge and latch, 15 more latches on VREF, one read of row 0 fired by lk_fire from CLK through the REN clamp and lk_decoder, with PRE_N and the windows from sources timed as the routed lk_ctrl drives them in the access slice at ss, 1.0 V (stored 0 on column 0, stored 1 on column 1), then a trip point search on the deck reparsed without them | | the eight margin rows |
| hold | the whole macro, four lk_column blocks of 64 cells storing 0 and 1, every cell set by .ic, in retention with VDDP started at vddp_start | retain (1 in retention, 0 idle with the clock stopped), vddp_start (0 by default) | hold_leakage, hold_idle |
| logic | Icarus bench of lk_ctrl around a behavioural array, and a reset test | | logic_bench, logic_reset |
| model | command (measure/model.py): block runs of the sequencer, firing gates and decoder, the column's read current and capacitance, the latches and the cell, mismatch runs of 64 read ports and 40 latches, the model, then the access bench's read, against whose slowest bit the model is judged | transistor_read (0 leaves the read out, for the sweep) | model_access |
| flow | command (flow/lk_ctrl.sh): reads the stock OpenROAD flow's run that `make ctrl` made, at the slow and fast Liberty corners, checks that the simulated lk_ctrl is its routed netlist converted, and prints each output's clock latency | | flow_violations, flow_setup_slack, flow_hold_slack, flow_derate |
| detector | 40 lk_detector instances, each with its own mismatch draw, with VDDP ramped up and down over 64 us | | detector_hysteresis, detector_trip_fall, detector_trip_rise, and the goal vddp_detector_headroom |
| tile_write (signoff/lk_tile.toml) | cell r3c3 of the extracted tile alone, its bitlines driven through 500 Ohm as the write driver drives them | | tile_write_pulse |

## Locked limits

The limits in signoff/lilkeep.limits.toml are a copy of the locked file. Refresh the copy from the project's root with

    rsync -rl --exclude pending ../shared/lock/ .

and commit it. `signoff run` compares the copy with the lock where the lock exists. Never edit the copy, because a limit is only ever changed in the lock.

## Working on a bench

Run one bench at one corner while you work on it:

    make build
    signoff sim signoff/lilkeep.toml write --corner tt

`signoff sim` prints every figure of the bench and leaves each run's deck and log under build/signoff. The deck parameter of a row (pattern, tclk, temp) is given with `--at`, for example `--at tclk=1e-9`.

Every bench that holds lk_tile simulates its extracted netlist, and the other blocks are simulated as schematics. Add `--schematic` to simulate the schematic tile instead, which then carries no wire load. The macro, access, retention and hold benches hold the tile inside lk_macro or lk_column and reach its storage nodes by their extracted names (xmacro.xtile.xr0c0_q1), so they run on the extracted tile only. The schematic of lk_ctrl is build/ctrl/lk_ctrl.spice, the transistor netlist that `make ctrl` writes from the stock flow's routed netlist (build/flow), with each net's extracted capacitance as a capacitor to VSS. The flow takes about 1.5 CPU-minutes on one thread. `make build` also draws the tile and writes the reset bench's host inputs under build/. The strike bench writes its own sources into each run folder.

Cells outside the tile stand as kit devices for their drains and gates and as plain capacitors for their wire. The wire is taken from the extracted tile (`signoff extract signoff/lk_tile.toml lk_tile`), per cell: 3.24 fF on WWL, 1.62 fF on RWL, 1.95 fF on BL, 1.87 fF on BLB and 0.94 fF on RBL. The measurements read the storage nodes of an extracted tile (xtile.xr1c1_q1) under their schematic names (xtile.xr1c1.q1).

## Working on the tile layout

lk_tile is drawn by layout/lk_tile.py from the PDK's PCells (nmos, pmos, ptap1 and ntap1 of SG13_dev). The script draws lk_cell once, places it 16 times with the odd rows mirrored so that neighbouring rows share their VDD and VSS rails, and adds the four precharge PMOS below row 0, a tap column at each end and the bitline straps above row 3. Build and check it with

    make layout
    signoff run signoff/lk_tile.toml

`make layout` writes build/layout/lk_tile.gds and prints the least edge-to-edge distance between the diffusions of each sensitive pair (q1 with q2, qn1 with qn2) over the 16 cells. It stops without writing the GDS when a pair is closer than 2 um. signoff/lk_tile.toml checks DRC, LVS and extraction of the tile and holds the row tile_write_pulse. `make layout-png` redraws doc/figures/lk_tile.png from the GDS.

`signoff extract signoff/lk_tile.toml lk_tile` writes the extracted netlist to build/extracted/lk_tile.spice. The storage nodes keep the schematic's names there (xr3c3_q1 for q1 of cell r3c3), because each one is also labelled on Metal1 in the top cell. A bench probes them as `v(xtile.xr3c3.q1)`, which signoff rewrites for the extracted tile, and the labels keep the names even when LVS fails under a layout fault.

| Net | Layer | Label |
|---|---|---|
| WWL0 to WWL3 | Metal2, along each row | left end of the array |
| RWL0 to RWL3 | Metal2, along each row | left end of the array |
| BL0 to BL3, BLB0 to BLB3 | Metal3, two lines each per column, joined by a Metal2 strap above row 3 | top end |
| RBL0 to RBL3 | Metal3, one line per column over the read ports | top end |
| PRE_N | Metal2 along the precharge row | left end |
| VDDP | Metal1 rail of the precharge sources | left end |
| VDD, VSS | Metal1 rails, joined by Metal2 straps in the tap columns | left tap column |

## Model, flow and datasheet

The model bench writes its parameters and figures to model.json and the read's waveforms to read_waveforms.txt in each run folder. `make model-sweep` runs its block runs alone at tt and ss over five supplies and three temperatures and writes build/model/sweep.csv. Its command took 10.9 CPU-minutes with 8 cores on commit bdc0a47. The block runs now include the mismatch runs of the read ports and latches, about 4 CPU-minutes a point, and the sweep has not been rerun since. `make flow` reads the flow's run in build/flow and prints its figures. `make datasheet-figures RUN=... RUN_NAME=...` redraws the figures of doc/datasheet.rst and writes doc/electrical.rst from a sign-off run's folder and the sweep. It installs matplotlib from requirements-doc.txt first.

## Pending list

signoff/pending holds every row of the specification that is not met or not built yet, with its figure or its reason. `make signoff` prints it before the verdict. A stretch row that is missed is printed as a note by `signoff run` and gates nothing, so it is not listed there. Remove a row as soon as nothing fails under it.

## Planted faults

Each patch in tests/faults/ is applied by `signoff run` to a copy of the project and must make its row fail. The first lines of each patch say that it is a deliberate test bug. Never apply one to the working tree.
