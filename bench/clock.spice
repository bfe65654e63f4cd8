* Binas clock bench

.param spd=1
.include bench/fixture.spice

* Block under test
xdut clk en stop track trackb ring_en vdd 0 binas_clock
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

* Take the later gate turn-off, on the low input side
bgate_n gate_n 0 v=v(xboot_n.gate)-v(vinn)

.tran 10p 240n
.save v(clk) v(track) v(trackb) v(ring_en) v(stop) v(gate_n) i(vvdd)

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
* Supply current at rest, late in the hold phase
.meas tran i_idle avg i(vvdd) from=60n to=78n
.meas tran idle_supply_ua param='-i_idle*1e6'

.end
