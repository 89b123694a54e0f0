current_design petwake_ctrl

# CLOCK
# clk_g at the top of the 192 to 198 MHz range
set clock_period 5.05
set io_share     0.3   ;# share of the period left to the neighbouring block at each port

create_clock -name clk -period $clock_period [get_ports clk]

# PORTS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

set_input_delay  [expr {$clock_period * $io_share}] -clock clk [get_ports cmp]
set_output_delay [expr {$clock_period * $io_share}] -clock clk [get_ports {clk_cmp data}]

# en and ready are asynchronous to clk and reach only the reset synchroniser, so they are not timed.
set_false_path -from [get_ports {en ready}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late  1.05
