* Binas supply ripple
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1

* Centre 100 mVpp at 2.3 MHz inside the supply range
.param vdd_dc={min(max(vdd, 1.62+0.05), 1.98-0.05)} ripple_vpp=0.1 ripple_hz=2.3e6

* Hold the input on the transition nearest 0.6 V differential
* The nearest half-integer of the fitted code at 0.6 V is a transition of the converter's own fitted
* transfer: into code 914 at tt, 911 at ss_cold and 916 at ff_hot. Sitting on it, the smallest upset
* from the supply ripple changes the code.
.include transfer_fit.spice
.param ripple_edge={floor(fit_gain*0.6/lsb + 511.5 + fit_offset) + 0.5}
.param vin_dc={(ripple_edge-511.5-fit_offset)*lsb/fit_gain}
vinp vinp_src 0 dc {vcm+vin_dc/2}
vinn vinn_src 0 dc {vcm-vin_dc/2}

* Run one warm-up conversion, then 32
.tran {period/200} {clk_delay+33*period+track_ns*1n+1n} 0 {step_cap}

.include waves.spice
.end
