# Working on Lilkeep

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit for each leaf block, and the .include levels lk_tile_wires, lk_column and lk_macro |
| rtl/ | lk_ctrl, the sequencer and input registers, in SystemVerilog |
| benches/ | ngspice decks, one for each bench of signoff/lilkeep.toml, and the logic bench in benches/logic/ |
| measure/ | the measurements that the benches' post scripts and command benches run |
| scripts/ | synthesis of lk_ctrl, its transistor netlist and its logic bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements and scripts, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the design review and the design notes |

Everything under build/ is generated and is never committed.

## Benches

| Bench | Circuit | Deck parameters | Rows |
|---|---|---|---|
| macro | lk_macro slice, all 16 rows written and read back | pattern (0 checkerboard, 1 its inverse) | function_typical, function_corners |
| access | lk_macro slice, all ones written and read, then all zeros | tclk | read_access, read_access_1ghz, read_energy |
| strike | one tile on its column periphery, 32 strike cases | | seu_single_node, seu_charge, seu_read_errors |
| pair | one cell of a tile with its write drivers, search on the pair charge | | qcrit_pair |
| write | far cell of one tile with its write drivers and the rest of the bitline lumped | | write_pulse |
| margin | one column with its precharge and latch, 15 more latches on VREF, one read of row 0 timed by lk_ctrl and lk_decoder (stored 0 on column 0, stored 1 on column 1), then a trip point search on the deck reparsed without them | | the eight margin rows |
| hold | two idle lk_column blocks of 64 cells with their precharge and write drivers, one storing 0 and one storing 1, every cell set by .ic | | hold_leakage |
| hold_periphery | lk_decoder, 16 lk_sense with their precharge, and lk_ctrl, idle with the clock stopped, each on its own supply | | hold_periphery, and with hold_leakage the goal hold_macro_na |
| logic | Icarus bench of lk_ctrl around a behavioural array, and a reset test | | logic_bench, logic_reset |

## Locked limits

The limits in signoff/lilkeep.limits.toml are a copy of the locked file. Refresh the copy from the project's root with

    rsync -rl --exclude pending ../shared/lock/ .

and commit it. `signoff run` compares the copy with the lock where the lock exists. Never edit the copy, because a limit is only ever changed in the lock.

## Working on a bench

Run one bench at one corner while you work on it:

    make build
    signoff sim signoff/lilkeep.toml write --corner tt

`signoff sim` prints every figure of the bench and leaves each run's deck and log under build/signoff. The deck parameter of a row (pattern, tclk, temp) is given with `--at`, for example `--at tclk=1e-9`.

The benches in signoff/lilkeep.toml simulate the schematic of every block. The schematic of lk_ctrl is build/ctrl/lk_ctrl.spice, the transistor netlist that `make ctrl` writes from the synthesised gates. The wire loads in lk_tile_wires are plain capacitor estimates (3.8 fF per tile on a wordline, 2.9 fF on a bitline) until the tile is drawn.

## Pending list

signoff/pending holds every row of the specification that is not met or not built yet, with its figure or its reason. `make signoff` prints it before the verdict. A stretch row that is missed is printed as a note by `signoff run` and gates nothing, so it is not listed there. Remove a row as soon as nothing fails under it.

## Planted faults

Each patch in tests/faults/ is applied by `signoff run` to a copy of the project and must make its row fail. The first lines of each patch say that it is a deliberate test bug. Never apply one to the working tree.
