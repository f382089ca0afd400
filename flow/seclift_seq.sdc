#==============================================================================
# seclift_seq.sdc -- sequencer constraints, 80 MHz
#==============================================================================

current_design seclift_seq

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------

set period 12.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n pd}]
set_load 0.01 [get_ports {rs re rl}]

# rst_n and pd must be released in the clock domain, so recovery and removal
# are timed at the slot and phase registers like any other input path
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {rst_n pd}]
set_output_delay [expr {0.2 * $period}] -clock clk [get_ports {rs re rl}]
