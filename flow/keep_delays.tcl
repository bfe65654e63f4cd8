# Keep the kit delay cells

# The flow removes buffers that synthesis left, and it would take these two for such.
set_dont_touch [get_cells {load_gate_kit_delay done_delay_kit_delay}]
