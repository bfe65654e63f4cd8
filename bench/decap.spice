Binas decoupling bench

.param spd=1
.include fixture.spice
.param step=10m load=1m

* Drive the inputs
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}

* Decap on the package pins, with a load step on each
xdut vrefp vrefn vcm vdd 0 binas_decap
ilp vrefp 0 pwl(0 0 20n 0 20.02n {load})
iln 0 vrefn pwl(0 0 20n 0 20.02n {load})
ilc vcm 0 pwl(0 0 20n 0 20.02n {load})
ild vdd 0 pwl(0 0 20n 0 20.02n {load})

* Second decap on ideal sources, stepped by 10 mV across its own voltage
xcv sp sn sc sd 0 binas_decap
vsp sp 0 pwl(0 {vrefp-step/2} 2n {vrefp-step/2} 2.01n {vrefp+step/2})
vsn sn 0 pwl(0 {vrefn-step/2} 2n {vrefn-step/2} 2.01n {vrefn+step/2})
vsc sc 0 pwl(0 {vcm-step/2} 2n {vcm-step/2} 2.01n {vcm+step/2})
vsd sd 0 pwl(0 {vdd-step/2} 2n {vdd-step/2} 2.01n {vdd+step/2})

.tran 5p 40n
.save v(vrefp) v(vrefn) v(vcm) v(vdd) i(vsp) i(vsn) i(vsc) i(vsd)

* Read C from the step charge
.meas tran qp integ i(vsp) from=1.9n to=15n
.meas tran qn integ i(vsn) from=1.9n to=15n
.meas tran qc integ i(vsc) from=1.9n to=15n
.meas tran qd integ i(vsd) from=1.9n to=15n
.meas tran c_vrefp_pf param='-qp/step*1e12'
.meas tran c_vrefn_pf param='-qn/step*1e12'
.meas tran c_vcm_pf param='-qc/step*1e12'
.meas tran c_vdd_pf param='-qd/step*1e12'

* Read the series resistance from the peak current
.meas tran ip min i(vsp) from=1.9n to=3n
.meas tran in min i(vsn) from=1.9n to=3n
.meas tran ic min i(vsc) from=1.9n to=3n
.meas tran id min i(vsd) from=1.9n to=3n
.meas tran r_vrefp_ohm param='-step/ip'
.meas tran r_vrefn_ohm param='-step/in'
.meas tran r_vcm_ohm param='-step/ic'
.meas tran r_vdd_ohm param='-step/id'

* Damping with the 1 nH package and its series resistance
.meas tran zeta_vrefp param='(r_vrefp_ohm+2)/2*sqrt(c_vrefp_pf*1e-12/1n)'
.meas tran zeta_vrefn param='(r_vrefn_ohm+2)/2*sqrt(c_vrefn_pf*1e-12/1n)'
.meas tran zeta_vcm param='(r_vcm_ohm+2)/2*sqrt(c_vcm_pf*1e-12/1n)'
.meas tran zeta_vdd param='(r_vdd_ohm+0.5)/2*sqrt(c_vdd_pf*1e-12/1n)'

* Ring after a 1 mA load step, beyond the final droop, in percent of the first dip
.meas tran p0 find v(vrefp) at=19n
.meas tran pmin min v(vrefp) from=20n to=40n
.meas tran pend find v(vrefp) at=40n
.meas tran pmax max v(vrefp) from=20.5n to=40n
.meas tran ring_vrefp_pct param='100*max(pmax-pend,0)/(p0-pmin)'
.meas tran d0 find v(vdd) at=19n
.meas tran dmin min v(vdd) from=20n to=40n
.meas tran dend find v(vdd) at=40n
.meas tran dmax max v(vdd) from=20.5n to=40n
.meas tran ring_vdd_pct param='100*max(dmax-dend,0)/(d0-dmin)'
.end
