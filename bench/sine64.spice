* Binas 64-conversion sine
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1

* Drive -1 dBFS at 4.53125 MHz, 29 cycles in 64 conversions
.param sine_hz=4.53125e6 sine_peak={0.8*pow(10, -0.05)} sine_phase_deg=17
vinp vinp_src 0 dc {vcm} sin({vcm} {sine_peak/2} {sine_hz} 0 0 {sine_phase_deg})
vinn vinn_src 0 dc {vcm} sin({vcm} {-sine_peak/2} {sine_hz} 0 0 {sine_phase_deg})

* Run one warm-up conversion, then 64
.tran {period/200} {clk_delay+65*period+track_ns*1n+1n} 0 0.5n

.include waves.spice
.end
