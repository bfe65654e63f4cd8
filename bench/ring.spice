* Binas ring oscillator bench

* Set fast mode for the fixture clock, since no row sets spd here
.param spd=1
.include fixture.spice

vss vss 0 0
vinp_park vinp_src 0 {vcm}
vinn_park vinn_src 0 {vcm}

* Pick the fast-period bounds by logic_ns
.param corner_ss={logic_ns > 1.35 ? 1 : 0} corner_ff={logic_ns < 0.75 ? 1 : 0}
.param low_bound={corner_ss ? 5.45 : (corner_ff ? 2.45 : 3.45)} high_bound=6.3
vlow_bound low_bound_ns 0 {low_bound}
vhigh_bound high_bound_ns 0 {high_bound}
vhalf half_vdd 0 {vdd/2}

* Drive enable as binas_clock does
* One long burst, then twelve bursts whose enable falls 0.5 ns later each time, then a slow burst.
vens ens_src 0 pwl(0 0 5n 0 5.2n {vdd} 45n {vdd} 45.2n 0
+ 60n 0 60.2n {vdd} 61.2n {vdd} 61.4n 0
+ 90n 0 90.2n {vdd} 91.7n {vdd} 91.9n 0
+ 120n 0 120.2n {vdd} 122.2n {vdd} 122.4n 0
+ 150n 0 150.2n {vdd} 152.7n {vdd} 152.9n 0
+ 180n 0 180.2n {vdd} 183.2n {vdd} 183.4n 0
+ 210n 0 210.2n {vdd} 213.7n {vdd} 213.9n 0
+ 240n 0 240.2n {vdd} 244.2n {vdd} 244.4n 0
+ 270n 0 270.2n {vdd} 274.7n {vdd} 274.9n 0
+ 300n 0 300.2n {vdd} 305.2n {vdd} 305.4n 0
+ 330n 0 330.2n {vdd} 335.7n {vdd} 335.9n 0
+ 360n 0 360.2n {vdd} 366.2n {vdd} 366.4n 0
+ 390n 0 390.2n {vdd} 396.7n {vdd} 396.9n 0
+ 425n 0 425.2n {vdd} 525n {vdd} 525.2n 0)
rens ens_src ens_in 50
xenbuf ens_in vss vss vdd vdd ring_en sky130_fd_sc_hd__buf_1

* Switch to low-power mode at 420 ns
vmode mode_src 0 pwl(0 {vdd} 420n {vdd} 420.5n 0)
rmode mode_src ring_spd 50

* Meter the ring supply
vmeter vdd vdd_ring 0
xring ring_en ring_spd ready ring_clk vdd_ring vss binas_ring
cwire_clk ring_clk vss 10f  $ estimate, clock route to the comparator

* Load with the comparator at half an LSB, whose ready the ring waits for
vtop_hi top_hi 0 {vcm+0.4m}
vtop_lo top_lo 0 {vcm-0.4m}
xrp top_hi inp vss sky130_fd_pr__res_high_po_0p35 l=100
xrn top_lo inn vss sky130_fd_pr__res_high_po_0p35 l=100
xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn inn vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcomp inp inn ring_clk outp outn ready vdd vss binas_comparator
xlp outp vss vss vdd vdd lp sky130_fd_sc_hd__buf_1
xln outn vss vss vdd vdd ln sky130_fd_sc_hd__buf_1
xlr ready vss vss vdd vdd lr sky130_fd_sc_hd__buf_1

.tran 10p 650n
.save v(ring_clk) v(ring_en) v(ready) i(vmeter) v(low_bound_ns) v(high_bound_ns) v(half_vdd)

* Print the figures
.control
run
let half = v(half_vdd)[0]
let tenth = 0.2 * half

* Measure periods, first edge, burst charge and idle current
meas tran tfast trig v(ring_clk) val=$&half rise=3 targ v(ring_clk) val=$&half rise=7
meas tran thigh trig v(ring_clk) val=$&half rise=3 targ v(ring_clk) val=$&half fall=3
meas tran tfirst trig v(ring_en) val=$&half rise=1 targ v(ring_clk) val=$&half rise=1
meas tran tslow trig v(ring_clk) val=$&half rise=2 td=425n targ v(ring_clk) val=$&half rise=3 td=425n
meas tran qburst integ i(vmeter) from=5n to=55n
meas tran iidle avg i(vmeter) from=630n to=650n

let period_fast_ns = tfast / 4 * 1e9
let period_low_bound_ns = v(low_bound_ns)[0]
let period_high_bound_ns = v(high_bound_ns)[0]
let period_low_margin_ns = period_fast_ns - period_low_bound_ns
let period_high_margin_ns = period_high_bound_ns - period_fast_ns
let clk_high_ns = thigh * 1e9
let first_edge_ns = tfirst * 1e9
let period_slow_ns = tslow * 1e9
let energy_cycle_fj = 2 * half * qburst / (40n / (tfast / 4)) * 1e15
let idle_current_na = iidle * 1e9
echo "period_fast_ns = $&period_fast_ns"
echo "period_slow_ns = $&period_slow_ns"
echo "period_low_bound_ns = $&period_low_bound_ns"
echo "period_high_bound_ns = $&period_high_bound_ns"
echo "period_low_margin_ns = $&period_low_margin_ns"
echo "period_high_margin_ns = $&period_high_margin_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "first_edge_ns = $&first_edge_ns"
echo "energy_cycle_fj = $&energy_cycle_fj"
echo "idle_current_na = $&idle_current_na"

* Count pulses and find the shortest high pulse in the stop bursts
let t = time
let c = v(ring_clk)
let n = length(t)
let inwin = (t gt 58n) * (t lt 422n)
let hi = (c gt half) * inwin
let lo10 = (c gt tenth) * inwin
let dhi = hi[1,n-1] - hi[0,n-2]
let dlo = lo10[1,n-1] - lo10[0,n-2]
let pulses = mean(dhi gt 0.5) * (n - 1)
let started = mean(dlo gt 0.5) * (n - 1)
let tr = t[1,n-1]
let rises = (dhi gt 0.5) * tr
let falls = (dhi lt -0.5) * tr
let minw = 1
let k = 0
let last_rise = 0
while k lt n - 1
  if rises[k] gt 0
    let last_rise = rises[k]
  end
  if falls[k] gt 0
    if falls[k] - last_rise lt minw
      let minw = falls[k] - last_rise
    end
  end
  let k = k + 1
end
let min_pulse_ns = minw * 1e9
echo "pulses = $&pulses"
echo "pulses_started = $&started"
echo "min_pulse_ns = $&min_pulse_ns"
.endc

.end
