# Binas SAR logic synthesis
set liberty $::env(LIBERTY)
set out $::env(OUT)

# Read the clock-gate cell as a black box, then the RTL with its kit instances
yosys read_liberty -lib -ignore_miss_func $liberty
yosys read_slang -D SYNTHESIS rtl/binas_sar.sv --top binas_sar
yosys synth -top binas_sar -flatten

# Map to kit cells
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys setundef -zero
yosys opt_clean -purge
yosys autoname

# Write the netlist
yosys tee -o $out/binas_sar.stat stat -liberty $liberty
yosys write_json $out/binas_sar.json
yosys write_verilog -noattr $out/binas_sar_yosys.v
