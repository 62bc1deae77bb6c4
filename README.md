# Lilkeep

Lilkeep is a 16-word by 16-bit static memory macro on IHP SG13G2 whose bit cell keeps its data when a particle strike of 30 fC hits any one storage node. It is made for an implantable cardiac monitor, where it holds sensing thresholds and therapy settings through radiotherapy. The cell has 14 transistors: a DICE quad of four interlocked nodes (q1, qn1, q2, qn2), four NMOS write access devices that drive all four nodes at once, and a read port of two series NMOS onto one read bitline, so a read never disturbs the quad. The macro runs from one regulated rail of 1.0 to 1.32 V (1.2 V nominal) over -20 to 85 C. Every device is sg13_lv.

```
 CLK RST_N SLEEP CS WE A[3:0] D[15:0]                      VREF
      |                                                      |
 +-----------------+ A_Q WEN REN  +------------+ WWL RWL  +----------------------+
 | lk_ctrl on VDDP |--- clamps -->| lk_decoder |--------->| 16 x 16 lk_cell,     |
 |                 |---- PRE_N ---------------------------->| as 4 x 4 lk_tile     |
 |                 |---- WDE D_Q -- clamps --> 16 x lk_write_driver - BL BLB ->|
 |                 |---- SAE --------> 16 x lk_sense on VDDP <--- RBL -------+
 +-----------------+                          | DOUT clamps
        | BUSY_CTRL                       DOUT[15:0]
 +-----------------+
 | lk_power_switch |-- VDDP, ISO_EARLY, ISO_LATE, VDDP_OK
 +-----------------+-- BUSY
```

An access takes four cycles of CLK and starts at a rising edge where CS is high and BUSY is low. A read precharges the read bitlines, raises the selected read wordline for one cycle, and fires a StrongARM latch in each column against VREF. A write drives BL and BLB from the write driver and pulses the write wordline for one cycle (2 ns at 500 MHz). BUSY falls in the last cycle, so a request held high starts an access every four cycles. DOUT holds its value until the next read.

SLEEP high puts the macro in retention. lk_power_switch turns off the PMOS header of VDDP, the rail of lk_ctrl, the sense latches and the precharge, after clamping the wordline enables and then the address, the write data and DOUT. The array, the decoder and the write drivers stay on VDD and keep every word. When SLEEP falls, VDDP rises, the detector releases the clamps and the sequencer's reset, and BUSY falls about 13 ns later at tt. Raise SLEEP while BUSY is low, and wait for BUSY to fall before the next request. RST_N returns the sequencer to idle from any phase. A reset or SLEEP in the middle of an access may lose the word in flight, which then keeps its old value or takes its new one, and every other word keeps its value.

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

Every figure below comes from the schematic, because no block is drawn yet. They are from the whole sign-off run that CI made on 2026-12-22 on commit d746ec7 (`signoff run signoff/lilkeep.toml`, verdict SIGNOFF OPEN). Each is the worst over the corners named.

| Row | Limit | Figure | Corners |
|---|---|---|---|
| function_typical | 0 bits wrong | 0 of 76, both patterns | tt |
| function_corners | 0 bits wrong | 0 of 76, both patterns | all five |
| seu_single_node | 0 upsets | 0 of 32 cases | all five |
| seu_charge | at least 30 fC | 30.74 fC | all five |
| seu_read_errors (recorded) | none | 0 reads | all five |
| read_access | at most 6 ns | 5.37 ns at ss_cold, 4.69 ns at tt | all five |
| read_access_1ghz (stretch) | at most 3 ns | 2.70 ns | tt |
| read_energy | at most 4 pJ | 2.64 pJ | tt |
| write_pulse | 4 nodes | 4 in all 40 samples | all five |
| margin, low, mean less 4 sigma | at least 50 mV | 620 mV at -20 C, 610 mV at 85 C | ss, 1.0 V |
| margin, high, mean less 4 sigma | at least 50 mV | 372 mV at -20 C, 369 mV at 85 C | ss, 1.0 V |
| hold_leakage (column with its precharge and write drivers) | at most 4 nA per bit | 3.41 nA | ff_hot |
| hold_periphery (decoder, sense latches, lk_ctrl, per bit of 256) | none | 5.68 nA | ff_hot |
| hold_macro_na (goal, the sum of the two above) | at most 4 nA per bit | **9.09 nA, missed** | ff_hot |
| qcrit_pair (stretch) | at least 20 fC | 6.2 fC, missed | tt |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | none |

The sequencer takes 1.63 pJ of the read energy at tt, read from its own supply in the same run, which is more than the 1.2 pJ that was planned for it. The whole macro's hold leakage is more than twice the specification's 4 nA per bit, and most of it is lk_ctrl (934 nA of the 1454 nA of shared periphery), whose 26 standard-cell flip-flops leak heavily at 1.32 V and 85 C. No fix has been tried yet, and the goal stands on the pending list. The latch offset sigma is 8.4 mV at -20 C and 9.7 mV at 85 C. The model, the flow of lk_ctrl and the tile's layout are not built yet. They stand in signoff/pending with every other open item, and the model's agreement with the transistors (model_access) is therefore not measured.

Both planted faults were caught in the same run: dice_cross_coupled upsets 15 of the 32 strike cases at every corner, and early_wordline fails 8 checks of the logic bench.

### Run time

The whole CI run took 27 minutes on 8 cores. The time of each bench below is the sum of its runs, read from the times of each run's files, with one ngspice thread a run and eight runs at once.

| Bench | Runs | Minutes in all | Longest run (s) |
|---|---|---|---|
| macro | 10 | 98 | 653 |
| margin | 80 | 29 | 81 |
| strike | 5 | 15 | 192 |
| access | 6 | 11 | 112 |
| write | 200 | 10 | 5 |
| pair | 1 | 2 | 100 |
| hold_periphery | 1 | 0.3 | 16 |
| hold | 1 | 0.1 | 7 |
| logic | 1 | under 0.1 | under 1 |

The two planted faults took a further 6 minutes, most of it the strike bench at five corners.

## Use

You need the IHP SG13G2 kit under PDK_ROOT, ngspice, Yosys, Icarus Verilog, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command of this project, which is installed on the machine and is not part of the repository.

    make          # synthesise lk_ctrl, write the strike sources, run the macro bench at tt
    make test     # build, pytest, then signoff run on every configuration in signoff/

`make test` is the CI command. It prints signoff/pending, then runs `signoff run` whole on signoff/lilkeep.toml. The last line of that run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

The benches, their blocks and the deck parameters are described in DEVELOPERS.md. The design review is in doc/design_review.rst and the failures met in design are in doc/design_notes.rst.
