* Binas converter waveforms for the code reader
.control
set wr_singlescale
set wr_vecnames
run
let vin = v(vinp) - v(vinn)
let ring = v(xadc.xanalog.ring_clk)
let ready = v(xadc.ready)
let ready_cell = v(xadc.xlogic.ready_cell)
let drive_level = v(xadc.xlogic.up8_level) + v(xadc.xlogic.dn8_level)
let drive = v(xadc.up8) + v(xadc.dn8)
wrdata waves.txt v(clk) v(done) ready ring vin ready_cell drive_level drive v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
