* Binas DAC settling for the model

* One pass of the settling bench, read at each decision and at the end of each bit cycle
.param spd=1
.include fixture.spice
* Start the moves at 4 ns: the pass needs no long track phase before it
.param first=4n
.include settling_circuit.spice

* Stop after the fast pass, with a coarser step than the block bench
* At ss_cold a 50 ps step moved the decision values by at most 2 uV from a 10 ps one.
.tran 50p {first+9*cycle}
.save v(top_p) v(top_n) v(botp8) v(botp7) v(dn8) v(up7)

* Read the array before the first move, at each decision and at the end of each cycle
.meas tran start find par('v(top_p)-v(top_n)') at={first-0.2n}
.meas tran fast8 find par('v(top_p)-v(top_n)') at={first+0*cycle+buffer+window}
.meas tran end8 find par('v(top_p)-v(top_n)') at={first+1*cycle-0.05n}
.meas tran fast7 find par('v(top_p)-v(top_n)') at={first+1*cycle+buffer+window}
.meas tran end7 find par('v(top_p)-v(top_n)') at={first+2*cycle-0.05n}
.meas tran fast6 find par('v(top_p)-v(top_n)') at={first+2*cycle+buffer+window}
.meas tran end6 find par('v(top_p)-v(top_n)') at={first+3*cycle-0.05n}
.meas tran fast5 find par('v(top_p)-v(top_n)') at={first+3*cycle+buffer+window}
.meas tran end5 find par('v(top_p)-v(top_n)') at={first+4*cycle-0.05n}
.meas tran fast4 find par('v(top_p)-v(top_n)') at={first+4*cycle+buffer+window}
.meas tran end4 find par('v(top_p)-v(top_n)') at={first+5*cycle-0.05n}
.meas tran fast3 find par('v(top_p)-v(top_n)') at={first+5*cycle+buffer+window}
.meas tran end3 find par('v(top_p)-v(top_n)') at={first+6*cycle-0.05n}
.meas tran fast2 find par('v(top_p)-v(top_n)') at={first+6*cycle+buffer+window}
.meas tran end2 find par('v(top_p)-v(top_n)') at={first+7*cycle-0.05n}
.meas tran fast1 find par('v(top_p)-v(top_n)') at={first+7*cycle+buffer+window}
.meas tran end1 find par('v(top_p)-v(top_n)') at={first+8*cycle-0.05n}
.meas tran fast0 find par('v(top_p)-v(top_n)') at={first+8*cycle+buffer+window}
.meas tran end0 find par('v(top_p)-v(top_n)') at={first+9*cycle-0.05n}

* Time from the logic edge until the bottom plate leaves VCM
.meas tran tleave8 when v(botp8)={vcm-10m} fall=1 td=1n
.meas tran tleave7 when v(botp7)={vcm+10m} rise=1 td=1n
.meas tran leave_dn_ns param='(tleave8-first)*1e9'
.meas tran leave_up_ns param='(tleave7-first-cycle)*1e9'

* Time from the logic edge to the driver control, through the kit buffer
.meas tran tcontrol8 when v(dn8)={vdd/2} rise=1 td=1n
.meas tran tcontrol7 when v(up7)={vdd/2} rise=1 td=1n
.meas tran cell_dn_ns param='(tcontrol8-first)*1e9'
.meas tran cell_up_ns param='(tcontrol7-first-cycle)*1e9'

* The bench's budget, for the model's time scale
.meas tran buffer_ns param='buffer*1e9'
.meas tran window_ns param='window*1e9'
.end
