* Binas comparator noise bench

.param spd=1
.include fixture.spice

* Park the pin inputs
vss vss 0 0
vinp_park vinp_src 0 {vcm}
vinn_park vinn_src 0 {vcm}

* Noise copy: clock held high, integrating nodes fed at the middle of their swing
* Integration ends when xp and xn reach vdd/2, so they are fed at 3/4 vdd. The feed inductors set
* that DC point and open at every analysis frequency, so the pair's noise current integrates on
* the node capacitance as it does between the clock edge and the latch taking over.
.param x_drop={vdd/4}
vck_hi ck_hi 0 {vdd}
vxfeed x_feed 0 {vdd-x_drop}
lxp x_feed xdut.xp 1e6
lxn x_feed xdut.xn 1e6
* The top plates float on the array during a decision, so the input couples in through the
* 0.65 pF and a feed inductor sets the DC level. The switch's sampling noise is budgeted apart.
vin_p bottom_p 0 dc {vcm} ac 1
vin_n bottom_n 0 dc {vcm}
vtop_dc top_dc 0 {vcm}
lfeed_p top_dc inp 1e6
lfeed_n top_dc inn 1e6
xcp inp bottom_p sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3  $ 0.65 pF top plate
xcn inn bottom_n sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3  $ 0.65 pF top plate
xdut inp inn ck_hi outp outn ready vdd vss binas_comparator
xlp outp vss vss vdd vdd lp sky130_fd_sc_hd__buf_1
xln outn vss vss vdd vdd ln sky130_fd_sc_hd__buf_1
xlr ready vss vss vdd vdd lr sky130_fd_sc_hd__buf_1

* Timing copy: clocked as the ring does, half an LSB at its inputs
vck ck_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 3n 6n)
rck ck_src ck_in 50
xckbuf ck_in vss vss vdd vdd ring_clk sky130_fd_sc_hd__buf_2
cwire_clk ring_clk vss 10f  $ estimate, clock route from the ring
vtop_hi top_hi 0 {vcm+0.4m}
vtop_lo top_lo 0 {vcm-0.4m}
xrtp top_hi tinp vss sky130_fd_pr__res_high_po_0p35 l=100
xrtn top_lo tinn vss sky130_fd_pr__res_high_po_0p35 l=100
xctp tinp vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3  $ 0.65 pF top plate
xctn tinn vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3  $ 0.65 pF top plate
xtime tinp tinn ring_clk toutp toutn tready vdd vss binas_comparator
xtlp toutp vss vss vdd vdd tlp sky130_fd_sc_hd__buf_1
xtln toutn vss vss vdd vdd tln sky130_fd_sc_hd__buf_1
xtlr tready vss vss vdd vdd tlr sky130_fd_sc_hd__buf_1

.control
* Keep the results shared between analyses in the constant plot
let window = 0
let gain = 0

* Time the integration window of the clocked copy
* Shrink the feed inductors first, because 1 MH on femtofarads stalls the time step.
alter lxp = 1n
alter lxn = 1n
alter lfeed_p = 1n
alter lfeed_n = 1n
save v(ring_clk) v(xtime.xp) v(xtime.xn) v(tready)
tran 5p 6n
let clk_level = v(ring_clk)[0] + 0.5 * (vecmax(v(ring_clk)) - v(ring_clk)[0])
let end_level = 0.5 * vecmax(v(ring_clk))
let xcm = (v(xtime.xp) + v(xtime.xn)) / 2
meas tran t_clk when v(ring_clk)=$&clk_level rise=1
meas tran t_end when xcm=$&end_level fall=1
meas tran t_ready when v(tready)=$&clk_level rise=1
let window = t_end - t_clk
let integration_ps = window * 1e12
let decision_ps = (t_ready - t_clk) * 1e12
echo "integration_ps = $&integration_ps"
echo "decision_ps = $&decision_ps"

* Find the gain from the comparator inputs to the integrating nodes
alter lxp = 1e6
alter lxn = 1e6
alter lfeed_p = 1e6
alter lfeed_n = 1e6
save all
ac dec 20 1k 100g
let gain = mag((v(xdut.xp) - v(xdut.xn)) / (v(inp) - v(inn)))

* Refer the output noise to the comparator inputs
* The result is an estimate, because ngspice has no periodic noise analysis. The gate-referred
* density is weighted by the sinc squared of a rectangular window as long as the integration.
noise v(xdut.xp, xdut.xn) vin_p dec 20 1k 100g
setplot noise1
let f = real(frequency)
let n = length(f)
let density = onoise_spectrum / gain
let x = pi * f * window
let weight = (sin(x) / x) ^ 2
let power = density ^ 2 * weight
let slices = (power[1,n-1] + power[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
let noise_v2 = mean(slices) * (n - 1)
let noise_uv_rms = sqrt(noise_v2) * 1e6
let white = density[80] * 1e9
let flicker = density[0] * 1e9
echo "density_10mhz_nv = $&white"
echo "density_1khz_nv = $&flicker"
echo "noise_uv_rms = $&noise_uv_rms"
.endc

.end
