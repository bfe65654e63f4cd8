* Binas DC staircase at tighter tolerance, the reference for the signed-off solver settings
* The same converter and levels as the staircase deck, solved with Sparse 1.3 in place of KLU, at
* reltol 1e-4 in place of 1e-3, and with the time step capped at 0.5 ns in both modes. Any speed
* change to the converter decks must leave the codes of this run unchanged (design notes, Run time).
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1
.option sparse reltol=1e-4

.include staircase_input.spice

.tran {period/200} {clk_delay+17*period+track_ns*1n+1n} 0 0.5n

.include waves.spice
.end
