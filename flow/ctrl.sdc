# CTRL timing constraints

current_design ctrl

# clocks
create_clock -name clk100 -period 10.0 [get_ports clk100]

# fb100 runs at up to 115 MHz when band search tries the top band (5.74 GHz divided by 50),
# faster than the 100 MHz it has in lock.
create_clock -name fb100 -period 8.7 [get_ports fb100]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The Gray count crosses into clk100 through two flops, and no other path joins the domains.
set_clock_groups -asynchronous -group [get_clocks clk100] -group [get_clocks fb100]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# APB port
# The bus master sits in the cluster on the same clk100, so its outputs take up to 3 ns of
# the period, and prdata must be back 3 ns before the next edge.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -clock clk100 -max 3.0 $apb_inputs
set_input_delay -clock clk100 -min 0.3 $apb_inputs
set_output_delay -clock clk100 -max 3.0 [get_ports {prdata[*] pready}]
set_output_delay -clock clk100 -min 0.0 [get_ports {prdata[*] pready}]

# standby request and reset
# Both are asynchronous and enter through two-flop synchronisers. The reset also clears the Gray
# counter directly, whose release is safe because fb100 is held low in RESET.
set_input_delay -clock clk100 0.0 [get_ports {standby_req rst_n}]
set_false_path -from [get_ports {standby_req rst_n}]

# controls to the analog blocks and status to the cluster
# DIV retimes div_run on the ref edge that comes half a clk100 period after clk100's own edge,
# so every control is budgeted to arrive 5.5 ns before the next clk100 edge.
set analog_outputs [get_ports {band[*] icp[*] nsel preset[*] pump_en hold vco_en div_run out_en lock cal_fail clk_valid bias_en}]
set_output_delay -clock clk100 -max 5.5 $analog_outputs
set_output_delay -clock clk100 -min 0.0 $analog_outputs
