* Binas comparator bench

* Set fast mode for the fixture clock, since no row sets spd here
.param spd=1
.include fixture.spice

* Drive the clock as the ring does
vck ck_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 3n 6n)
rck ck_src ck_in 50
xckbuf ck_in vss vss vdd vdd ring_clk sky130_fd_sc_hd__buf_2
vss vss 0 0

* Park the unused pin inputs
vinp_park vinp_src 0 {vcm}
vinn_park vinn_src 0 {vcm}

* Hold the top plates 0.4 mV either side of vcm
vtop_hi top_hi 0 {vcm+0.4m}
vtop_lo top_lo 0 {vcm-0.4m}
xrp1 top_hi inp1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn1 top_lo inn1 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp2 top_lo inp2 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn2 top_hi inn2 vss sky130_fd_pr__res_high_po_0p35 l=100
xcp1 inp1 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn1 inn1 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcp2 inp2 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn2 inn2 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3

* Meter each comparator supply apart
vmeter1 vdd vdd1 0
vmeter2 vdd vdd2 0
xpos inp1 inn1 ring_clk outp1 outn1 ready1 vdd1 vss binas_comparator
xneg inp2 inn2 ring_clk outp2 outn2 ready2 vdd2 vss binas_comparator

* Load each output with the routed logic's input net at the nearest sign-off corner
* The logic has no input cells, so outp, outn and ready carry its pins and route directly.
.include ../build/flow/routed_delays.spice
.func routed(ss, tt, ff) {logic_ns > 1.35 ? ss : (logic_ns < 0.75 ? ff : tt)}
.param load_outp={routed(routed_ss_cold_outp_load, routed_tt_outp_load, routed_ff_hot_outp_load)}
.param load_outn={routed(routed_ss_cold_outn_load, routed_tt_outn_load, routed_ff_hot_outn_load)}
.param load_ready={routed(routed_ss_cold_ready_load, routed_tt_ready_load, routed_ff_hot_ready_load)}
clp1 outp1 vss {load_outp}
cln1 outn1 vss {load_outn}
clr1 ready1 vss {load_ready}
cready1 ready1 vss 8f  $ estimate, the ring and clock block inputs with their route
clp2 outp2 vss {load_outp}
cln2 outn2 vss {load_outn}
clr2 ready2 vss {load_ready}
cready2 ready2 vss 8f  $ estimate, the ring and clock block inputs with their route
cwire_clk ring_clk vss 10f  $ estimate, clock route from the ring

* Hold a long comparison for inputs of 0 and 1 uV
* The ring waits for ready, so a tiny input keeps the clock high until the latch resolves.
vck_long ck_long_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 20n 40n)
rck_long ck_long_src ck_long_in 50
xck_long_buf ck_long_in vss vss vdd vdd ring_clk_long sky130_fd_sc_hd__buf_2
cwire_clk_long ring_clk_long vss 10f  $ estimate, clock route from the ring
vtop_tiny top_tiny 0 {vcm+1u}
xrp3 vcm inp3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn3 vcm inn3 vss sky130_fd_pr__res_high_po_0p35 l=100
xrp4 top_tiny inp4 vss sky130_fd_pr__res_high_po_0p35 l=100
xrn4 vcm inn4 vss sky130_fd_pr__res_high_po_0p35 l=100
xcp3 inp3 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn3 inn3 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcp4 inp4 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn4 inn4 vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xzero inp3 inn3 ring_clk_long outp3 outn3 ready3 vdd vss binas_comparator
xmicro inp4 inn4 ring_clk_long outp4 outn4 ready4 vdd vss binas_comparator
clp3 outp3 vss {load_outp}
cln3 outn3 vss {load_outn}
clr3 ready3 vss {load_ready}
clp4 outp4 vss {load_outp}
cln4 outn4 vss {load_outn}
clr4 ready4 vss {load_ready}

.tran 5p 23n
.save v(ring_clk) v(outp1) v(outn1) v(ready1) v(outp2) v(outn2) v(ready2) v(vdd1) v(vdd2) i(vmeter1) i(vmeter2)
+ v(ring_clk_long) v(outp3) v(outn3) v(outp4) v(outn4) v(ready4)

* Measure the decision time
.meas tran tdec_pos trig v(ring_clk) val={vdd/2} rise=1 targ v(ready1) val={vdd/2} rise=1
.meas tran tdec_neg trig v(ring_clk) val={vdd/2} rise=1 targ v(ready2) val={vdd/2} rise=1
.meas tran tdec_ns param='max(tdec_pos, tdec_neg)*1e9'

* Hold the decision time to its share of the bit cycle
* The bit-cycle table gives 1.3 ns at ss_cold and 0.5 ns at ff_hot; 0.8 ns is the share used at tt.
.param tdec_bound_ns={logic_ns > 1.35 ? 1.3 : (logic_ns < 0.75 ? 0.5 : 0.8)}
.meas tran tdec_margin_ns param='tdec_bound_ns - tdec_ns'

* Measure output valid to ready
.meas tran margin_pos trig v(outp1) val={vdd/2} rise=1 targ v(ready1) val={vdd/2} rise=1
.meas tran margin_neg trig v(outn2) val={vdd/2} rise=1 targ v(ready2) val={vdd/2} rise=1
.meas tran ready_margin_ns param='min(margin_pos, margin_neg)*1e9'

* Read the decisions as ready settles
.meas tran vp1 find v(outp1) when v(ready1)={0.9*vdd} rise=1
.meas tran vn1 find v(outn1) when v(ready1)={0.9*vdd} rise=1
.meas tran vp2 find v(outp2) when v(ready2)={0.9*vdd} rise=1
.meas tran vn2 find v(outn2) when v(ready2)={0.9*vdd} rise=1
.meas tran decisions_ok param='(vp1 > 0.7*vdd && vn1 < 0.3*vdd ? 1 : 0) + (vn2 > 0.7*vdd && vp2 < 0.3*vdd ? 1 : 0)'

* Integrate energy over the whole second cycle
.meas tran e_pos integ par('v(vdd1)*i(vmeter1)') from=7.5n to=13.5n
.meas tran e_neg integ par('v(vdd2)*i(vmeter2)') from=7.5n to=13.5n
.meas tran energy_fj param='(e_pos + e_neg)/2*1e15'


* Peak of the losing output through the long comparison, as a share of vdd
* The losing output is the one with the lower peak, so both outputs rising once fails the row.
.meas tran peak_p3 max v(outp3) from=2n to=22n
.meas tran peak_n3 max v(outn3) from=2n to=22n
.meas tran peak_p4 max v(outp4) from=2n to=22n
.meas tran peak_n4 max v(outn4) from=2n to=22n
.meas tran loser_zero_vdd param='min(peak_p3, peak_n3)/vdd'
.meas tran loser_micro_vdd param='min(peak_p4, peak_n4)/vdd'
.meas tran loser_peak_vdd param='max(loser_zero_vdd, loser_micro_vdd)'
.meas tran tdec_micro trig v(ring_clk_long) val={vdd/2} rise=1 targ v(ready4) val={vdd/2} rise=1
.meas tran tdec_micro_ns param='tdec_micro*1e9'

.end
