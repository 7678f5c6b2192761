# one Liberty corner at a time on the routed design
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"

# delays for the gate-level testbench. Icarus rejects the header's empty
# typical values, so they are filled in with the corner's own.
write_sdf -include_typ -digits 4 $::env(FLOW_SDF)
set file [open $::env(FLOW_SDF)]
set sdf [read $file]
close $file
regsub -all -line {^( \((VOLTAGE|TEMPERATURE) )([-0-9.]+)::([-0-9.]+)\)$} $sdf {\1\3:\3:\4)} sdf
set file [open $::env(FLOW_SDF) w]
puts -nonewline $file $sdf
close $file
