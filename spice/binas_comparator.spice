* Binas StrongARM comparator

.subckt binas_comparator inp inn clk outp outn ready vdd vss

* Switch the tail
XMtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, so the pair sees nearly all of vcm and ff_hot decides in 0.5 ns

* Sense the inputs
XMinp xp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 2.4 um2 keeps offset sigma near 3.7 mV, and the short channel gives the gm that holds noise near 0.3 mV at 85 C
XMinn xn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ matched to XMinp

* Push back the clock's common-mode kick
* The tail's fall pulls both top plates down through the pair's gate capacitance, by 15, 11 and
* 8 mV at ff_hot, tt and ss_cold. The bottom plates held by NMOS to VREFN and by PMOS to VREFP
* take that kick unequally, so it turns into a differential error that follows the code (up to
* 0.3 LSB at ff_hot over the integration window). A capacitor from the clock to each input lifts
* both plates as the tail falls.
XCkp inp clk sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75  $ 6 to 9 fF over the corners by the kit's MIM formula; 1.5 um left part of the kick at ff_hot, 2 um raised the error at ss_cold (design notes)
XCkn inn clk sky130_fd_pr__cap_mim_m3_1 w=1.75 l=1.75  $ matched to XCkp

* Load the integrating nodes
XCxp xp vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ 18 fF, brings the node to about 40 fF for the noise budget
XCxn xn vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ matched to XCxp

* Regenerate
XMlnp lp ln xp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ area for an offset near 2 mV after the pair gain, short for a fast split
XMlnn ln lp xn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XMlnp
XMlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same area as the latch nmos, short for a fast split
XMlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to XMlpp

* Reset all four internal nodes to vdd
XMrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ resets within the low phase at ss_cold
XMrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMrlp
XMrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMrlp
XMrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMrlp

* Sense the split of the latch nodes
* Each sense device has its gate on one latch node and its source on the other, so it conducts only
* once the two have split by a threshold. Through the common-mode dip both stay off and the
* precharged nodes hold, so the losing output never rises.
XMsp outpb ln lp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ lvt to act at a smaller split, wider only loads the latch
XMsn outnb lp ln vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matched to XMsp

* Precharge the sense nodes with ring_clk low, and keep the loser high
XMpp outpb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, a whole low phase to charge a few fF
XMpn outnb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMkp outpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper, the sense device overrides it
XMkn outnb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper

* Drive the outputs
XMop outp outpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives the two kit buffers that the routed logic puts on the decision, and their route
XMopn outp outpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ high trip point, so outp rises early on the falling sense node
XMon outn outnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ matched to XMop
XMonn outn outnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ matched to XMopn

* Raise ready from either sense node, four stages behind the outputs
* ready clocks the logic's decision flip-flops through one gate each, while each decision reaches
* their D through a kit buffer shared with other flip-flops. So ready trails outp and outn by the
* flip-flop's setup time plus what the buffer takes over the gate, and two more inverters give that
* capture a margin at every corner (start-up bench, row startup_capture_slack).
XMrd1 early outpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ light, drives one inverter
XMrd2 early outnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ as XMrd1
XMrd3 early outpb rd1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair, falls in the reset
XMrd4 rd1 outnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ series pair
XMrd9 late1 early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ capture margin stage, light, drives one inverter
XMrd10 late1 early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ capture margin stage, as XMrd9
XMrd11 late2 late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ capture margin stage, drives the delay stage in a fanout of 2
XMrd12 late2 late1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ capture margin stage, as XMrd11
XMrd5 readyb late2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ delay stage, sized to drive the output stage in a fanout of 6
XMrd6 readyb late2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ delay stage, as XMrd5
XMrd7 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ drives the logic's eleven clock gates directly, and the ring and clock block, timed in the logic's constraints as inv_12
XMrd8 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ as XMrd7, timed as inv_8 (N 5.2 um)

.ends binas_comparator
