# cal_ctrl: timing for the stock flow and for flow.py's corner runs

# Clocks
# osc_clk is constrained at 400 MHz, above the highest oscillation that the DAC reaches. The
# periods are written out here because the flow reads the first one for ABC.
create_clock -name osc_clk -period 2.5 [get_ports osc_clk]
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]
set osc_period [get_property [get_clocks osc_clk] period]
set ref_period [get_property [get_clocks clk_ref] period]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Ports
set inputs [delete_from_list [all_inputs] [get_ports {osc_clk clk_ref rst_n}]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -clock clk_ref -max [expr 0.2 * $ref_period] $inputs
set_input_delay -clock clk_ref -min 1.0 $inputs
set_output_delay -clock clk_ref -max [expr 0.2 * $ref_period] [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# Reset
# rst_n is asynchronous and reaches the reference flops only through the synchroniser, whose
# release on clk_gated leaves recovery and removal timed on every flop that it clears. Its path
# into the clock gate's enable needs no check, because reset holds the gate open anyway.
set_false_path -from [get_ports rst_n]

# Crossings
# The two clocks are asynchronous. Every crossing is a two-flop synchroniser, a value held still
# while the other side reads it, or an asynchronous clear, so each direction keeps a bound of one
# period of the receiving clock and drops its hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks osc_clk] $osc_period
set_max_delay -ignore_clock_latency -from [get_clocks osc_clk] -to [get_clocks clk_ref] $ref_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks osc_clk]
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks clk_ref]

# Derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
