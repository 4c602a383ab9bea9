# rutil_ctrl on clk_div4; times in ps and loads in fF (the kit's units)
current_design rutil_ctrl

# clk_div4 at a quarter of the highest input rate, 3.2 GHz
set period 1250
create_clock -name clk_div4 -period $period [get_ports clk]
set_clock_uncertainty 25 [get_clocks clk_div4]
set_clock_transition 30 [get_clocks clk_div4]

# 5 % derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads: the flags come from the analog comparators and the host port from kit logic, and each output
# drives one kit buffer (BUFx2, 0.55 fF) placed beside the analog block it controls
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_load 1.5 [all_outputs]

# Analog flags, clk_ok and rst_n are asynchronous to clk_div4 and each enters a two-flop synchroniser, so only
# their wire to the first stage is bounded, to half a period. Hold is not timed on them: they change at any time
# and the synchroniser takes a late capture either way, so hold buffers there would only add delay.
set flags [get_ports {clk_ok rdy early late harm vlo vhi rst_n}]
set_input_delay -clock clk_div4 -max [expr {0.5 * $period}] $flags
set_input_delay -clock clk_div4 -min 0 $flags
set_false_path -hold -from $flags

# Register port, launched and captured by the host on clk_div4: 30 % of the period for its logic and wire at each
# end, which leaves 40 % for the read mux between reg_addr and reg_rdata
set host [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_div4 -max [expr {0.3 * $period}] $host
set_input_delay -clock clk_div4 -min 20 $host
set_output_delay -clock clk_div4 -max [expr {0.3 * $period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_div4 -min 0 [get_ports {reg_rdata[*]}]

# Controls into the analog blocks: the kit buffer and its wire take a fifth of the period
set controls [get_ports {en preset pdn fb band[*] sel[*] sel_load locked}]
set_output_delay -clock clk_div4 -max [expr {0.2 * $period}] $controls
set_output_delay -clock clk_div4 -min 0 $controls
