# ----------------------------------------------------------------------------
# constraint.sdc  Clock and port budgets of tie_block
# ----------------------------------------------------------------------------

current_design tie_block

set clock_period 4.0
create_clock -name clk -period $clock_period [get_ports CLK]

set_input_delay  [expr {$clock_period * 0.2}] -clock clk [get_ports A]
set_output_delay [expr {$clock_period * 0.2}] -clock clk [all_outputs]

set_driving_cell -lib_cell pomx_inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
