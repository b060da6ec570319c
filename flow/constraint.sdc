source /opt/signoff/sdc.tcl

current_design velkick_seq

# CLOCK
create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [get_ports {b0 b1}]   ;# symbol register D pin and the wire into the macro

# Budgets count from the mean clock arrival at the registers once the tree is built
set outside [at_mean_arrival clk]

# INPUTS
# Launched by rising-edge logic upstream, which keeps 1.2 ns of the cycle and holds for 0.1 ns.
set inputs [get_ports {rst_n mode[*] ext_b0 ext_b1}]
set_input_delay {*}$outside -max 1.2 $inputs
set_input_delay {*}$outside -min 0.1 $inputs

# OUTPUTS
# The macro's symbol register captures b0 and b1 at the falling edge, 2 ns after launch. We budget 0.6 ns
# for its setup (up to 0.4 ns at the slow corner) and the clock inverter inside it, and 0.1 ns for its hold.
set outputs [get_ports {b0 b1}]
set_output_delay {*}$outside -clock_fall -max 0.6 $outputs
set_output_delay {*}$outside -clock_fall -min -0.1 $outputs
