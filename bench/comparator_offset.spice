* Binas comparator offset bench

.param spd=1
.include fixture.spice

* Park the pin inputs
vss vss 0 0
vinp_park vinp_src 0 {vcm}
vinn_park vinn_src 0 {vcm}

* Clock one comparison as the ring does
vck ck_src 0 pulse(0 {vdd} 2n 0.1n 0.1n 3n 6n)
rck ck_src ck_in 50
xckbuf ck_in vss vss vdd vdd ring_clk sky130_fd_sc_hd__buf_2
cwire_clk ring_clk vss 10f  $ estimate, clock route from the ring

* Hold the top plates at vcm plus and minus half of vdiff
.param vdiff=0
vtop_p top_p 0 {vcm+vdiff/2}
vtop_n top_n 0 {vcm-vdiff/2}
xrp top_p inp vss sky130_fd_pr__res_high_po_0p35 l=100
xrn top_n inn vss sky130_fd_pr__res_high_po_0p35 l=100
xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3  $ 0.65 pF top plate
xcn inn vss sky130_fd_pr__cap_mim_m3_1 w=18.3 l=18.3  $ 0.65 pF top plate

* Comparator with kit input cells on its outputs
xdut inp inn ring_clk outp outn ready vdd vss binas_comparator
xlp outp vss vss vdd vdd lp sky130_fd_sc_hd__buf_1
xln outn vss vss vdd vdd ln sky130_fd_sc_hd__buf_1
xlr ready vss vss vdd vdd lr sky130_fd_sc_hd__buf_1

.save v(outp) v(outn) v(ready)

.control
* Keep the search state in the constant plot, which outlives each run
let low = -40m
let high = 40m
let middle = 0
let lead = 0
let lead_low = 0
let lead_high = 0
let step = 0

* Check that both ends of the range decide opposite ways
alterparam vdiff = $&low
reset
tran 5p 5n
meas tran p_low find v(outp) at=4.9n
meas tran n_low find v(outn) at=4.9n
let lead_low = p_low - n_low
destroy all
alterparam vdiff = $&high
reset
tran 5p 5n
meas tran p_high find v(outp) at=4.9n
meas tran n_high find v(outn) at=4.9n
let lead_high = p_high - n_high
destroy all
echo "range: outp leads by $&lead_low V at -40 mV and $&lead_high V at +40 mV"
if lead_low gt 0
  echo "error: the comparator decides high below the search range"
  quit 1
end
if lead_high lt 0
  echo "error: the comparator decides low above the search range"
  quit 1
end

* Bisect on the first decision of a fresh run, 80 mV down to 10 uV
while step lt 13
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
  reset
  tran 5p 5n
  meas tran p_mid find v(outp) at=4.9n
  meas tran n_mid find v(outn) at=4.9n
  let lead = p_mid - n_mid
  destroy all
  if lead gt 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
  echo "step $&step: vdiff $&middle V, outp leads by $&lead V"
end

let offset_mv = (low + high) / 2 * 1e3
echo "offset_mv = $&offset_mv"
.endc

.end
