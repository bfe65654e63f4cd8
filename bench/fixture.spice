* Binas bench fixture

* Supply and reference levels
.param vdd_dc={vdd} ripple_vpp=0 ripple_hz=2.3e6
.param period={spd > 0.5 ? 100n : 1u} track_ns=25 edge=0.5n clk_delay=10n
.param spd_flip_s=1 spd_back_s=1

* Supply through the package
vvdd vdd_src 0 dc {vdd_dc} sin({vdd_dc} {ripple_vpp/2} {ripple_hz})
lvdd vdd_src vdd_pkg 1n
rvdd vdd_pkg vdd 0.5

* References and common mode through the package
vvrefp vrefp_src 0 dc {vrefp}
lvrefp vrefp_src vrefp_pkg 1n
rvrefp vrefp_pkg vrefp 2
vvrefn vrefn_src 0 dc {vrefn}
lvrefn vrefn_src vrefn_pkg 1n
rvrefn vrefn_pkg vrefn 2
vvcm vcm_src 0 dc {vcm}
lvcm vcm_src vcm_pkg 1n
rvcm vcm_pkg vcm 2

* Clock, high for the track phase
vclk clk_src 0 pulse(0 {vdd} {clk_delay} {edge} {edge} {track_ns*1n-edge} {period})
rclk clk_src clk 50

* Control pins
ven en_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
ren en_src en 50
* SPD holds its level unless a deck sets the times at which it flips and returns
vspd spd_src 0 pwl(0 {spd*vdd} {spd_flip_s} {spd*vdd} {spd_flip_s+edge} {(1-spd)*vdd}
+ {spd_back_s} {(1-spd)*vdd} {spd_back_s+edge} {spd*vdd})
rspd spd_src spd 50

* Inputs, each through 50 ohm
rinp vinp_src vinp 50
rinn vinn_src vinn 50
