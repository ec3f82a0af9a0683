# Sequencer timing at one corner

set corner $::env(SEQUENCER_CORNER)
set results $::env(SEQUENCER_RESULTS)

# Load the routed design and its parasitics
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(SEQUENCER_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# Report
puts "sta: corner $corner"
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_design_area
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Electrical limits; the fanout count crashed unless the limits were reported first
report_check_types -max_slew -max_capacitance -max_fanout
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Antennas and the delays for gate-level simulation
if {$corner == "slow"} {
    check_antennas
}
write_sdf -include_typ -digits 4 -no_timestamp $::env(SEQUENCER_SDF)
