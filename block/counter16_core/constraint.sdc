# ----------------------------------------------------------------------------
# constraint.sdc  Clock and port budgets of counter16_core
# ----------------------------------------------------------------------------

current_design counter16_core

# At ss the Liberty gives pomx_dfbbp_1 a CLK to Q of up to 1.13 ns and a
# setup of D of up to 0.36 ns at its middle point (0.15 ns, 20 fF). A 4 ns
# period leaves more than half of each cycle for the clock tree's skew and
# the wire.
set clock_period 4.0
set io_fraction  0.2

create_clock -name clk -period $clock_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  [expr {$clock_period * $io_fraction}] -clock clk [list [get_ports SET_B] [get_ports RESET_B]]
set_output_delay [expr {$clock_period * $io_fraction}] -clock clk [get_ports Q*]

set_driving_cell -lib_cell pomx_inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
