* Binas DC staircase input: 16 levels, one a conversion after one warm-up

* Set 16 levels at the centres of codes of the converter's own fitted transfer
* Six of them sit on codes 255 and 256, 511 and 512, 767 and 768, so each of the transitions into
* 256, 512 and 768 has a level half an LSB below and above it, and no level lies on a transition.
.include transfer_fit.spice
.param level1={(90-511.5-fit_offset)*lsb/fit_gain}
.param level2={(150-511.5-fit_offset)*lsb/fit_gain}
.param level3={(210-511.5-fit_offset)*lsb/fit_gain}
.param level4={(255-511.5-fit_offset)*lsb/fit_gain}
.param level5={(256-511.5-fit_offset)*lsb/fit_gain}
.param level6={(330-511.5-fit_offset)*lsb/fit_gain}
.param level7={(420-511.5-fit_offset)*lsb/fit_gain}
.param level8={(511-511.5-fit_offset)*lsb/fit_gain}
.param level9={(512-511.5-fit_offset)*lsb/fit_gain}
.param level10={(600-511.5-fit_offset)*lsb/fit_gain}
.param level11={(680-511.5-fit_offset)*lsb/fit_gain}
.param level12={(767-511.5-fit_offset)*lsb/fit_gain}
.param level13={(768-511.5-fit_offset)*lsb/fit_gain}
.param level14={(840-511.5-fit_offset)*lsb/fit_gain}
.param level15={(900-511.5-fit_offset)*lsb/fit_gain}
.param level16={(935-511.5-fit_offset)*lsb/fit_gain}

* Step the input at each track start, after one warm-up conversion
vinp vinp_src 0 pwl(0 {vcm+level1/2}
+ {clk_delay+2*period} {vcm+level1/2} {clk_delay+2*period+1n} {vcm+level2/2}
+ {clk_delay+3*period} {vcm+level2/2} {clk_delay+3*period+1n} {vcm+level3/2}
+ {clk_delay+4*period} {vcm+level3/2} {clk_delay+4*period+1n} {vcm+level4/2}
+ {clk_delay+5*period} {vcm+level4/2} {clk_delay+5*period+1n} {vcm+level5/2}
+ {clk_delay+6*period} {vcm+level5/2} {clk_delay+6*period+1n} {vcm+level6/2}
+ {clk_delay+7*period} {vcm+level6/2} {clk_delay+7*period+1n} {vcm+level7/2}
+ {clk_delay+8*period} {vcm+level7/2} {clk_delay+8*period+1n} {vcm+level8/2}
+ {clk_delay+9*period} {vcm+level8/2} {clk_delay+9*period+1n} {vcm+level9/2}
+ {clk_delay+10*period} {vcm+level9/2} {clk_delay+10*period+1n} {vcm+level10/2}
+ {clk_delay+11*period} {vcm+level10/2} {clk_delay+11*period+1n} {vcm+level11/2}
+ {clk_delay+12*period} {vcm+level11/2} {clk_delay+12*period+1n} {vcm+level12/2}
+ {clk_delay+13*period} {vcm+level12/2} {clk_delay+13*period+1n} {vcm+level13/2}
+ {clk_delay+14*period} {vcm+level13/2} {clk_delay+14*period+1n} {vcm+level14/2}
+ {clk_delay+15*period} {vcm+level14/2} {clk_delay+15*period+1n} {vcm+level15/2}
+ {clk_delay+16*period} {vcm+level15/2} {clk_delay+16*period+1n} {vcm+level16/2}
+ )
vinn vinn_src 0 pwl(0 {vcm-level1/2}
+ {clk_delay+2*period} {vcm-level1/2} {clk_delay+2*period+1n} {vcm-level2/2}
+ {clk_delay+3*period} {vcm-level2/2} {clk_delay+3*period+1n} {vcm-level3/2}
+ {clk_delay+4*period} {vcm-level3/2} {clk_delay+4*period+1n} {vcm-level4/2}
+ {clk_delay+5*period} {vcm-level4/2} {clk_delay+5*period+1n} {vcm-level5/2}
+ {clk_delay+6*period} {vcm-level5/2} {clk_delay+6*period+1n} {vcm-level6/2}
+ {clk_delay+7*period} {vcm-level6/2} {clk_delay+7*period+1n} {vcm-level7/2}
+ {clk_delay+8*period} {vcm-level7/2} {clk_delay+8*period+1n} {vcm-level8/2}
+ {clk_delay+9*period} {vcm-level8/2} {clk_delay+9*period+1n} {vcm-level9/2}
+ {clk_delay+10*period} {vcm-level9/2} {clk_delay+10*period+1n} {vcm-level10/2}
+ {clk_delay+11*period} {vcm-level10/2} {clk_delay+11*period+1n} {vcm-level11/2}
+ {clk_delay+12*period} {vcm-level11/2} {clk_delay+12*period+1n} {vcm-level12/2}
+ {clk_delay+13*period} {vcm-level12/2} {clk_delay+13*period+1n} {vcm-level13/2}
+ {clk_delay+14*period} {vcm-level13/2} {clk_delay+14*period+1n} {vcm-level14/2}
+ {clk_delay+15*period} {vcm-level14/2} {clk_delay+15*period+1n} {vcm-level15/2}
+ {clk_delay+16*period} {vcm-level15/2} {clk_delay+16*period+1n} {vcm-level16/2}
+ )
