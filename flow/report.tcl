# Binas SAR logic timing at one corner

set kit_lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners {
    ss_cold {sky130_fd_sc_hd__ss_n40C_1v60.lib 1.8}
    ff_hot  {sky130_fd_sc_hd__ff_100C_1v95.lib 0.6}
}
set corner $::env(CORNER)
lassign [dict get $corners $corner] liberty logic_ns
set results $::env(RESULTS)
set report $::env(REPORT)

# Load the routed block at this corner
read_liberty $kit_lib/$liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::env(LOGIC_NS) $logic_ns
read_sdc $::env(BINAS_ROOT)/flow/binas_sar.sdc

# Write the figures
set out [open $report.rpt w]
puts $out "corner $corner"
puts $out "liberty $liberty"
puts $out "logic_ns $logic_ns"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {[$net getSigType] eq "SIGNAL" && $pins > 1 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts $out "unrouted_nets $unrouted"
close $out
report_worst_slack -max -digits 4 >> $report.rpt
report_worst_slack -min -digits 4 >> $report.rpt

# Keep the worst paths and the delays
report_checks -path_delay max -group_path_count 3 -digits 3 > $report.setup.txt
report_checks -path_delay min -group_path_count 3 -digits 3 > $report.hold.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $report.drv.txt
write_sdf -divider . -include_typ -no_timestamp -digits 4 $report.sdf
