* Binas bootstrapped sampling switch

.subckt binas_bootstrap in out track trackb vdd vss

* Sampling switch
XMsw in gate out vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt for overdrive at 1.2 V in, 8 um keeps Ron near 110 ohm at ss_cold

* Boost capacitor, top plate on the boosted node
XCboost top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ about 290 fF, about 10x the gate net load
Ctop_est top vss 12f  $ estimate: n-wells of the three boosted PMOS and wiring
Cbottom_est bottom vss 8f  $ estimate: met3 bottom plate and wiring
Cgate_est gate vss 3f  $ estimate: gate wiring
XCgate_load gate vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ about 20 fF, halves the dip that trackb and pgate couple onto the floating gate, costs 25 ohm of Ron

* Precharge the capacitor during hold
XMcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ refills the capacitor well within the 75 ns hold
XMbottom bottom late vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ holds the bottom plate near ground against the gate charging current

* Release the bottom plate after the boost starts
XMslow_p slow trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak, sets the release delay with the load below; short, so little of trackb couples in
XMslow_load vss slow vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ gate load, also damps the kick from trackb
XMslow_n slow trackb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ quick reset as the gate falls
XMlate_p late slow vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ grounds the bottom plate before the gate falls at turn-off
XMlate_n late slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ releases the reset device

* Connect the capacitor across gate and input
XMtop top pgate gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sets the gate rise, slow enough for the bottom reset to hold
XMinput in gate bottom vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ charges the bottom plate from the input

* Drive the gate of the top switch
XMpgate_up pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ turns the top switch off before the gate falls
XMpgate_start pgate track bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ starts the boost gently, so the bottom plate stays at ground
XMpgate_hold pgate gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the top switch on at high input
XMpgate_load vss pgate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 17 fF, damps the kick from track while pgate sits at vdd

* Discharge the gate through a cascode
XMcascode gate vdd mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ keeps the boosted gate off the lower device, twice its width so mid follows the gate down
XMgate_off mid trackb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58  $ sets the turn-off time, slow enough for the top plate to follow
XMmid_load vdd mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ inverted while mid rests at 0, damps the kick from trackb

* Decouple the local supply
* The bench feeds VDD through 1 nH with no other decoupling, and at 1.98 V any bounce above
* the rail counts against the pair rule, so the boost driver carries its own damped decap.
xrdec vdd vdec sky130_fd_pr__res_generic_po w=10 l=4  $ about 20 ohm, damps 4 pF against the package
XMdec vss vdec vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=19  $ about 4 pF in inversion, m= is harmless on a decap

.ends binas_bootstrap
