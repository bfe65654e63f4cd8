* Binas clock bench

.param spd=1
.include bench/fixture.spice

* Block under test
xdut clk en stop ready last track trackb ring_en vdd 0 binas_clock
cring ring_en 0 5f  $ ring enable input

* Load track and trackb with both bootstraps and the logic input cell
xboot_p vinp top_p track trackb vdd 0 binas_bootstrap
xboot_n vinn top_n track trackb vdd 0 binas_bootstrap
xcdac_p top_p vcm sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15  $ 0.67 pF top plate
xcdac_n top_n vcm sky130_fd_pr__cap_mim_m3_1 w=18.15 l=18.15  $ 0.67 pF top plate
vinp_dc vinp_src 0 1.2
vinn_dc vinn_src 0 0.4
xlogic track 0 0 vdd vdd track_logic sky130_fd_sc_hd__buf_1
clogic track_logic 0 5f  $ logic input

* Raise stop late in the first conversion, clear it after track rises
vstop_in stop_in 0 pwl(0 0 80n 0 80.2n {vdd} 111n {vdd} 111.2n 0)
xstop stop_in 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2

* Fire ten ready pulses in the third conversion, with last rising inside the ninth
* Ring enable must fall on the tenth (D0) and stay low, never on the ninth (D1).
.param first=240n step=6n
vready_in ready_in 0 pwl(0 0
+ {first+0*step} 0 {first+0*step+0.2n} {vdd} {first+0*step+2n} {vdd} {first+0*step+2.2n} 0
+ {first+1*step} 0 {first+1*step+0.2n} {vdd} {first+1*step+2n} {vdd} {first+1*step+2.2n} 0
+ {first+2*step} 0 {first+2*step+0.2n} {vdd} {first+2*step+2n} {vdd} {first+2*step+2.2n} 0
+ {first+3*step} 0 {first+3*step+0.2n} {vdd} {first+3*step+2n} {vdd} {first+3*step+2.2n} 0
+ {first+4*step} 0 {first+4*step+0.2n} {vdd} {first+4*step+2n} {vdd} {first+4*step+2.2n} 0
+ {first+5*step} 0 {first+5*step+0.2n} {vdd} {first+5*step+2n} {vdd} {first+5*step+2.2n} 0
+ {first+6*step} 0 {first+6*step+0.2n} {vdd} {first+6*step+2n} {vdd} {first+6*step+2.2n} 0
+ {first+7*step} 0 {first+7*step+0.2n} {vdd} {first+7*step+2n} {vdd} {first+7*step+2.2n} 0
+ {first+8*step} 0 {first+8*step+0.2n} {vdd} {first+8*step+2n} {vdd} {first+8*step+2.2n} 0
+ {first+9*step} 0 {first+9*step+0.2n} {vdd} {first+9*step+2n} {vdd} {first+9*step+2.2n} 0)
rready ready_in ready_r 50
xready ready_r 0 0 vdd vdd ready sky130_fd_sc_hd__buf_1
vlast_in last_in 0 pwl(0 0 {first+8*step+0.8n} 0 {first+8*step+1n} {vdd} 312n {vdd} 312.2n 0)
xlast last_in 0 0 vdd vdd last sky130_fd_sc_hd__buf_2
clast last 0 5f  $ route from the logic

* Take the later gate turn-off, on the low input side
bgate_n gate_n 0 v=v(xboot_n.gate)-v(vinn)

.tran 10p 340n
.save v(clk) v(track) v(trackb) v(ring_en) v(stop) v(gate_n) v(ready) v(last) i(vvdd)

* CLK fall to track fall and to ring enable
.meas tran t_track trig v(clk) val={vdd/2} fall=1 targ v(track) val={vdd/2} fall=1
.meas tran t_trackb trig v(clk) val={vdd/2} fall=1 targ v(trackb) val={vdd/2} rise=1 td=20n
.meas tran t_ring trig v(clk) val={vdd/2} fall=1 targ v(ring_en) val={vdd/2} rise=1 td=20n
.meas tran track_delay_ns param='t_track*1e9'
.meas tran trackb_delay_ns param='t_trackb*1e9'
.meas tran ring_en_delay_ns param='t_ring*1e9'

* Ring enable after the switch gate has reached the input
.meas tran t_gate trig v(clk) val={vdd/2} fall=1 targ v(gate_n) val=0 fall=1 td=20n
.meas tran gate_off_ns param='t_gate*1e9'
.meas tran ring_after_gate_ns param='(t_ring-t_gate)*1e9'

* Stop rise and CLK rise to ring enable fall
.meas tran t_stop trig v(stop) val={vdd/2} rise=1 targ v(ring_en) val={vdd/2} fall=1 td=20n
.meas tran t_clk_off trig v(clk) val={vdd/2} rise=1 td=200n targ v(ring_en) val={vdd/2} fall=1 td=200n
.meas tran stop_to_off_ns param='t_stop*1e9'
.meas tran clk_to_off_ns param='t_clk_off*1e9'
* D0's ready to ring enable fall, negative if D1's ready fired it
.meas tran t_d0 when v(ready)={vdd/2} rise=10
.meas tran t_ready_off when v(ring_en)={vdd/2} fall=1 td=230n
.meas tran ready_to_off_ns param='(t_ready_off-t_d0)*1e9'
.meas tran en_after_d0 find v(ring_en) at={first+9*step+5n}
.meas tran held_off param='en_after_d0 < vdd/2 ? 1 : 0'

* Ring enable again in the next conversion, after track has cleared the latch
.meas tran t_restart when v(ring_en)={vdd/2} rise=1 td=330n
.meas tran restart_ns param='(t_restart-335n)*1e9'

* Supply current at rest, late in the hold phase
.meas tran i_idle avg i(vvdd) from=60n to=78n
.meas tran idle_supply_ua param='-i_idle*1e6'

.end
