* Binas bootstrap bench

.param spd=1
.include bench/fixture.spice

* Drive the switch from the clock block
* No conversion runs here, so stop, ready and last stay low.
xclock clk en stop ready last track trackb ring_en vdd 0 binas_clock
vstop stop 0 0
vready ready 0 0
vlast last 0 0
cring ring_en 0 5f  $ ring enable input

* Switch under test and one side of the CDAC
xdut vinp out track trackb vdd 0 binas_bootstrap
xload out vcm sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15  $ 0.67 pF top plate, bottom plates held at VCM
vinn_dc vinn_src 0 {vcm}

* Input: Ron steps, full-scale steps, then a full-scale sine
vstep step 0 pwl(0 0.4 60n 0.4 61n 0.8 160n 0.8 161n 1.2 260n 1.2 261n 0.4 360n 0.4 361n 1.2
+ 560n 1.2 561n 0.8)
vsine vinp_src step sin(0 0.4 4.53125e6 600n)

* Pull 100 uA through the closed switch late in the first three track phases
iron 0 out pwl(0 0 22n 0 22.2n 100u 32n 100u 32.2n 0 122n 0 122.2n 100u 132n 100u 132.2n 0
+ 222n 0 222.2n 100u 232n 100u 232.2n 0)

* Find the largest terminal-pair voltage of each device
bsw v_sw 0 v=max(max(abs(v(xdut.gate)-v(out)), abs(v(xdut.gate)-v(vinp))), abs(v(vinp)-v(out)))
bcharge v_charge 0 v=max(max(abs(v(xdut.gate)-v(xdut.top)), abs(v(xdut.gate)-v(vdd))), abs(v(vdd)-v(xdut.top)))
bbottom v_bottom 0 v=max(max(abs(v(xdut.late)-0), abs(v(xdut.late)-v(xdut.bottom))), abs(v(xdut.bottom)-0))
bslow_p v_slow_p 0 v=max(max(abs(v(trackb)-v(vdd)), abs(v(trackb)-v(xdut.slow))), abs(v(xdut.slow)-v(vdd)))
bslow_n v_slow_n 0 v=max(max(abs(v(trackb)-0), abs(v(trackb)-v(xdut.slow))), abs(v(xdut.slow)-0))
blate_p v_late_p 0 v=max(max(abs(v(xdut.slow)-v(vdd)), abs(v(xdut.slow)-v(xdut.late))), abs(v(xdut.late)-v(vdd)))
blate_n v_late_n 0 v=max(max(abs(v(xdut.slow)-0), abs(v(xdut.slow)-v(xdut.late))), abs(v(xdut.late)-0))
btop v_top 0 v=max(max(abs(v(xdut.pgate)-v(xdut.gate)), abs(v(xdut.pgate)-v(xdut.top))), abs(v(xdut.top)-v(xdut.gate)))
binput v_input 0 v=max(max(abs(v(xdut.gate)-v(xdut.bottom)), abs(v(xdut.gate)-v(vinp))), abs(v(vinp)-v(xdut.bottom)))
bpgate_up v_pgate_up 0 v=max(max(abs(v(track)-v(vdd)), abs(v(track)-v(xdut.pgate))), abs(v(xdut.pgate)-v(vdd)))
bpgate_start v_pgate_start 0 v=max(max(abs(v(track)-v(xdut.bottom)), abs(v(track)-v(xdut.pgate))), abs(v(xdut.pgate)-v(xdut.bottom)))
bpgate_hold v_pgate_hold 0 v=max(max(abs(v(xdut.gate)-v(xdut.bottom)), abs(v(xdut.gate)-v(xdut.pgate))), abs(v(xdut.pgate)-v(xdut.bottom)))
bcascode v_cascode 0 v=max(max(abs(v(vdd)-v(xdut.mid)), abs(v(vdd)-v(xdut.gate))), abs(v(xdut.gate)-v(xdut.mid)))
bgate_off v_gate_off 0 v=max(max(abs(v(trackb)-0), abs(v(trackb)-v(xdut.mid))), abs(v(xdut.mid)-0))
bpgate_load v_pgate_load 0 v=abs(v(xdut.pgate))
bmid_load v_mid_load 0 v=abs(v(vdd)-v(xdut.mid))
bdec v_dec 0 v=abs(v(xdut.vdec))
bpair pair 0 v=max(max(max(max(max(max(v(v_sw), v(v_charge)), max(v(v_bottom), v(v_slow_p))), max(max(v(v_slow_n), v(v_late_p)), max(v(v_late_n), v(v_top)))), max(max(max(v(v_input), v(v_pgate_up)), max(v(v_pgate_start), v(v_pgate_hold))), max(v(v_cascode), v(v_gate_off)))), v(v_pgate_load)), max(v(v_mid_load), v(v_dec)))
berror error 0 v=v(out)-v(vinp)

.tran 20p 800n
.save v(out) v(vinp) v(pair) v(error) v(v_sw) v(v_charge) v(v_bottom) v(v_slow_p) v(v_slow_n) v(v_late_p) v(v_late_n) v(v_top) v(v_input) v(v_pgate_up) v(v_pgate_start) v(v_pgate_hold) v(v_cascode) v(v_gate_off) v(v_pgate_load) v(v_mid_load) v(v_dec)

* Ron at 0.4, 0.8 and 1.2 V, less the zero-current offset
.meas tran e04a find v(error) at=21.5n
.meas tran e04b find v(error) at=31.5n
.meas tran e08a find v(error) at=121.5n
.meas tran e08b find v(error) at=131.5n
.meas tran e12a find v(error) at=221.5n
.meas tran e12b find v(error) at=231.5n
.meas tran ron_0v4_ohm param='(e04b-e04a)/100u'
.meas tran ron_0v8_ohm param='(e08b-e08a)/100u'
.meas tran ron_1v2_ohm param='(e12b-e12a)/100u'
.meas tran ron_ohm param='max(ron_0v4_ohm, max(ron_0v8_ohm, ron_1v2_ohm))'

* Terminal-pair voltage over a whole cycle at 1.2 V
.meas tran vpair_max_v max v(pair) from=200n to=300n

* Each device's own worst
.meas tran vpair_sw_v max v(v_sw) from=200n to=300n
.meas tran vpair_charge_v max v(v_charge) from=200n to=300n
.meas tran vpair_bottom_v max v(v_bottom) from=200n to=300n
.meas tran vpair_slow_p_v max v(v_slow_p) from=200n to=300n
.meas tran vpair_slow_n_v max v(v_slow_n) from=200n to=300n
.meas tran vpair_late_p_v max v(v_late_p) from=200n to=300n
.meas tran vpair_late_n_v max v(v_late_n) from=200n to=300n
.meas tran vpair_top_v max v(v_top) from=200n to=300n
.meas tran vpair_input_v max v(v_input) from=200n to=300n
.meas tran vpair_pgate_up_v max v(v_pgate_up) from=200n to=300n
.meas tran vpair_pgate_start_v max v(v_pgate_start) from=200n to=300n
.meas tran vpair_pgate_hold_v max v(v_pgate_hold) from=200n to=300n
.meas tran vpair_cascode_v max v(v_cascode) from=200n to=300n
.meas tran vpair_gate_off_v max v(v_gate_off) from=200n to=300n
.meas tran vpair_pgate_load_v max v(v_pgate_load) from=200n to=300n
.meas tran vpair_mid_load_v max v(v_mid_load) from=200n to=300n
.meas tran vpair_dec_v max v(v_dec) from=200n to=300n

* Held pedestal at 0.4, 0.8 and 1.2 V
.meas tran p04 find v(error) at=38n
.meas tran p08 find v(error) at=138n
.meas tran p12 find v(error) at=238n
.meas tran pedestal_mv param='p08*1e3'
.meas tran pedestal_spread_lsb param='(max(p04, max(p08, p12))-min(p04, min(p08, p12)))/1.5625m'
.meas tran pedestal_bow_lsb param='abs(p08-(p04+p12)/2)/1.5625m'

* Full-scale steps, error at the end of track
.meas tran edown find v(error) at=334.9n
.meas tran eup find v(error) at=434.9n
.meas tran track_error_lsb param='max(abs(edown), abs(eup))/1.5625m'

* Hold drift, DC at 1.2 V then two holds under the sine
.meas tran h1a find v(out) at=437n
.meas tran h1b find v(out) at=509n
.meas tran h2a find v(out) at=637n
.meas tran h2b find v(out) at=709n
.meas tran h3a find v(out) at=737n
.meas tran h3b find v(out) at=799n
.meas tran hold_drift_lsb param='max(abs(h1b-h1a), max(abs(h2b-h2a), abs(h3b-h3a)))/1.5625m'

.end
