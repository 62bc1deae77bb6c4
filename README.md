# Lilkeep

Lilkeep is a 16-word by 16-bit static memory macro on IHP SG13G2 whose bit cell keeps its data when a particle strike of 30 fC hits any one storage node. It is made for an implantable cardiac monitor, where it holds sensing thresholds and therapy settings through radiotherapy. The cell has 14 transistors: a DICE quad of four interlocked nodes (q1, qn1, q2, qn2), four NMOS write access devices that drive all four nodes at once, and a read port of two series NMOS onto one read bitline, so a read never disturbs the quad. The macro runs from one regulated rail of 1.0 to 1.32 V (1.2 V nominal) over -20 to 85 C. Every device is sg13_lv.

```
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
```

An access takes four cycles of CLK and starts at a rising edge where CS is high and BUSY is low. A read precharges the read bitlines, raises the selected read wordline from the second edge until after the third, and fires a StrongARM latch in each column against VREF at the third. REN and SAE are fired straight from the CLK pin by small gates (lk_fire), and the sequencer gives only their windows, so its clock gates do not add to read access. A write drives BL and BLB from the write driver and pulses the write wordline for one cycle (2 ns at 500 MHz). BUSY falls in the last cycle, so a request held high starts an access every four cycles. DOUT holds its value until the next read.

SLEEP high puts the macro in retention. lk_power_switch turns off the PMOS header of VDDP, the rail of lk_ctrl, the sense latches and the precharge, after clamping the wordline enables and then the address, the write data and DOUT. The array, the decoder and the write drivers stay on VDD and keep every word. When SLEEP falls, VDDP rises, the detector releases the clamps and the sequencer's reset, and BUSY falls about 18 ns later at tt (wake_time in the results below, extracted tile). Raise SLEEP while BUSY is low, and wait for BUSY to fall before the next request. RST_N returns the sequencer to idle from any phase. A reset or SLEEP in the middle of an access may lose the word in flight, which then keeps its old value or takes its new one, and every other word keeps its value.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | in | clock, 500 MHz nominal |
| RST_N | in | asynchronous reset, low active; returns the macro to idle from any phase |
| SLEEP | in | retention while high; raise it while BUSY is low |
| CS | in | access request, sampled at a rising CLK edge while BUSY is low |
| WE | in | high for a write, sampled with CS |
| A0 to A3 | in | word address, sampled with CS |
| D0 to D15 | in | write data, sampled with CS on a write |
| VREF | in | sense reference, 0.65 VDD through 5 kOhm, decoupled inside by a 0.30 pF MIM capacitor |
| DOUT0 to DOUT15 | out | read data, valid 6 ns after the CLK edge that starts the read, held low in retention |
| BUSY | out | high in the first three cycles of an access, in reset until one cycle after its release, and in retention until the wake ends |
| VDD, VSS | supply | the only supply; VDDP is switched from VDD inside the macro |

## Results

The figures below are from the whole CI run on commit aee3d51, made on 2026-12-24 as CI makes it: `bash .ci/run` in a fresh clone with an empty HOME, which calls `make test`. It ended SIGNOFF PASS for signoff/lilkeep.toml (27 of 27 rows, 5 of 5 goals, 3 of 3 planted faults) and for signoff/lk_tile.toml, in 52.6 minutes on 8 cores. Each figure is the worst over the corners named. The datasheet, doc/datasheet.rst, gives each row's figure at every corner in a table that `make datasheet-figures` writes from a run.

Every bench that holds lk_tile simulates its extracted layout: the Magic extraction of build/layout/lk_tile.gds, with its devices and the capacitance of its wires, and no wire resistance. lk_ctrl is simulated from the stock flow's routed netlist, with its clock gates and each net's extracted capacitance. Every other block (lk_decoder, lk_write_driver, lk_sense, lk_fire, lk_precharge outside the tile, lk_clamp, lk_power_switch with lk_detector, and the cells of the slice outside the tile) is simulated from its schematic, with the estimated wire of the plan on the nets between them, and the cells that stand as loads carry the extracted tile's wire per cell. signoff's own table therefore labels the rows of signoff/lilkeep.toml "on the schematic".

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| function_typical, function_corners | 0 bits wrong | 0 of 40, both patterns | all five | extracted tile |
| seu_single_node, seu_single_node_typical | 0 upsets | 0 of 80 cases | all five | extracted tile |
| seu_charge | at least 30 fC | 30.77 fC | all five | extracted tile |
| seu_read_errors (recorded) | none | 1 read at ss_cold and at fs_hot, 0 elsewhere | all five | extracted tile |
| read_access (10 fF on each DOUT) | at most 6 ns | 5.12 ns at ss_cold, 4.60 ns at tt | all five | extracted tile |
| access_duty_cold (clock high for 60% of its period) | at most 6 ns | 5.12 ns | ss_cold | extracted tile |
| read_access_1ghz (stretch) | at most 3 ns | 2.59 ns | tt | extracted tile |
| read_energy (all-zero word, address held) | at most 4 pJ | 3.23 pJ | tt | extracted tile |
| read_energy_address (all-zero word of row 15 after the all-one word of row 0) | at most 4 pJ | 3.76 pJ | tt | extracted tile |
| access_flip_margin (latch flip to SAE's fall) | at least 0 ns | 2.19 ns | all five | extracted tile |
| access_bits_wrong_cold | 0 bits | 0 | ss_cold | extracted tile |
| access_vddp_min (stretch) | none | 0.914 of VDD at ff_hot | all five | extracted tile |
| detector_hysteresis (80 instances a corner) | at least 0.1 VDD | 0.150 VDD at ss_cold | all five | schematic |
| detector_trip_fall, detector_trip_rise (stretch) | none | 0.413 to 0.492 VDD, 0.598 to 0.849 VDD | all five | schematic |
| vddp_detector_headroom (goal) | at least 0 | 0.422 of VDD | worst over all five | schematic and extracted tile |
| write_pulse (cell r3c3, 40 mismatch samples) | 4 nodes | 4 in all 40 samples | all five | extracted tile |
| tile_write_pulse (signoff/lk_tile.toml, the tile alone) | 4 nodes | 4 | tt, ss_cold, ff_hot | extracted tile |
| margin_low_mean_cold, margin_low_mean_hot | at least 50 mV | 491 mV at -20 C, 492 mV at 85 C | ss, 1.0 V | extracted tile |
| margin_high_mean_cold, margin_high_mean_hot | at least 50 mV | 414 mV at -20 C, 417 mV at 85 C | ss, 1.0 V | extracted tile |
| margin, low, mean less 4 sigma (goal) | at least 50 mV | 308 mV at -20 C, 339 mV at 85 C | ss, 1.0 V | extracted tile |
| margin, high, mean less 4 sigma (goal) | at least 50 mV | 381 mV at -20 C, 379 mV at 85 C | ss, 1.0 V | extracted tile |
| hold_leakage (whole macro in retention) | at most 4 nA per bit | 3.67 nA | ff_hot | extracted tile |
| hold_idle (whole macro, clock stopped, VDDP on) | none | 11.29 nA per bit | ff_hot | extracted tile |
| retention_read | 0 bits wrong | 0 | all five | extracted tile |
| wake_time (stretch, no limit) | none | 17.77 ns at tt, 24.61 ns at worst | all five | extracted tile |
| reset_access | 0 bits other than old or new | 0 of 176 | tt, ss_cold | extracted tile |
| qcrit_pair (stretch) | at least 20 fC | 10.69 fC, missed | tt | extracted tile |
| model_access | at most 15% | 0.29% at tt, 0.45% at worst (fs_hot) | all five | model against the access slice's slowest bit |
| flow_violations | 0 | 0 | the flow's slow and fast corners | flow |
| flow_setup_slack | at least 0 ns | 0.242 ns | the flow's slow and fast corners | flow |
| flow_hold_slack | at least 0 ns | 0.053 ns | the flow's slow and fast corners | flow |
| flow_derate | at least 5% | 5.00%, early and late | the flow's slow and fast corners | flow |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | none | RTL and routed netlist |
| lk_tile DRC, LVS | 0 errors, match | 0 errors, match | none | layout (signoff/lk_tile.toml) |

In the same run, on the extracted tile, the margin rows are over 40 mismatch samples at each temperature, with sigmas of 45.6 mV (low) and 8.3 mV (high) at -20 C, and 38.3 mV and 9.6 mV at 85 C. The margin bench drives PRE_N and the two windows from sources timed as the routed lk_ctrl drives them in the access slice at ss, 1.0 V, and fires RWL and SAE through lk_fire from CLK (doc/design_notes.rst, "Margin bench without the sequencer"). In the access bench RBL develops for 1.23 ns at ss_cold, and VDDP falls to 0.914 of VDD at worst, at ff_hot.

In the same run the model bench runs the access bench's read itself, on the extracted tile, and compares the model with its slowest bit: 4.58 ns against 4.60 ns at tt and 5.12 ns against 5.12 ns at ss_cold. The error on the delay after CLK edge 2 alone is at most 2.48% (ff_hot), 2.27% at tt and 0.32% at ss_cold. Its sigmas come from its own mismatch runs of 64 read ports and 40 latches: 35.0 mV and 14.7 mV at ss_cold, beside the margin bench's 45.6 mV and 8.3 mV. The model bench also gives lk_ctrl's share of the read energy, 1.39 pJ of 3.23 pJ at tt.

The flow (make ctrl, whose figures here are the flow bench's in the same run) places and routes lk_ctrl with the kit's stock OpenROAD flow at a 2 ns clock with a 5% derate, and times only the Liberty's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. lk_ctrl has no clock tree, because every register is clocked through one of four kit clock gates on the CLK pin's net. At the slow corner the clock reaches the launching flops of PRE_N, BUSY and WDE 0.23 ns after the CLK pin, those of WEN, the two windows and A_Q 0.28 ns after it, and those of D_Q 0.49 ns after it. The Liberty stops at 1.08 V, so the 1.0 V corners of the specification are covered by the transistor benches alone. Its `make lvs` fails as installed, so its GDS has no LVS, and the kit's DRC deck is not run on it. The route figure is the router's own count.

The tile is 31.20 um by 15.77 um (492 um2), with cells of 6.8 um by 3.14 um. The least distance between the diffusions of a sensitive pair (q1 and q2, qn1 and qn2) is 3.72 um, from `make layout` on commit aee3d51 (drawn layout).

The planted faults were caught in the same run, on the extracted tile and the routed netlist: dice_cross_coupled upsets 39 of the 80 cases of seu_single_node_typical at tt, early_wordline fails 10 checks of logic_bench, narrow_read_stack leaves 16 bits wrong in access_bits_wrong_cold at ss_cold, and tile_rbl_swap fails the LVS of lk_tile.

Each block's shortest bench was also run once outside CI at the crossings of supply, temperature, process and passives. Those runs and their figures are in doc/design_notes.rst. Most were made before the retention mode and the extracted tile, and none since the firing gates.

### Run time

The whole CI run on commit 90aa0e1 took 45.8 minutes on 8 cores and 314.8 CPU-minutes of user and system time in all, read from `/usr/bin/time -v bash .ci/run` (313.1 user, 1.7 system). That is over the 180 CPU-minutes set for it, and over the 200 within which a machine of 2 cores would finish in the 120 minutes of CI, so ci_cpu_minutes stays in signoff/pending. The commits since aee3d51 changed documents and comments only, and the runs on aee3d51 and 38bd1d9 took 366.9 and 343.4 CPU-minutes with the same decks, so the spread between these runs is the machine's own speed on the day and not a saving of the design.

The minutes of each bench below, from the run on 90aa0e1, are the sum of its runs, read from the times of each run's files, with one ngspice thread a run and up to eight runs at once. The flow's figure is the CPU time of its processes, in `make build`.

| Bench | Runs | Minutes in all | Share | Longest run (s) |
|---|---|---|---|---|
| macro | 10 | 174.1 | 55% | 1169 |
| margin | 80 | 33.2 | 11% | 51 |
| model | 5 | 27.5 | 9% | 347 |
| access | 8 | 19.0 | 6% | 156 |
| reset | 2 | 14.0 | 4% | 454 |
| strike | 5 | 11.3 | 4% | 137 |
| write | 200 | 10.2 | 3% | 5 |
| planted faults narrow_read_stack (access bench at ss_cold), dice_cross_coupled (strike bench at tt) and early_wordline, with their rebuilds | 3 | 7.1 | 2% | 183 |
| retention | 5 | 6.8 | 2% | 96 |
| hold | 2 | 5.4 | 2% | 233 |
| detector | 10 | 3.2 | 1% | 23 |
| pair | 1 | 1.3 | under 1% | 77 |
| flow | 1 | 1.2 | under 1% | 71 |
| logic, lk_tile.toml with tile_rbl_swap | | under 0.5 | under 1% | 9 |

They sum to about 314 minutes. They are the wall times of runs that each keep one core busy, so they match the CPU total only roughly, and the build's layout, pytest and the package installs were not timed apart.

The macro bench alone takes nearly all of the 180 CPU-minutes: 174 minutes in the run on 90aa0e1, and 191 and 195 in the runs on 38bd1d9 and aee3d51. In a copy of its tt run cut to 40 ns (``ngspice -b`` with one thread, extracted tile, doc/design_notes.rst, "Macro bench CPU, fourth round"), 234 of its 267 CPU-seconds went to evaluating the slice's 3,450 transistors. The routed lk_ctrl held 1,578 of them then, and holds 1,484 in build/ctrl/lk_ctrl.spice on commit aee3d51. Its runs stop with a time step too small at VDDP at points that move with any change of the netlist, and the cause has not been found. Looser truncation error (trtol 40 or 20) and reltol 1e-3 have each stopped runs that way, so the bench runs at the default trtol and reltol 5e-4. In copies of the pattern 0 run at tt on commit aee3d51 (extracted tile), reltol 5e-4 took 20.7 CPU-minutes, about a sixth more than reltol 1e-3 took up to its failure at 262.7 ns of 269 ns (doc/design_notes.rst, "Read energy after an address change"). The alternating read of read_energy_address adds one access run at tt, and the access bench's runs now stop a quarter cycle after their last energy window rather than two cycles, which takes about as much from its other runs and the model bench's copies. The savings that were made, and those that were tried and dropped, are recorded in doc/design_notes.rst: a slice of 40 full cells, KLU and a loose reltol on the macro bench, gmin stepping first, graded strike sources, a tighter search on the margin bench, a 250 ps step cap on the write bench, the margin bench's windows from sources in place of the sequencer, and narrow_read_stack on one access run in place of 40 margin samples.

## Use

You need the IHP SG13G2 kit under PDK_ROOT, ngspice, Yosys, Icarus Verilog, KLayout, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command of this project, which is installed on the machine and is not part of the repository.

    make          # place and route lk_ctrl, draw the tile, write the bench sources, run the macro bench at tt
    make layout   # draw build/layout/lk_tile.gds and print the sensitive pair distances
    make layout-png   # redraw doc/figures/lk_tile.png from the GDS
    make flow     # print the figures of the stock OpenROAD flow's run on lk_ctrl in build/flow
    make model-sweep  # run the model's block runs over supply and temperature, build/model/sweep.csv
    make datasheet-figures RUN=build/signoff/lilkeep RUN_NAME="..."   # redraw the datasheet's figures and table
    make test     # build, pytest, then signoff run on every configuration in signoff/

`make test` is the CI command. It prints signoff/pending, then runs `signoff run` whole on signoff/lilkeep.toml and signoff/lk_tile.toml. The last line of that run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

The datasheet is doc/datasheet.rst. The benches, their blocks and the deck parameters are described in DEVELOPERS.md. The design review is in doc/design_review.rst and the failures met in design are in doc/design_notes.rst.
