* Binas ring and comparator timing for the model

* Use the fixture's supplies, and a CLK of its kind that falls at 3 ns
.param spd=1
.include fixture.spice
.option klu

* Load the comparator outputs with the routed logic's inputs of the nearest sign-off corner
.include ../build/flow/routed_delays.spice
.func routed(ss, tt, ff) {logic_ns > 1.35 ? ss : (logic_ns < 0.75 ? ff : tt)}
.param load_outp={routed(routed_ss_cold_outp_load, routed_tt_outp_load, routed_ff_hot_outp_load)}
.param load_outn={routed(routed_ss_cold_outn_load, routed_tt_outn_load, routed_ff_hot_outn_load)}
.param load_ready={routed(routed_ss_cold_ready_load, routed_tt_ready_load, routed_ff_hot_ready_load)}

vss vss 0 0
vinp_park vinp_src 0 {vcm}
vinn_park vinn_src 0 {vcm}
vlow low 0 0
vhigh high 0 {vdd}
vhalf half_vdd 0 {vdd/2}
vclk_early clk_early_src 0 pwl(0 {vdd} 3n {vdd} {3n+edge} 0)
rclk_early clk_early_src clk_early 50

* Converter loop: CLK through the clock block to the ring, the comparator at half an LSB
* stop and last stay low, so the ring runs to the end of the run.
xclock clk_early high low ready_a low track trackb ring_en_a vdd vss binas_clock
xring_a ring_en_a high ready_a ring_a vdd vss binas_ring
cwire_a ring_a vss 10f  $ estimate, clock route to the comparator
vtop_hi top_hi 0 {vcm+0.4m}
vtop_lo top_lo 0 {vcm-0.4m}
xrp_a top_hi inp_a vss sky130_fd_pr__res_high_po_0p35 l=100
xrn_a top_lo inn_a vss sky130_fd_pr__res_high_po_0p35 l=100
xcp_a inp_a vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn_a inn_a vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcomp_a inp_a inn_a ring_a outp_a outn_a ready_a vdd vss binas_comparator
clp_a outp_a vss {load_outp}
cln_a outn_a vss {load_outn}
clr_a ready_a vss {load_ready}

* Comparator at 100 mV on a kit buffer of the same ring clock, for the fastest decision
xckbuf_b ring_a vss vss vdd vdd ring_b sky130_fd_sc_hd__buf_2
cwire_b ring_b vss 10f  $ estimate, clock route to the comparator
vtop_big_p top_big_p 0 {vcm+50m}
vtop_big_n top_big_n 0 {vcm-50m}
xrp_b top_big_p inp_b vss sky130_fd_pr__res_high_po_0p35 l=100
xrn_b top_big_n inn_b vss sky130_fd_pr__res_high_po_0p35 l=100
xcp_b inp_b vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn_b inn_b vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcomp_b inp_b inn_b ring_b outp_b outn_b ready_b vdd vss binas_comparator
clp_b outp_b vss {load_outp}
cln_b outn_b vss {load_outn}
clr_b ready_b vss {load_ready}

* Ring enabled at 1 ns whose ready comes late, at 10 ns, long after its natural high phase
* ready falls at 12 ns, after the ring has let clk fall, as the comparator's reset would. The
* comparator that this ring clocks sees 1 uV, for the regeneration time constant.
vens ens_src 0 pwl(0 0 1n 0 1.2n {vdd})
rens ens_src ens_in 50
xenbuf_w ens_in vss vss vdd vdd ring_en_w sky130_fd_sc_hd__buf_1
vready_w ready_w_src 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0)
rready_w ready_w_src ready_w_in 50
xreadybuf_w ready_w_in vss vss vdd vdd ready_w sky130_fd_sc_hd__buf_1
xring_w ring_en_w high ready_w ring_w vdd vss binas_ring
cwire_w ring_w vss 10f  $ estimate, clock route to the comparator
vtop_micro top_micro 0 {vcm+1u}
xrp_c top_micro inp_c vss sky130_fd_pr__res_high_po_0p35 l=100
xrn_c vcm inn_c vss sky130_fd_pr__res_high_po_0p35 l=100
xcp_c inp_c vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn_c inn_c vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcomp_c inp_c inn_c ring_w outp_c outn_c ready_c vdd vss binas_comparator
clp_c outp_c vss {load_outp}
cln_c outn_c vss {load_outn}
clr_c ready_c vss {load_ready}

.tran 50p 30n
.save v(clk_early) v(ring_en_a) v(ring_a) v(ready_a) v(ring_b) v(ready_b) v(ready_w) v(ring_w)
+ v(ready_c) v(half_vdd)

.control
run
let half = v(half_vdd)[0]

* Converter loop: CLK falling to ring enable and to the first edge, period, high phase, reset
meas tran t_clk_fall when v(clk_early)=$&half fall=1
meas tran t_enable when v(ring_en_a)=$&half rise=1
meas tran t_first when v(ring_a)=$&half rise=1
meas tran t_rise2 when v(ring_a)=$&half rise=2
meas tran t_fall2 when v(ring_a)=$&half fall=2
meas tran t_rise5 when v(ring_a)=$&half rise=5
meas tran t_ready2 when v(ready_a)=$&half rise=2
meas tran t_ready_fall2 when v(ready_a)=$&half fall=2
let enable_ns = (t_enable - t_clk_fall) * 1e9
let start_fast_ns = (t_first - t_clk_fall) * 1e9
let period_fast_ns = (t_rise5 - t_rise2) / 3 * 1e9
let high_fast_ns = (t_fall2 - t_rise2) * 1e9
let reset_ns = (t_ready_fall2 - t_fall2) * 1e9

* Decisions at half an LSB, 100 mV and 1 uV
meas tran b_rise2 when v(ring_b)=$&half rise=2
meas tran b_ready2 when v(ready_b)=$&half rise=2
meas tran w_first when v(ring_w)=$&half rise=1
meas tran c_ready when v(ready_c)=$&half rise=1
let decision_half_ns = (t_ready2 - t_rise2) * 1e9
let decision_large_ns = (b_ready2 - b_rise2) * 1e9
let decision_micro_ns = (c_ready - w_first) * 1e9

* Late ready: ready to the falling edge, and the low phase that follows
meas tran w_ready when v(ready_w)=$&half rise=1
meas tran w_fall when v(ring_w)=$&half fall=1
meas tran w_rise2 when v(ring_w)=$&half rise=2
let wait_fast_ns = (w_fall - w_ready) * 1e9
let low_after_wait_ns = (w_rise2 - w_fall) * 1e9

echo "enable_ns = $&enable_ns"
echo "start_fast_ns = $&start_fast_ns"
echo "period_fast_ns = $&period_fast_ns"
echo "high_fast_ns = $&high_fast_ns"
echo "reset_ns = $&reset_ns"
echo "decision_half_ns = $&decision_half_ns"
echo "decision_large_ns = $&decision_large_ns"
echo "decision_micro_ns = $&decision_micro_ns"
echo "wait_fast_ns = $&wait_fast_ns"
echo "low_after_wait_ns = $&low_after_wait_ns"
.endc

.end
