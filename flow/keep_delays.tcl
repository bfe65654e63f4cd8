# Keep the kit delay cell and the gate of DONE

# The flow removes buffers that synthesis left and would take the delay cell for one, and the gate
# of DONE keeps the name that the constraints cut.
set_dont_touch [get_cells {done_delay_kit_delay done_gate_kit_and}]
