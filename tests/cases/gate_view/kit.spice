* A two-transistor buffer in the kit's plain style: no junction areas, sizes in u
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
.ends
