# Binas SAR logic constraints

current_design binas_sar

# Pick the corner bound
# The stock flow loads both corners in one session and takes the slow bound, and the report
# loads one corner at a time with its own bound.
if {[info exists ::env(LOGIC_NS)]} {
    set logic_ns $::env(LOGIC_NS)
} else {
    set logic_ns 1.8
}
set setup_ns 0.2

# Ready from the comparator
# The fastest ring runs at 2.79 ns with ready high for at least 1.07 ns (ff_hot), so the clock is
# set tighter than both.
create_clock -name ready -period 2.5 -waveform {0 1.0} [get_ports ready]

# Load strobe of the result, after D0's flip-flops
create_generated_clock -name load -source [get_ports ready] -divide_by 1 \
    [get_pins load_gate_kit_or/X]

# DONE at its pin, after the delay cell
create_generated_clock -name done_pin -source [get_pins load_gate_kit_or/X] -divide_by 1 \
    [get_ports done]

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive like the co-simulated view
set_input_transition 0.15 [all_inputs]

# Load each output with the pins that it drives in the converter
# The ports are timed as if they drove the drivers and the clock block directly, with the route
# estimates of the analog core, which is harsher than the kit buffers of the gate view.
source $::env(BINAS_LOADS)

# Decisions arrive with ready
# The comparator raises outp or outn 0.07 ns or more ahead of ready (its bench, ff_hot) and
# lowers them with ready, so a bit is captured on the edge that announced it, and the falls are
# timed from ready's fall.
set_input_delay -clock ready -rise -0.07 [get_ports {outp outn}]
set_input_delay -clock ready -clock_fall -fall 0 -add_delay [get_ports {outp outn}]
set_multicycle_path -setup 0 -rise_from [get_ports {outp outn}]

# Clear released ahead of the first ready
# The ring starts from trackb after the sampling switch opens, so the first ready rises at least
# 1 ns after track falls, and the last ready of the previous conversion lies a track phase back. Outputs return to VCM within the 25 ns track phase, so the asynchronous
# clear has no bound to the outputs here.
set_input_delay -clock ready [expr 2.5 - 1.0] [get_ports {track en}]
set_false_path -from [get_ports {track en}] -to [all_outputs]

# Ready to the driver controls within logic_ns
set_output_delay -clock ready [expr 2.5 - $logic_ns] [get_ports {up* dn*}]
set_output_delay -clock ready -min 0 [get_ports {up* dn*}]

# Stop and last within a ready cycle
# The clock block latches last while ready is low and acts on it at the next ready, so these two
# have the whole cycle.
set_output_delay -clock ready 0 [get_ports {stop last}]

# D0 into DATA[0] on the strobe that it raises
set d0_flops [get_cells -quiet {g_bit_0__decided_p_* g_bit_0__decided_n_*}]
if {[llength $d0_flops] != 2} {
    error "binas_sar.sdc: D0's two flip-flops not found"
}
set_multicycle_path -setup 0 -from $d0_flops -to [get_clocks load]

# No bit changes after D0's ready
# Each clock gate passes only its own bit's ready, so D9 to D1 are settled when the load strobe
# rises, and D0 is meant to be captured on it.
set_false_path -hold -from [get_clocks ready] -to [get_clocks load]

# DATA settled before DONE at the pins
set_output_delay -clock done_pin -max $setup_ns [get_ports {data*}]
set_output_delay -clock done_pin -min 0 [get_ports {data*}]
set_multicycle_path -setup 0 -to [get_ports {data*}]
