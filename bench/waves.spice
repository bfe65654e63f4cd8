* Binas converter waveforms for the code reader
.control
set wr_singlescale
set wr_vecnames
run
let vin = v(vinp) - v(vinn)
let ring = v(xadc.xanalog.ring_clk)
let ready = v(xadc.ready)
wrdata waves.txt v(clk) v(done) ready ring vin v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
