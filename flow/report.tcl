# Binas SAR logic timing at one corner

set corner $::env(CORNER)
set liberty $::env(LIBERTY)
set logic_ns $::env(LOGIC_NS)
set results $::env(RESULTS)
set report $::env(REPORT)

# Load the routed block at this corner
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(BINAS_ROOT)/flow/binas_sar.sdc

# Find the slowest ready-to-driver path
# The outputs' required time is logic_ns after the ready edge, so logic_ns less the path's slack
# is its arrival from that edge.
set drivers [find_timing_paths -to [get_ports {up[*] dn[*]}] -path_delay max -sort_by_slack]
if {[llength $drivers] == 0} {
    error "report.tcl: no path from ready to up or dn at $corner"
}
set ready_slack [get_property [lindex $drivers 0] slack]

# Write the figures
set out [open $report.rpt w]
puts $out "corner $corner"
puts $out "liberty [file tail $liberty]"
puts $out "logic_ns $logic_ns"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {[$net getSigType] eq "SIGNAL" && $pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $out "unrouted_nets $unrouted"
puts $out [format "ready_arrival %.4f" [expr {$logic_ns - $ready_slack}]]
puts $out [format "ready_slack %.4f" $ready_slack]
close $out
report_worst_slack -max -digits 4 >> $report.rpt
report_worst_slack -min -digits 4 >> $report.rpt

# Keep the worst paths and the delays
report_checks -path_delay max -group_path_count 3 -digits 3 > $report.setup.txt
report_checks -path_delay min -group_path_count 3 -digits 3 > $report.hold.txt
report_checks -to [get_ports {up[*] dn[*]}] -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $report.ready.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.drv.txt
write_sdf -divider . -include_typ -no_timestamp -digits 4 $report.sdf
