# Binas SAR logic constraints

current_design binas_sar

# Take the bounds of the session's corner
# Every session, in the flow and in the re-timing, loads one corner and sets both.
foreach name {LOGIC_NS FIRST_READY_NS READY_HIGH_NS DECISION_LEAD_NS} {
    if {![info exists ::env($name)]} {
        error "binas_sar.sdc: $name is unset"
    }
}
set logic_ns $::env(LOGIC_NS)
set first_ready_ns $::env(FIRST_READY_NS)
set ready_high_ns $::env(READY_HIGH_NS)
set decision_lead_ns $::env(DECISION_LEAD_NS)
set setup_ns 0.2
set en_window_ns 2.0

# Ready from the comparator
# The fastest ring runs at 2.79 ns, and ready's shortest high phase at this corner is
# ready_high_ns, so the clock is set tighter than both. Its edges lie first_ready_ns after track
# falls, the earliest that the first decision of a conversion can come at this corner.
create_clock -name ready -period 2.5 -waveform [list $first_ready_ns [expr {$first_ready_ns + $ready_high_ns}]] \
    [get_ports ready]

# Track from the clock block, falling at the start of each conversion (fast mode)
create_clock -name track -period 100 -waveform {0 25} [get_ports track]

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive ready as the comparator's output stage does
# The stage is an inverter of P 12 um and N 6 um at standard threshold, and it drives the eleven
# clock gates with no buffer between. The kit's inv_12 (hvt P 12 um) rises more slowly and its
# inv_8 (N 5.2 um) falls more slowly, so each edge takes the weaker cell. The ring and the clock
# block hang on the same net (flow/loads.tcl).
set_driving_cell -rise -lib_cell sky130_fd_sc_hd__inv_12 -pin Y -input_transition_rise 0.2 -input_transition_fall 0.2 \
    [get_ports ready]
set_driving_cell -fall -lib_cell sky130_fd_sc_hd__inv_8 -pin Y -input_transition_rise 0.2 -input_transition_fall 0.2 \
    [get_ports ready]
set_input_transition 0.15 [get_ports {track en outp outn}]

# Load each output with the pins that it drives in the converter
# The ports are timed as if they drove the drivers and the clock block directly, with the route
# estimates of the analog core, which is harsher than the kit buffers of the gate view.
source $::env(BINAS_LOADS)

# Decisions arrive with ready
# The comparator raises outp or outn decision_lead_ns or more ahead of ready (its bench) and
# lowers them with ready, so a bit is captured on the edge that announced it, and the falls are
# timed from ready's fall.
set_input_delay -clock ready -rise [expr {-$decision_lead_ns}] [get_ports {outp outn}]
set_input_delay -clock ready -clock_fall -fall 0 -add_delay [get_ports {outp outn}]
set_multicycle_path -setup 0 -rise_from [get_ports {outp outn}]

# Clear released as track falls
# Track reaches the clear as a clock, and the first ready comes first_ready_ns after its fall, so
# the release and the arming flip-flop are timed against that ready. The last ready of the
# conversion before comes at least 15 ns ahead of the fall, so neither has a removal or hold bound.
set_false_path -hold -from [get_clocks track] -to [get_clocks ready]

# EN kept away from track's fall
# EN is asynchronous. It must not rise within en_window_ns of track falling, which sets the
# arming flip-flop's recovery and removal.
set_input_delay -clock track -clock_fall -max [expr {100.0 - $en_window_ns}] [get_ports en]
set_input_delay -clock track -clock_fall -min $en_window_ns [get_ports en]

# No ready timing from EN
# EN rising finds the arming flip-flop cleared, so no ready passes the clock gates until track
# has fallen again, and the release of the bit and DATA flip-flops has no bound to ready.
set_false_path -from [get_ports en] -to [get_clocks ready]

# Outputs return to VCM within the 25 ns track phase, so the asynchronous clear has no bound to
# the outputs here.
set_false_path -from [get_ports {track en}] -to [all_outputs]

# Ready to the driver controls within logic_ns
set_output_delay -clock ready [expr {2.5 - $logic_ns}] [get_ports {up* dn*}]
set_output_delay -clock ready -min 0 [get_ports {up* dn*}]

# Stop and last within a ready cycle
# The clock block latches last while ready is low and acts on it at the next ready, so these two
# have the whole cycle.
set_output_delay -clock ready 0 [get_ports {stop last}]

# DATA settled before DONE at the pins
# Both leave flip-flops on bit 0's strobe, so the margin is a data check of each DATA pin
# against DONE's rise rather than a clock generated on DONE.
# DONE rises only when its delayed flag does, and the undelayed flags and the arming flag rose
# earlier, so those arcs are cut to time the rise through the delay cell. Its fall, through the
# cut arcs, has no bound.
set_disable_timing -from B -to X [get_cells done_gate_kit_and]
set_disable_timing -from C -to X [get_cells done_gate_kit_and]
set_disable_timing -from D -to X [get_cells done_gate_kit_and]
foreach port [get_ports {data[*]}] {
    set_data_check -rise_from [get_ports done] -to $port -setup $setup_ns
}

# The bits' flip-flops rise on a clock and fall only with the clear
# Each bit's pair is cleared with the conversion and clocked once, on the ready that announces its
# decision, so a falling output launched by a clock does not exist, and the clear's falls are timed
# as recovery and by the routed delays. Without this the search times an enable falling from a
# falling output against the gate that the enable closes.
set_false_path -fall_through [get_pins {g_bit_*__decided_*/Q}]
