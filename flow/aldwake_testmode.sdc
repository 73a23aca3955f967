# aldwake test logic constraints
current_design aldwake_testmode

# Test clock
create_clock -name tclk -period 100.0 [get_ports TCLK]
set_clock_uncertainty 0.5 [get_clocks tclk]

# Tester timing
set_input_delay 20.0 -clock tclk [get_ports {TESTEN TRST_N WAKE READY}]
set_output_delay 20.0 -clock tclk [get_ports {TDO TDO_VALID}]
set_input_transition 1.0 [all_inputs]
set_load 0.05 [all_outputs]

# WAKE is asynchronous to TCLK, and its only load is the first flop of its
# two-flop synchroniser, so the path from the port is false.
set_false_path -from [get_ports WAKE]

# READY is asynchronous to TCLK as well and feeds only its own two-flop
# synchroniser, so its path from the port is false too.
set_false_path -from [get_ports READY]

# TRST_N asserts asynchronously and its release passes a two-flop
# synchroniser, so the path from the port is false as well.
set_false_path -from [get_ports TRST_N]

# Derate cells and nets by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
