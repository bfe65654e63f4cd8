Binas DAC settling bench

.param spd=1
.include fixture.spice

.param first=22n
.include settling_circuit.spice

.tran 10p 211n
.save v(top_p) v(top_n) v(botp8) v(botp7) i(vmeter) i(vvrefp) i(vvrefn) i(vvcm)

* Read each bit at its decision and fully settled
* The decision falls one buffer budget plus one settling window after the logic edge,
* as in the bit cycle, so a slow break before make eats into the window.
.meas tran fast8 find par('v(top_p)-v(top_n)') at={first+0*cycle+buffer+window}
.meas tran settled8 find par('v(top_p)-v(top_n)') at={second+1*slow-0.2n}
.meas tran fast7 find par('v(top_p)-v(top_n)') at={first+1*cycle+buffer+window}
.meas tran settled7 find par('v(top_p)-v(top_n)') at={second+2*slow-0.2n}
.meas tran fast6 find par('v(top_p)-v(top_n)') at={first+2*cycle+buffer+window}
.meas tran settled6 find par('v(top_p)-v(top_n)') at={second+3*slow-0.2n}
.meas tran fast5 find par('v(top_p)-v(top_n)') at={first+3*cycle+buffer+window}
.meas tran settled5 find par('v(top_p)-v(top_n)') at={second+4*slow-0.2n}
.meas tran fast4 find par('v(top_p)-v(top_n)') at={first+4*cycle+buffer+window}
.meas tran settled4 find par('v(top_p)-v(top_n)') at={second+5*slow-0.2n}
.meas tran fast3 find par('v(top_p)-v(top_n)') at={first+5*cycle+buffer+window}
.meas tran settled3 find par('v(top_p)-v(top_n)') at={second+6*slow-0.2n}
.meas tran fast2 find par('v(top_p)-v(top_n)') at={first+6*cycle+buffer+window}
.meas tran settled2 find par('v(top_p)-v(top_n)') at={second+7*slow-0.2n}
.meas tran fast1 find par('v(top_p)-v(top_n)') at={first+7*cycle+buffer+window}
.meas tran settled1 find par('v(top_p)-v(top_n)') at={second+8*slow-0.2n}
.meas tran fast0 find par('v(top_p)-v(top_n)') at={first+8*cycle+buffer+window}
.meas tran settled0 find par('v(top_p)-v(top_n)') at={second+9*slow-0.2n}

* Residuals in LSB
.meas tran res8_lsb param='abs(fast8-settled8)/lsb'
.meas tran res7_lsb param='abs(fast7-settled7)/lsb'
.meas tran res6_lsb param='abs(fast6-settled6)/lsb'
.meas tran res5_lsb param='abs(fast5-settled5)/lsb'
.meas tran res4_lsb param='abs(fast4-settled4)/lsb'
.meas tran res3_lsb param='abs(fast3-settled3)/lsb'
.meas tran res2_lsb param='abs(fast2-settled2)/lsb'
.meas tran res1_lsb param='abs(fast1-settled1)/lsb'
.meas tran res0_lsb param='abs(fast0-settled0)/lsb'
.meas tran residual_max_lsb param='max(max(max(max(max(max(max(max(res8_lsb,res7_lsb),res6_lsb),res5_lsb),res4_lsb),res3_lsb),res2_lsb),res1_lsb),res0_lsb)'

* Time from the logic edge until the bottom plate leaves VCM
.meas tran tleave8 when v(botp8)={vcm-10m} fall=1 td=20n
.meas tran tleave7 when v(botp7)={vcm+10m} rise=1 td=20n
.meas tran delay_dn_ns param='(tleave8-first)*1e9'
.meas tran delay_up_ns param='(tleave7-first-cycle)*1e9'

* Energy of one conversion and its return to VCM
.meas tran qdriver integ i(vmeter) from=19n to=98n
.meas tran driver_energy_pj param='qdriver*vdd*1e12'
.meas tran qrefp integ i(vvrefp) from=19n to=98n
.meas tran qrefn integ i(vvrefn) from=19n to=98n
.meas tran qcm integ i(vvcm) from=19n to=98n
.meas tran reference_energy_pj param='-(qrefp*vrefp+qrefn*vrefn+qcm*vcm)*1e12'
.end
