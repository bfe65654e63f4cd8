# Keep the kit delay cell, the gate of DONE and the decision buffers

# The flow removes buffers that synthesis left and would take the delay cell and the decision
# buffers for them, and the gate of DONE keeps the name that the constraints cut.
set_dont_touch [get_cells {done_delay_kit_delay done_gate_kit_and buffer_p_kit_buffer buffer_n_kit_buffer}]
