create_clock -name CLK -period 2.0000 [get_ports {CLK}]
set_propagated_clock [get_clocks {CLK}]
