* Binas supply ripple
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1

* Centre 100 mVpp at 2.3 MHz inside the supply range
.param vdd_dc={min(max(vdd, 1.62+0.05), 1.98-0.05)} ripple_vpp=0.1 ripple_hz=2.3e6

* Hold 0.6 V differential
vinp vinp_src 0 dc {vcm+0.3}
vinn vinn_src 0 dc {vcm-0.3}

* Run one warm-up conversion, then 32
.tran {period/200} {clk_delay+33*period+track_ns*1n+1n} 0 {step_cap}

.include waves.spice
.end
