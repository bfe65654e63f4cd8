* Binas DC staircase
.include converter.spice
.include ../spice/binas_logic_cosim.spice
.param spd=1

* Set 16 levels, six of them one LSB either side of codes 256, 512 and 768
.param level1=-0.7000000 level2=-0.6200000 level3=-0.5000000 level4=-0.4015625 level5=-0.3984375 level6=-0.3000000 level7=-0.1700000 level8=-0.0800000
.param level9=-0.0015625 level10=0.0015625 level11=0.0900000 level12=0.2100000 level13=0.3984375 level14=0.4015625 level15=0.5500000 level16=0.7000000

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

.tran {period/200} {clk_delay+17*period+track_ns*1n+1n} 0 {step_cap}

.include waves.spice
.end
