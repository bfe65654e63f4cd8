* Binas late-decision capture, logic as extracted kit cells

* Set fast mode for the fixture clock, since no row sets spd here
.param spd=1
.include fixture.spice
.include ../build/logic/binas_logic_gates.spice

* Hold one residue for each conversion, small ones first
* Each level is set at the CLK rise before its conversion, so it settles through the track phase.
* Kickback moves a few-uV residue by more than itself between decisions, so each small residue
* gives decisions of both signs.
.param r1=5u r2=-14u r3=50u r4=-0.3
.param conversions=4
vinp vinp_src 0 pwl(0 {vcm+r1/2}
+ {clk_delay+1*period} {vcm+r1/2} {clk_delay+1*period+edge} {vcm+r2/2}
+ {clk_delay+2*period} {vcm+r2/2} {clk_delay+2*period+edge} {vcm+r3/2}
+ {clk_delay+3*period} {vcm+r3/2} {clk_delay+3*period+edge} {vcm+r4/2})
vinn vinn_src 0 pwl(0 {vcm-r1/2}
+ {clk_delay+1*period} {vcm-r1/2} {clk_delay+1*period+edge} {vcm-r2/2}
+ {clk_delay+2*period} {vcm-r2/2} {clk_delay+2*period+edge} {vcm-r3/2}
+ {clk_delay+3*period} {vcm-r3/2} {clk_delay+3*period+edge} {vcm-r4/2})

* Hold each comparator input on a top-plate sized capacitor behind a poly resistor
xrp vinp inp vss sky130_fd_pr__res_high_po_0p35 l=1.75
xrn vinn inn vss sky130_fd_pr__res_high_po_0p35 l=1.75
xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
xcn inn vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3
vss vss 0 0
vhalf half_vdd 0 {vdd/2}

* Bit-cycle blocks and the logic
xclock clk en stop ready last track trackb ring_en vdd vss binas_clock
xring ring_en spd ready ring_clk vdd vss binas_ring
xcompare inp inn ring_clk outp outn ready vdd vss binas_comparator
xlogic track en outp outn ready up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last done
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss binas_logic

* Estimate the loads left out
ctrack track vss 40f  $ estimate, both bootstraps and their route
ctrackb trackb vss 40f  $ estimate, both bootstraps and their route
cring ring_clk vss 10f  $ estimate, ring to comparator
coutp outp vss 5f  $ estimate, comparator to logic
coutn outn vss 5f  $ estimate, comparator to logic
cready ready vss 5f  $ estimate, comparator to logic, ring and clock block
clast last vss 5f  $ estimate, logic to the clock block
cup8 up8 vss 30f  $ estimate, bit-8 decode and route
cdn8 dn8 vss 30f  $ estimate, bit-8 decode and route
cup7 up7 vss 15f  $ estimate, decode and route
cdn7 dn7 vss 15f  $ estimate, decode and route
cup6 up6 vss 10f  $ estimate, decode and route
cdn6 dn6 vss 10f  $ estimate, decode and route
cup5 up5 vss 10f  $ estimate, decode and route
cdn5 dn5 vss 10f  $ estimate, decode and route
cup4 up4 vss 10f  $ estimate, decode and route
cdn4 dn4 vss 10f  $ estimate, decode and route
cup3 up3 vss 15f  $ estimate, decode and route
cdn3 dn3 vss 15f  $ estimate, decode and route
cup2 up2 vss 10f  $ estimate, decode and route
cdn2 dn2 vss 10f  $ estimate, decode and route
cup1 up1 vss 10f  $ estimate, decode and route
cdn1 dn1 vss 10f  $ estimate, decode and route
cup0 up0 vss 10f  $ estimate, decode and route
cdn0 dn0 vss 10f  $ estimate, decode and route
cd9 d9 vss 10f
cd8 d8 vss 10f
cd7 d7 vss 10f
cd6 d6 vss 10f
cd5 d5 vss 10f
cd4 d4 vss 10f
cd3 d3 vss 10f
cd2 d2 vss 10f
cd1 d1 vss 10f
cd0 d0 vss 10f
cdone done vss 10f

* Solve with KLU at trtol 1, so that no time step runs through a regeneration (start-up deck)
.option klu trtol=1
.tran 0.1n {clk_delay+conversions*period+1n} 0 0.5n
.save v(clk) v(ready) v(ring_clk) v(done) v(half_vdd)
+ v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xlogic.outp_core) v(xlogic.outn_core) v(xlogic.ng_bit_9__gate_gated) v(xlogic.ng_bit_8__gate_gated)
+ v(xlogic.ng_bit_7__gate_gated) v(xlogic.ng_bit_6__gate_gated) v(xlogic.ng_bit_5__gate_gated)
+ v(xlogic.ng_bit_4__gate_gated) v(xlogic.ng_bit_3__gate_gated) v(xlogic.ng_bit_2__gate_gated)
+ v(xlogic.ng_bit_1__gate_gated) v(xlogic.ng_bit_0__gate_gated)

.control
run
let half = v(half_vdd)[0]
let t = time
let n = length(t)

* Bits at VCM and bits with both controls, at every time point
let left = (v(up8) lt half) * (v(dn8) lt half) + (v(up7) lt half) * (v(dn7) lt half) + (v(up6) lt half) * (v(dn6) lt half)
let left = left + (v(up5) lt half) * (v(dn5) lt half) + (v(up4) lt half) * (v(dn4) lt half) + (v(up3) lt half) * (v(dn3) lt half)
let left = left + (v(up2) lt half) * (v(dn2) lt half) + (v(up1) lt half) * (v(dn1) lt half) + (v(up0) lt half) * (v(dn0) lt half)
let both = (v(up8) gt half) * (v(dn8) gt half) + (v(up7) gt half) * (v(dn7) gt half) + (v(up6) gt half) * (v(dn6) gt half)
let both = both + (v(up5) gt half) * (v(dn5) gt half) + (v(up4) gt half) * (v(dn4) gt half) + (v(up3) gt half) * (v(dn3) gt half)
let both = both + (v(up2) gt half) * (v(dn2) gt half) + (v(up1) gt half) * (v(dn1) gt half) + (v(up0) gt half) * (v(dn0) gt half)
let ones = (v(d9) gt half) + (v(d8) gt half) + (v(d7) gt half) + (v(d6) gt half) + (v(d5) gt half)
let ones = ones + (v(d4) gt half) + (v(d3) gt half) + (v(d2) gt half) + (v(d1) gt half) + (v(d0) gt half)

* Rising edges of the ring clock and of ready
let ring_hi = v(ring_clk) gt half
let ready_hi = v(ready) gt half
let tr = t[1,n-1]
let ring_rise = (ring_hi[1,n-1] - ring_hi[0,n-2]) gt 0.5
let ready_rise = (ready_hi[1,n-1] - ready_hi[0,n-2]) gt 0.5

* Read each conversion just before CLK rises
let bits_left = 0
let bits_both = 0
let completed = 0
let pulses_min = 99
let pulses_max = 0
let k = 1
while k le 4
  let next = k + 1
  meas tran t_start when v(clk)=$&half fall=$&k
  meas tran t_end when v(clk)=$&half rise=$&next
  let probe = t_end - 0.3e-9
  meas tran left_end find left at=$&probe
  meas tran both_max max both from=$&t_start to=$&t_end
  meas tran ones_end find ones at=$&probe
  meas tran done_end find v(done) at=$&probe
  let bits_left = bits_left + left_end
  let bits_both = bits_both + both_max
  if done_end gt half
    let completed = completed + 1
  end
  let inside = (tr gt t_start) * (tr lt t_end)
  let count = mean(ring_rise * inside) * (n - 1)
  if count lt pulses_min
    let pulses_min = count
  end
  if count gt pulses_max
    let pulses_max = count
  end
  echo "capture: conversion $&k, $&left_end bits at VCM, $&count ring pulses, $&ones_end ones"
  let k = k + 1
end

* Shortest high and low of ready, and the setup of each capture, from the first conversion on
* The decision flip-flops see outp or outn, then the gated copy of ready that clocks them. D9's
* gate idles low and rises to capture. The gates of D8 to D0 idle high, fall to open their bit and
* rise to capture, so their sum less eight high levels rises once for each of their captures.
meas tran t_first when v(clk)=$&half fall=1
let readies = mean(ready_rise * (tr gt t_first)) * (n - 1)
let data = v(xlogic.outp_core) + v(xlogic.outn_core)
let first = v(xlogic.ng_bit_9__gate_gated)
let others = v(xlogic.ng_bit_8__gate_gated) + v(xlogic.ng_bit_7__gate_gated) + v(xlogic.ng_bit_6__gate_gated)
let others = others + v(xlogic.ng_bit_5__gate_gated) + v(xlogic.ng_bit_4__gate_gated) + v(xlogic.ng_bit_3__gate_gated)
let others = others + v(xlogic.ng_bit_2__gate_gated) + v(xlogic.ng_bit_1__gate_gated) + v(xlogic.ng_bit_0__gate_gated)
let others = others - 16 * half
let captures_first = mean((((first[1,n-1] gt half) - (first[0,n-2] gt half)) gt 0.5) * (tr gt t_first)) * (n - 1)
let captures_others = mean((((others[1,n-1] gt half) - (others[0,n-2] gt half)) gt 0.5) * (tr gt t_first)) * (n - 1)
let captures = captures_first + captures_others
let high_min = 1
let low_min = 1
let setup_min = 1
let j = 1
while j le readies
  meas tran rise_at when v(ready)=$&half rise=$&j td=$&t_first
  meas tran fall_at when v(ready)=$&half fall=$&j td=$&t_first
  if fall_at - rise_at lt high_min
    let high_min = fall_at - rise_at
  end
  if j gt 1
    if rise_at - last_fall lt low_min
      let low_min = rise_at - last_fall
    end
  end
  let last_fall = fall_at
  let j = j + 1
end
* Each capture's decision is the rise of outp or outn in the nanosecond before its clock
let j = 1
while j le captures_first
  meas tran clock_at when first=$&half rise=$&j td=$&t_first
  let from = clock_at - 1e-9
  meas tran data_at when data=$&half rise=1 td=$&from
  if clock_at - data_at lt setup_min
    let setup_min = clock_at - data_at
  end
  let j = j + 1
end
let j = 1
while j le captures_others
  meas tran clock_at when others=$&half rise=$&j td=$&t_first
  let from = clock_at - 1e-9
  meas tran data_at when data=$&half rise=1 td=$&from
  if clock_at - data_at lt setup_min
    let setup_min = clock_at - data_at
  end
  let j = j + 1
end

let ready_high_min_ns = high_min * 1e9
let ready_low_min_ns = low_min * 1e9
let capture_setup_min_ns = setup_min * 1e9
echo "bits_left_vcm = $&bits_left"
echo "bits_both_driven = $&bits_both"
echo "conversions_completed = $&completed"
echo "ring_pulses_min = $&pulses_min"
echo "ring_pulses_max = $&pulses_max"
echo "ready_pulses = $&readies"
echo "ready_high_min_ns = $&ready_high_min_ns"
echo "ready_low_min_ns = $&ready_low_min_ns"
echo "captures = $&captures"
echo "capture_setup_min_ns = $&capture_setup_min_ns"
.endc

.end
