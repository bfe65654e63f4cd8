# Keep the kit delay cells and the ready buffer

# The flow removes buffers that synthesis left, and it would take these for such, and the gate of DONE keeps the name that the constraints cut.
set_dont_touch [get_cells {ready_buffer_kit_buffer done_delay_kit_delay done_gate_kit_and}]
