#==============================================================================
# timing.tcl -- routed sequencer at one corner, 5 % derate
#==============================================================================

#------------------------------------------------------------------------------
# Routed design
#------------------------------------------------------------------------------

foreach lib $::env(TIMING_LIBS) {
    read_liberty $lib
}
read_db      $::env(TIMING_ODB)
read_sdc     $::env(TIMING_SDC)
read_spef    $::env(TIMING_SPEF)

set_cmd_units -time ns -capacitance pF
set_propagated_clock [all_clocks]

#------------------------------------------------------------------------------
# Derate
#------------------------------------------------------------------------------

# Without -cell_delay or -net_delay, both cells and nets are derated
set_timing_derate -early 0.95
set_timing_derate -late  1.05

#------------------------------------------------------------------------------
# Reports
#------------------------------------------------------------------------------

# An unclocked register or an unconstrained endpoint would be left out of
# the worst slack, so the session fails on one
if {![check_setup -verbose]} {
    puts "check_setup found unconstrained or unclocked paths"
    exit 1
}

report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Release of rst_n and pd, timed as recovery and removal at the registers'
# asynchronous pins. The path objects are read before any other report,
# because a report between them leaves them stale.
foreach port {rst_n pd} {
    foreach delay {max min} {
        set path [lindex [find_timing_paths -from [get_ports $port] -path_delay $delay] 0]
        if {$path eq ""} {
            puts "no $delay path from $port"
            exit 1
        }
        set pin [get_full_name [get_property $path endpoint]]
        puts "release slack $port $delay [format %.4f [get_property $path slack]] $pin"
    }
}
