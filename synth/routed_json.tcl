# Binas routed netlist to JSON
set liberty $::env(LIBERTY)

# Read the kit cells as black boxes, then the routed netlist
yosys read_liberty -lib -ignore_miss_func $liberty
yosys read_verilog $::env(ROUTED)
yosys hierarchy -top binas_sar
yosys write_json $::env(JSON)
