* Binas converter waveforms for the code reader

* Keep only what the code reader needs
.save v(clk) v(done) v(vinp) v(vinn) v(xadc.ready) v(xadc.xanalog.ring_clk)
+ v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xadc.up8) v(xadc.up7) v(xadc.up6) v(xadc.up5) v(xadc.up4) v(xadc.up3) v(xadc.up2) v(xadc.up1) v(xadc.up0)
+ v(xadc.dn8) v(xadc.dn7) v(xadc.dn6) v(xadc.dn5) v(xadc.dn4) v(xadc.dn3) v(xadc.dn2) v(xadc.dn1) v(xadc.dn0)

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(vinp) - v(vinn)
let ring = v(xadc.xanalog.ring_clk)
let ready = v(xadc.ready)
let up8 = v(xadc.up8)
let dn8 = v(xadc.dn8)

* Take the lower of up and dn on every bit, then the highest of those
let overlap = 0 * time
let both = (v(xadc.up8) + v(xadc.dn8) - abs(v(xadc.up8) - v(xadc.dn8))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up7) + v(xadc.dn7) - abs(v(xadc.up7) - v(xadc.dn7))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up6) + v(xadc.dn6) - abs(v(xadc.up6) - v(xadc.dn6))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up5) + v(xadc.dn5) - abs(v(xadc.up5) - v(xadc.dn5))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up4) + v(xadc.dn4) - abs(v(xadc.up4) - v(xadc.dn4))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up3) + v(xadc.dn3) - abs(v(xadc.up3) - v(xadc.dn3))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up2) + v(xadc.dn2) - abs(v(xadc.up2) - v(xadc.dn2))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up1) + v(xadc.dn1) - abs(v(xadc.up1) - v(xadc.dn1))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2
let both = (v(xadc.up0) + v(xadc.dn0) - abs(v(xadc.up0) - v(xadc.dn0))) / 2
let overlap = (overlap + both + abs(overlap - both)) / 2

wrdata waves.txt v(clk) v(done) ready ring vin up8 dn8 overlap v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
