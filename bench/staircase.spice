* Binas DC staircase
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1

.include staircase_input.spice

.tran {period/200} {clk_delay+17*period+track_ns*1n+1n} 0 {step_cap}

.include waves.spice
.end
