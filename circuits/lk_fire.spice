* Lilkeep firing gate

* OUT = EN and ((CLK and latched EN) or OUT). EN comes from flops behind the sequencer's
* clock gate and may glitch after an edge, so it is latched while CLK is low, and OUT
* then falls with EN alone, whatever the clock's duty cycle.
.subckt lk_fire CLK EN OUT VDD VSS ws=1u wn=0.6u wp=1.2u

* Clock inverse for the latch
XPclk clk_n CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNclk clk_n CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* Window latch, transparent while CLK is low
* EN moves at least 0.3 ns after an edge, so the inverter delay of clk_n on the input
* stack's NMOS is no hold hazard.
XPin_en  in_p   EN     VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
XPin_clk held_n CLK    in_p VDD sg13_lv_pmos w=0.3u  l=0.13u
XNin_clk held_n clk_n  in_n VSS sg13_lv_nmos w=0.15u l=0.13u
XNin_en  in_n   EN     VSS  VSS sg13_lv_nmos w=0.15u l=0.13u
XPheld   held   held_n VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u
XNheld   held   held_n VSS  VSS sg13_lv_nmos w=0.15u l=0.13u

* Keeper, closed while CLK is high
XPkeep     keep_p held  VDD    VDD sg13_lv_pmos w=0.15u l=0.13u
XPkeep_clk held_n clk_n keep_p VDD sg13_lv_pmos w=0.15u l=0.13u
XNkeep_clk held_n CLK   keep_n VSS sg13_lv_nmos w=0.15u l=0.13u
XNkeep     keep_n held  VSS    VSS sg13_lv_nmos w=0.15u l=0.13u

* Gate, fire_n = not (EN and ((CLK and held) or OUT))
* CLK is at the top of the three-high NMOS stack, so held and EN have discharged its
* inner nodes before the edge and only CLK's device switches. The stack drives the output
* inverter directly, so OUT follows the edge through two stages, and it is sized with
* that inverter by ws.
XNgate_clk  fire_n CLK  stack1 VSS sg13_lv_nmos w={ws} l=0.13u
XNgate_held stack1 held stack2 VSS sg13_lv_nmos w={ws} l=0.13u
XNgate_out  fire_n OUT  stack2 VSS sg13_lv_nmos w=0.3u l=0.13u
XNgate_en   stack2 EN   VSS    VSS sg13_lv_nmos w={ws} l=0.13u
XPgate_en   fire_n EN   VDD    VDD sg13_lv_pmos w={ws/2} l=0.13u
XPgate_clk  pull   CLK  VDD    VDD sg13_lv_pmos w=0.3u l=0.13u
XPgate_held pull   held VDD    VDD sg13_lv_pmos w=0.3u l=0.13u
XPgate_out  fire_n OUT  pull   VDD sg13_lv_pmos w=0.3u l=0.13u

* Output inverter
XPdrive OUT fire_n VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNdrive OUT fire_n VSS VSS sg13_lv_nmos w={wn} l=0.13u

.ends lk_fire
