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

An access takes four cycles of CLK and starts at a rising edge where CS is high and BUSY is low. A read precharges the read bitlines, raises the selected read wordline from the second edge until after the third, and fires a StrongARM latch in each column against VREF at the third. REN and SAE are fired straight from the CLK pin by small gates (lk_fire), and the sequencer gives only their windows, so its clock tree does not add to read access. A write drives BL and BLB from the write driver and pulses the write wordline for one cycle (2 ns at 500 MHz). BUSY falls in the last cycle, so a request held high starts an access every four cycles. DOUT holds its value until the next read.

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

The figures below are from a whole CI run on commit fc77581, made on 2026-12-23 as CI makes it: `bash .ci/run` in a fresh clone with an empty HOME, which calls `make test`. Both `signoff run signoff/lilkeep.toml` and `signoff run signoff/lk_tile.toml` ended SIGNOFF PASS. Each figure is the worst over the corners named. The datasheet, doc/datasheet.rst, gives each row's figure at every corner in a table that `make datasheet-figures` writes from the same run.

Every bench that holds lk_tile simulates its extracted layout: the Magic extraction of build/layout/lk_tile.gds, with its devices and the capacitance of its wires, and no wire resistance. The column "Source" says which rows that covers. Every other block (lk_ctrl, lk_decoder, lk_write_driver, lk_sense, lk_precharge outside the tile, lk_clamp, lk_power_switch, and the cells of the slice outside the tile) is simulated from its schematic, and the cells that stand as loads carry the extracted tile's wire per cell. signoff's own table therefore labels the rows of signoff/lilkeep.toml "on the schematic". The logic rows are a digital simulation of the RTL, model_access compares the model with a transistor read, and the flow rows come from the stock OpenROAD flow's own layout and timing of lk_ctrl.

| Row | Limit | Figure | Corners | Source |
|---|---|---|---|---|
| function_typical | 0 bits wrong | 0 of 40, both patterns | tt | extracted tile |
| function_corners | 0 bits wrong | 0 of 40, both patterns | all five | extracted tile |
| seu_single_node | 0 upsets | 0 of 48 cases | all five | extracted tile |
| seu_single_node_typical (the same cases, for the planted fault) | 0 upsets | 0 of 48 cases | tt | extracted tile |
| seu_charge | at least 30 fC | 30.77 fC | all five | extracted tile |
| seu_read_errors (recorded) | none | 0 reads | all five | extracted tile |
| read_access | at most 6 ns | 5.71 ns at ss_cold, 4.86 ns at tt | all five | extracted tile |
| read_access_1ghz (stretch) | at most 3 ns | 2.89 ns | tt | extracted tile |
| read_energy | at most 4 pJ | 3.15 pJ | tt | extracted tile |
| write_pulse (cell r3c3, 40 mismatch samples) | 4 nodes | 4 in all 40 samples | all five | extracted tile |
| tile_write_pulse (signoff/lk_tile.toml, the tile alone) | 4 nodes | 4 | tt, ss_cold, ff_hot | extracted tile |
| margin_low_mean_cold, margin_low_mean_hot | at least 50 mV | 434 mV at -20 C, 451 mV at 85 C | ss, 1.0 V | extracted tile |
| margin_high_mean_cold, margin_high_mean_hot | at least 50 mV | 416 mV at -20 C, 419 mV at 85 C | ss, 1.0 V | extracted tile |
| margin, low, mean less 4 sigma (goal) | at least 50 mV | 229 mV at -20 C, 292 mV at 85 C | ss, 1.0 V | extracted tile |
| margin, high, mean less 4 sigma (goal) | at least 50 mV | 381 mV at -20 C, 381 mV at 85 C | ss, 1.0 V | extracted tile |
| hold_leakage (whole macro in retention) | at most 4 nA per bit | 3.66 nA | ff_hot | extracted tile |
| hold_idle (whole macro, clock stopped, VDDP on) | none | 10.41 nA per bit | ff_hot | extracted tile |
| retention_read | 0 bits wrong | 0 | all five | extracted tile |
| wake_time (stretch, no limit) | none | 13.48 ns at tt, 18.05 ns at ss_cold | all five | extracted tile |
| reset_access | 0 bits other than old or new | 0 of 176 | tt, ss_cold | schematic cells in this run; extracted tile in a later `signoff sim reset` (design notes) |
| qcrit_pair (stretch) | at least 20 fC | 10.69 fC, missed | tt | extracted tile |
| model_access | at most 15% | 0.36% at ss_cold, 0.13% at tt | all five | model against a transistor read on the extracted tile |
| flow_violations | 0 | 0 | the flow's slow and fast corners | flow |
| flow_setup_slack | at least 0 ns | 0.099 ns | the flow's slow and fast corners | flow |
| flow_hold_slack | at least 0 ns | 0.063 ns | the flow's slow and fast corners | flow |
| flow_derate | at least 5% | 5.00%, early and late | the flow's slow and fast corners | flow |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | none | RTL |
| lk_tile DRC, LVS | 0 errors, match | 0 errors, match | none | layout |

In the same run, the margin rows are over 40 mismatch samples at each temperature. Their sigmas are 51 mV (low) and 8.8 mV (high) at -20 C, and 40 mV and 9.6 mV at 85 C. In the margin bench the sequencer and the decoder time the read: RWL0 rises 1.44 ns after CLK edge 1 at -20 C and 1.38 ns at 85 C (means of the 40 samples), and SAE 0.59 ns and 0.56 ns after edge 2. RBL therefore develops for about 1.15 ns, less than the 1.2 ns of the plan, and the low margin's sigma is larger than when RBL0 had fully fallen, as doc/design_notes.rst describes. lk_ctrl takes 1.79 pJ of the read energy. In this run the reset bench held rows 0, 1, 14 and 15 of columns 12 to 15 as schematic cells. It now holds two extracted tiles, and `signoff sim reset` at tt and ss_cold gave 0 of 176 bits wrong on them, outside any whole CI run (doc/design_notes.rst, "Reset bench on the extracted tile").

The model (model/lilkeep.py) takes its parameters from block runs at each corner and is compared with one transistor read of a stored 0 and a stored 1 on the margin bench's read circuit. That read takes 4.70 ns at tt and 5.41 ns at ss_cold, and the model 4.69 ns and 5.39 ns. The model's error on the delay after CLK edge 2, which is what the model itself predicts, is at most 1.38% (ss_cold). The access bench's slowest bit is 0.30 ns later than the model bench's read at ss_cold. It is read from the far column of the macro slice, whose wordline, bitline and sense enable loads differ from those of the model bench's one-column circuit, and the difference has not been broken down. The model's pair critical charge is 10.79 fC at tt, beside the pair bench's 10.69 fC. Its other figures are printed by the model bench and listed in the datasheet.

The flow (flow/lk_ctrl.sh) places and routes lk_ctrl with the kit's stock OpenROAD flow at a 2 ns clock with a 5% derate, and times only the Liberty's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. The Liberty stops at 1.08 V, so the 1.0 V corners of the specification are covered by the transistor benches alone. The flow synthesises the RTL again without the kit's clock gate and adds its own buffers, so its block is not the netlist that the benches simulate, and its layout is neither extracted nor simulated. Its `make lvs` fails as installed, so its GDS has no LVS, and the kit's DRC deck is not run on it. The route figure is the router's own count.

The tile is 31.20 um by 15.77 um (492 um2), with cells of 6.8 um by 3.14 um. The least distance between the diffusions of a sensitive pair (q1 and q2, qn1 and qn2) is 3.72 um, from `make layout`. Its extraction (`signoff extract signoff/lk_tile.toml lk_tile`, capacitance only) carries 12.9 fF on each WWL, 6.1 to 6.9 fF on each RWL, 7.8 fF on each BL, 7.5 fF on each BLB and 3.8 fF on each RBL.

The whole macro draws 3.66 nA per bit in retention at ff_hot, within the 4 nA of the specification, from a retention that starts with VDDP collapsed to 0. Started from 0.132 V, a run of the hold bench made before the tile was drawn, on its schematic (`signoff sim hold --corner ff_hot` with vddp_start at 0.132 V), drew 3.85 nA per bit. doc/design_notes.rst records the three attempts at this limit. The qcrit_pair stretch row is missed: when q1 and q2 are struck together, no node is left to restore the cell. It gates nothing.

The planted faults were caught in the same run: dice_cross_coupled upsets 23 of the 48 cases of seu_single_node_typical at tt, early_wordline fails 8 checks of logic_bench, narrow_read_stack lowers the mean low margin of margin_low_mean_cold to -222 mV, and tile_rbl_swap fails the LVS of lk_tile. On a patched copy (`signoff sim model` at tt and ss_cold), narrow_read_stack moved the read current that the model fits from 60.9 uA to 8.41 uA at tt and from 23.4 uA to 4.90 uA at ss_cold.

Each block's shortest bench was also run once outside CI at the crossings of supply, temperature, process and passives. Those runs and their figures are in doc/design_notes.rst. Most were made before the retention mode and the extracted tile, and five were repeated on the final design.

### Run time

The whole CI run took 38.1 minutes on 8 cores and 206.6 CPU-minutes of user and system time in all, read from `time bash .ci/run` (205.4 user, 1.2 system). That is over the 200 CPU-minutes within which a machine of 2 cores would finish in the 120 minutes of CI, and it stands in signoff/pending as ci_cpu_minutes. The run on commit 2db133e, with the same benches but for the write bench's step cap and the margin read's gmin steps, took 41.0 minutes and 228.0 CPU-minutes, so the machine's own load moves the total by about a tenth between runs.

The minutes of each bench below, from the run on fc77581, are the sum of its runs, read from the times of each run's files, with one ngspice thread a run and eight runs at once. The flow's figure is the CPU time of its processes.

| Bench | Runs | Minutes in all | Share | Longest run (s) |
|---|---|---|---|---|
| macro | 10 | 73.6 | 36% | 461 |
| margin | 80 | 58.4 | 28% | 93 |
| planted fault narrow_read_stack (margin bench at ss_cold) | 40 | 26.7 | 13% | 66 |
| access | 6 | 9.2 | 4% | 101 |
| write | 200 | 8.7 | 4% | 4 |
| reset | 2 | 7.9 | 4% | 250 |
| strike | 5 | 6.0 | 3% | 74 |
| retention | 5 | 4.9 | 2% | 65 |
| hold | 2 | 4.0 | 2% | 165 |
| model | 5 | 3.4 | 2% | 45 |
| pair | 1 | 1.2 | 1% | 72 |
| planted fault dice_cross_coupled (strike bench at tt) | 1 | 1.1 | 1% | 65 |
| flow | 1 | 1.0 | under 1% | 62 |
| early_wordline, tile_rbl_swap, lk_tile.toml, logic | | under 0.5 | under 1% | 6 |

They sum to about 206 minutes. They are the wall times of runs that each keep one core busy, so they match the CPU total only roughly, and the build, pytest and the package installs were not timed apart.

The savings that were made, and those that were tried and dropped, are recorded in doc/design_notes.rst: a slice of 40 full cells, KLU, reltol 1e-3 and trtol 40 on the macro bench, gmin stepping first, graded strike sources, a tighter search on the margin bench and a 250 ps step cap on the write bench. A 200 ps step cap on the macro bench, which would save up to a sixth of its CPU, stops most runs with a time step too small at VDDP, whose cause has not been found.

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
