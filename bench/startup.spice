* Binas start-up with CLK running: VDD ramps in 100 ns, logic as extracted kit cells
* The whole converter with the gate view of the routed logic. No operating point: every node starts
* at 0 V (uic), and VDD ramps from 0 to its level in 100 ns from 200 ns while CLK runs, so the
* first conversions start from whatever state the ramp leaves. The figures are each conversion's
* code after the ramp and, for every bit of every conversion, the margin from the decision's rise at
* its flip-flops' D to the gated ready edge that clocks them (binas.startup).

* Supply, references and pins
* The sources are those of the bench fixture except VDD, which ramps, and CLK, whose edges fall
* at 25 ns past each 100 ns and which swings to the full supply level from the start, as a clock
* from a domain already powered would, so it drives the unpowered core through 50 ohm during the
* ramp. EN and SPD are tied to VDD through 50 ohm.
.param period=100n track_ns=25 edge=0.5n ramp_at=200n ramp=100n conversions=4
.param stop_s={ramp_at+ramp+(conversions+0.25)*period}
vvdd vdd_src 0 pwl(0 0 {ramp_at} 0 {ramp_at+ramp} {vdd})
lvdd vdd_src vdd_pkg 1n
rvdd vdd_pkg vdd 0.5
vvrefp vrefp_src 0 dc {vrefp}
lvrefp vrefp_src vrefp_pkg 1n
rvrefp vrefp_pkg vrefp 2
vvrefn vrefn_src 0 dc {vrefn}
lvrefn vrefn_src vrefn_pkg 1n
rvrefn vrefn_pkg vrefn 2
vvcm vcm_src 0 dc {vcm}
lvcm vcm_src vcm_pkg 1n
rvcm vcm_pkg vcm 2
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {track_ns*1n-edge} {period})
rclk clk_src clk 50
ren vdd en 50
rspd vdd spd_pin 50

* DC input of 0.3 V differential around VCM, each side through 50 ohm
vinp vinp_src 0 dc {vcm+0.15}
vinn vinn_src 0 dc {vcm-0.15}
rinp vinp_src vinp 50
rinn vinn_src vinn 50

.include ../spice/binas_analog.spice
.include ../build/logic/binas_logic_gates.spice

* Converter, as in binas_adc with the logic as extracted kit cells
xanalog vinp vinn clk en spd_pin vrefp vrefn vcm up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ stop last track outp outn ready vdd 0 binas_analog
xlogic track en outp outn ready up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last done
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 binas_logic

* Start the bridge nodes of the split arrays at VCM
* They have no DC path; every other node starts at 0 V.
.ic v(xanalog.xcdac.lsb_p)={vcm} v(xanalog.xcdac.lsb_n)={vcm}

* Load each output with 10 fF
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f

* The capture nodes of the gate view: each decision flip-flop's clock and data nets
.include ../build/logic/binas_logic_probes.spice

* Solve with KLU, and hold the time step to the comparator's regeneration
* With no XSPICE device in the deck ngspice keeps trtol at 7, which lets one step run through a
* regeneration (about 45 ps an e-fold at tt, design review R12). The trapezoidal rule's growth
* factor turns negative for a step over twice the time constant, so such a step can resolve a
* residue of several mV the wrong way. trtol 1 is what ngspice sets in the co-simulated decks
* (design notes, Start-up bench).
.option klu trtol=1
.tran 0.1n {stop_s} 0 0.2n uic
.save v(vdd) v(clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata startup.txt all
.endc

.end
