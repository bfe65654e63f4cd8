* Binas SPD change during conversions
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1

* Drop SPD in the middle of the second measured conversion, and raise it again in the fifth
* The slow ring cannot finish inside a 100 ns period, so the conversions between are aborted.
.param spd_flip_s={clk_delay+2*period+track_ns*1n+20n} spd_back_s={clk_delay+5*period+track_ns*1n+20n}

* Hold 0.21 V differential
vinp vinp_src 0 dc {vcm+0.105}
vinn vinn_src 0 dc {vcm-0.105}

* Run one warm-up conversion, then eight
.tran {period/200} {clk_delay+9*period+track_ns*1n+1n} 0 0.5n

.include waves.spice
.end
