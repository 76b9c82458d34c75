# DAWRA interface block constraints

# Clock the block at 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and nets for on-chip variation
set derate 0.05
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count port budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Constrain the chip side
# The reset is asynchronous. It is timed as a chip-side input, so that its
# recovery and removal checks stay in.
set chip_delay [expr {0.3 * $clk_period}]
set chip_hold 0.1
set chip_inputs [get_ports {rst_n req_*}]
set chip_outputs [get_ports {rdata* rvalid}]
set_input_delay {*}$outside -max $chip_delay $chip_inputs
set_input_delay {*}$outside -min $chip_hold $chip_inputs
set_output_delay {*}$outside -max $chip_delay $chip_outputs
set_output_delay {*}$outside -min $chip_hold $chip_outputs

# Constrain the macro side
# The macro takes its inputs on the rising edge and gives Q 5 ns after it.
set to_macro [get_ports {mem_ce mem_we mem_a* mem_d*}]
set from_macro [get_ports mem_q*]
set_output_delay {*}$outside -max 2.0 $to_macro
set_output_delay {*}$outside -min -1.0 $to_macro
set_input_delay {*}$outside -max 5.0 $from_macro
set_input_delay {*}$outside -min 1.0 $from_macro
