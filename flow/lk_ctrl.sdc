# lk_ctrl constraints for the stock flow

# Clock
create_clock -name CLK -period 2.0 [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks CLK]

# Derate every cell and net delay by 5%, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from a host buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load the outputs with the macro's periphery
# PRE_N drives 64 precharge gates with 40 fF of wire. The other outputs drive one
# clamp, firing gate or gate group each and the wire across the periphery.
set_load 0.10 [get_ports PRE_N]
set_load 0.02 [get_ports {WEN REN_EN SAE_EN WDE BUSY A_Q[*] D_Q[*]}]

# Time the host inputs
# The host launches CS, WE, A and D from registers on the same CLK edge, and its
# logic and the wire to the macro may take half the cycle. The earliest change is
# its shortest clock-to-output.
set host_inputs [get_ports {CS WE A[*] D[*]}]
set_input_delay -clock CLK -max 1.0 $host_inputs
set_input_delay -clock CLK -min 0.1 $host_inputs

# Time the outputs into the periphery
# The outputs pass the clamps into the row decoder, the write drivers and the
# latches, and BUSY the power switch's gate to the host. They are given 0.5 ns ahead
# of the next edge. This is a budget, not a figure simulated at the Liberty's slow
# corner, and with 1.0 ns the slow corner's setup slack was -0.30 ns.
set_output_delay -clock CLK -max 0.5 [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Bound the asynchronous reset
# RST_N and VDDP_OK clear release_q at once, and release_q synchronises their
# release, so they keep a bound of one cycle and no hold check.
set reset_inputs [get_ports {RST_N VDDP_OK}]
set_max_delay 2.0 -from $reset_inputs
set_false_path -hold -from $reset_inputs
