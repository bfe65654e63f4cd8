* The same buffer in Magic's style: ports in another order, junction areas, wiring capacitance
.subckt sky130_fd_sc_hd__buf_1 VGND VNB VPB VPWR A X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VPWR A X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.1664 ps=1.8 w=0.64 l=0.15
C0 A X 0.1f
C1 X VNB 0.25f
.ends
