# snipe_ctrl constraints, in ps and fF (asap7 platform units)
source /opt/signoff/sdc.tcl

# reference 312.5 MHz; clk_sd = f_dco/4 at its fastest, 4.6875 GHz / 4
create_clock -name clk -period 3200 [get_ports clk]
create_clock -name clk_sd -period 853 [get_ports clk_sd]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports clk]]
set inputs [lsearch -inline -all -not -exact $inputs [get_ports clk_sd]]
# the platform's BUFx2 in its primary threshold
set driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $driver -pin Y $inputs
set_load 2 [all_outputs]

set ref [at_mean_arrival clk]
set sd [at_mean_arrival clk_sd]

# TDC and detector: settled 300 ps after the later edge; fb up to the TDC's range (115.6 ps at ss)
# late in a pull-in, so 450 ps after the rising edge with margin
set measured [get_ports {tdc[*] tdc_sign fd_fast fd_in_window fd_valid}]
set_input_delay {*}$ref -max 450 $measured
set_input_delay {*}$ref -min 0 $measured

# register bus and reset, synchronous to clk
set bus [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_input_delay {*}$ref -max 640 $bus
set_input_delay {*}$ref -min 0 $bus

# codes and status to the analog blocks and the bus, a fifth of the period
set_output_delay {*}$ref -max 640 [all_outputs]
set_output_delay {*}$ref -min 0 [all_outputs]
# fine also changes on clk_sd (sigma-delta output)
set_output_delay {*}$sd -max 170 -add_delay [get_ports {fine[*]}]
set_output_delay {*}$sd -min 0 -add_delay [get_ports {fine[*]}]

# Ping-pong hand-off: each word is held two reference cycles in its own half and is read at least two clk_sd edges after its toggle is caught, so word and toggle need only arrive within one clk_sd period.
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks clk_sd] 853
set_false_path -hold -from [get_clocks clk] -to [get_clocks clk_sd]
# clk_sd reaches clk only through the fine output mux, timed against clk_sd above
set_false_path -from [get_clocks clk_sd] -to [get_clocks clk]
