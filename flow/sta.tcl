# One corner of the routed navdet_seq in OpenROAD's OpenSTA. flow/navflow.py sets the environment.
read_liberty $::env(NAVDET_LIBERTY)
read_db $::env(NAVDET_ODB)
read_sdc $::env(NAVDET_SDC)

# Parasitics from the flow's OpenRCX extraction of the routed design (6_final.spef).
read_spef $::env(NAVDET_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Unannotated drivers
# The extraction leaves out nets without loads (a tie cell's spare output, the tree's dummy
# load), so only a driver with a load counts as missing.
with_output_to_variable unannotated { report_parasitic_annotation -report_unannotated }
set missing 0
foreach line [split $unannotated "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {[llength $net] == 0 || $net eq "NULL"} {
        continue
    }
    set loads [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
    incr loads [llength [get_ports -quiet -of_objects $net -filter "direction==output"]]
    if {$loads > 0} {
        puts "unannotated driver with loads: $name"
        incr missing
    }
}
puts "navdet unannotated_loaded $missing"

report_units
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
puts "navdet limits begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "navdet limits end"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
