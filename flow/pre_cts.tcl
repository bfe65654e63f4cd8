# Hide the clocks from the tree builder

# Ready reaches eleven clock gates straight from the comparator and each gated copy two flip-flops,
# and every buffer of a tree adds to the ready-to-driver delay that logic_ns bounds, so the nets
# stay as placed.
delete_clock [get_clocks {ready track}]
