* Binas DAC settling circuit

* Pick the bit cycle, settling window and buffer budget by logic_ns, as the ring bench does
* The supply alone cannot tell slow cold transistors at 1.98 V, whose drivers need the tt window,
* from fast hot ones.
.param corner_ss={logic_ns > 1.35 ? 1 : 0} corner_ff={logic_ns < 0.75 ? 1 : 0}
.param cycle={corner_ss ? 5.8n : corner_ff ? 3.0n : 4.5n}
.param window={corner_ss ? 1.5n : corner_ff ? 1.0n : 1.2n}
.param buffer={corner_ss ? 0.6n : corner_ff ? 0.25n : 0.4n}
.param lsb={2*(vrefp-vrefn)/1024}
.param vin={170.5*lsb}
.param slow=12n second=102n edge=0.1n

* Drive the inputs for code 682, which alternates every decision
vinp vinp_src 0 {vcm+vin/2}
vinn vinn_src 0 {vcm-vin/2}

* Sample twice, once per pass, the first time up to 2 ns before the first move (first, set by
* the deck)
vsample sample 0 pwl(0 {vdd} {first-2n} {vdd} {first-1.8n} 0 78n 0 78.2n {vdd} 100n {vdd} 100.2n 0)
vsampleb sampleb 0 pwl(0 0 {first-2n} 0 {first-1.8n} {vdd} 78n {vdd} 78.2n 0 100n 0 100.2n {vdd})
xswpn vinp sample top_p 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswpp vinp sampleb top_p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswnn vinn sample top_n 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswnp vinn sampleb top_n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Load the top plates with a comparator input device
xloadp 0 top_p 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadn 0 top_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Array and decoupling
xdac top_p top_n botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 0 binas_cdac
xdecap vrefp vrefn vcm vdd 0 binas_decap

* Meter the driver supply
vmeter vdd vdd_driver 0

* Drivers, one for both plates of each bit
xd8 up8 dn8 botp8 botn8 vrefp vrefn vcm vdd_driver 0 binas_driver units=16
xd7 up7 dn7 botp7 botn7 vrefp vrefn vcm vdd_driver 0 binas_driver units=8
xd6 up6 dn6 botp6 botn6 vrefp vrefn vcm vdd_driver 0 binas_driver units=4
xd5 up5 dn5 botp5 botn5 vrefp vrefn vcm vdd_driver 0 binas_driver units=2
xd4 up4 dn4 botp4 botn4 vrefp vrefn vcm vdd_driver 0 binas_driver units=1
xd3 up3 dn3 botp3 botn3 vrefp vrefn vcm vdd_driver 0 binas_driver units=8
xd2 up2 dn2 botp2 botn2 vrefp vrefn vcm vdd_driver 0 binas_driver units=4
xd1 up1 dn1 botp1 botn1 vrefp vrefn vcm vdd_driver 0 binas_driver units=2
xd0 up0 dn0 botp0 botn0 vrefp vrefn vcm vdd_driver 0 binas_driver units=1

* Buffer the logic outputs
xbup8 logic_up8 0 0 vdd vdd up8 sky130_fd_sc_hd__buf_2
xbdn8 logic_dn8 0 0 vdd vdd dn8 sky130_fd_sc_hd__buf_2
xbup7 logic_up7 0 0 vdd vdd up7 sky130_fd_sc_hd__buf_2
xbdn7 logic_dn7 0 0 vdd vdd dn7 sky130_fd_sc_hd__buf_2
xbup6 logic_up6 0 0 vdd vdd up6 sky130_fd_sc_hd__buf_2
xbdn6 logic_dn6 0 0 vdd vdd dn6 sky130_fd_sc_hd__buf_2
xbup5 logic_up5 0 0 vdd vdd up5 sky130_fd_sc_hd__buf_2
xbdn5 logic_dn5 0 0 vdd vdd dn5 sky130_fd_sc_hd__buf_2
xbup4 logic_up4 0 0 vdd vdd up4 sky130_fd_sc_hd__buf_2
xbdn4 logic_dn4 0 0 vdd vdd dn4 sky130_fd_sc_hd__buf_2
xbup3 logic_up3 0 0 vdd vdd up3 sky130_fd_sc_hd__buf_2
xbdn3 logic_dn3 0 0 vdd vdd dn3 sky130_fd_sc_hd__buf_2
xbup2 logic_up2 0 0 vdd vdd up2 sky130_fd_sc_hd__buf_2
xbdn2 logic_dn2 0 0 vdd vdd dn2 sky130_fd_sc_hd__buf_2
xbup1 logic_up1 0 0 vdd vdd up1 sky130_fd_sc_hd__buf_2
xbdn1 logic_dn1 0 0 vdd vdd dn1 sky130_fd_sc_hd__buf_2
xbup0 logic_up0 0 0 vdd vdd up0 sky130_fd_sc_hd__buf_2
xbdn0 logic_dn0 0 0 vdd vdd dn0 sky130_fd_sc_hd__buf_2

* Move one bit a cycle, opposite to the move before, fast then slow
vdn8 logic_dn8 0 pwl(0 0 {first+0*cycle-edge/2} 0 {first+0*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+0*slow-edge/2} 0 {second+0*slow+edge/2} {vdd})
vup8 logic_up8 0 0
vup7 logic_up7 0 pwl(0 0 {first+1*cycle-edge/2} 0 {first+1*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+1*slow-edge/2} 0 {second+1*slow+edge/2} {vdd})
vdn7 logic_dn7 0 0
vdn6 logic_dn6 0 pwl(0 0 {first+2*cycle-edge/2} 0 {first+2*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+2*slow-edge/2} 0 {second+2*slow+edge/2} {vdd})
vup6 logic_up6 0 0
vup5 logic_up5 0 pwl(0 0 {first+3*cycle-edge/2} 0 {first+3*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+3*slow-edge/2} 0 {second+3*slow+edge/2} {vdd})
vdn5 logic_dn5 0 0
vdn4 logic_dn4 0 pwl(0 0 {first+4*cycle-edge/2} 0 {first+4*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+4*slow-edge/2} 0 {second+4*slow+edge/2} {vdd})
vup4 logic_up4 0 0
vup3 logic_up3 0 pwl(0 0 {first+5*cycle-edge/2} 0 {first+5*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+5*slow-edge/2} 0 {second+5*slow+edge/2} {vdd})
vdn3 logic_dn3 0 0
vdn2 logic_dn2 0 pwl(0 0 {first+6*cycle-edge/2} 0 {first+6*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+6*slow-edge/2} 0 {second+6*slow+edge/2} {vdd})
vup2 logic_up2 0 0
vup1 logic_up1 0 pwl(0 0 {first+7*cycle-edge/2} 0 {first+7*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+7*slow-edge/2} 0 {second+7*slow+edge/2} {vdd})
vdn1 logic_dn1 0 0
vdn0 logic_dn0 0 pwl(0 0 {first+8*cycle-edge/2} 0 {first+8*cycle+edge/2} {vdd} 76n {vdd} 76.1n 0 {second+8*slow-edge/2} 0 {second+8*slow+edge/2} {vdd})
vup0 logic_up0 0 0

* Start the bridge nodes at VCM, as a reset would leave them
.ic v(xdac.lsb_p)={vcm} v(xdac.lsb_n)={vcm}
