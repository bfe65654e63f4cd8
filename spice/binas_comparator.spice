* Binas StrongARM comparator

.subckt binas_comparator inp inn clk outp outn ready vdd vss

* Switch the tail
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the pair sees nearly all of vcm and ff_hot decides in 0.5 ns

* Sense the inputs
XMinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 2.4 um2 keeps offset sigma near 3 mV with a third of the gate load on the top plate
XMinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XMinp

* Load the integrating nodes
XCxp xp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 18 fF, brings the node to about 40 fF for the noise budget
XCxn xn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ matched to XCxp

* Regenerate
XMlnp lp ln xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ long enough that its offset divided by the pair gain stays near 2 mV
XMlnn ln lp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMlnp
XMlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same area as the latch nmos
XMlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matched to XMlpp

* Reset all four internal nodes to vdd
XMrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets within the low phase at ss_cold
XMrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMrlp
XMrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMrlp
XMrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMrlp

* Latch the outputs in cross-coupled NOR gates
XMop1 op1 lp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up, low threshold rejects the common-mode dip
XMop2 outp outn op1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pull-up
XMop3 outp lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ small load on the latch node
XMop4 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds outp low once outn wins
XMon1 on1 ln vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ mirror of XMop1
XMon2 outn outp on1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ mirror of XMop2
XMon3 outn ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mirror of XMop3
XMon4 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ mirror of XMop4

* Raise ready from either output
XMrd1 rd1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pull-up of the ready NOR
XMrd2 readyb outn rd1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pull-up of the ready NOR
XMrd3 readyb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, so ready trails the outputs by 50 ps at ff_hot
XMrd4 readyb outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, so ready trails the outputs by 50 ps at ff_hot
XMrd5 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives one buf_1 input
XMrd6 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives one buf_1 input

.ends binas_comparator
