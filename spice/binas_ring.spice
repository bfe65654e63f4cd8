* Binas ring oscillator

.subckt binas_ring enable spd ready clk vdd vss

* Buffer the mode pin
XMspdinvp spdb spd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum drive, static input
XMspdinvn spdb spd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum drive, static input
XMspdbufp spdon spdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives four starve gates, hvt to cut idle leakage
XMspdbufn spdon spdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ drives four starve gates

* Latch enable, set at once, cleared only in the stop window
* The window is fb low and n2 low, which closes two stages before fb rises again, so a cleared
* enable never cuts a clk pulse short.
XMeninvp enb enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast set path
XMeninvn enb enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ fast set path
XMwinp1 win1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pull-up of the window NOR
XMwinp2 win n2 win1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pull-up of the window NOR
XMwinn1 win fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMwinn2 win n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum
XMset run enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ overrides the keeper in one gate delay
XMclr1 run enb clr1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clear stack, overrides the keeper
XMclr2 clr1 win vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ clear stack, overrides the keeper
XMkfp runb run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeper forward inverter
XMkfn runb run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ keeper forward inverter
XMkbp run runb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper feedback
XMkbn run runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak keeper feedback

* Delay ready by two starved stages, so the wait tracks the ring's own corner
XMrdinvp readyb ready vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum load on the comparator
XMrdinvn readyb ready vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum load on the comparator
XMswap readyd1 readyb spa vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of a delay stage
XMswan readyd1 readyb sna vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of a delay stage
XMpsa spa vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMpfa spa spdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMnsa sna vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMnfa sna spdon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMloada vss readyd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.65 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of a delay stage
XMswbp readydb readyd1 spb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of a delay stage
XMswbn readydb readyd1 snb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ copy of a delay stage
XMpsb spb vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMpfb spb spdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMnsb snb vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMnfb snb spdon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ copy of a delay stage
XMloadb vss readydb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.65 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of a delay stage

* Gate the ring with the latched enable and the delayed ready
* n0 falls (clk rises) on fb high as before. It rises (clk falls) only once fb is low and the
* delayed ready is high; with fb low and the delayed ready low it keeps its state through clk,
* so a late decision stretches the high phase and the reset's low time is never cut.
XMgp1 n0 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unstarved, so clk falls one gate after the stop
XMgp2 gp2 fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair, twice the width of a single pull-up
XMgp3 n0 readydb gp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ series pair
XMgp4 n0 clk gp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds n0 high after clk falls
XMgn1 n0 run gn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair, twice the inverter nmos
XMgn2 gn1 fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ series pair
XMgn3 gn1 readydb gn3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds n0 low while the decision is pending
XMgn4 gn3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds only

* Delay stage 1
XMsw1p n1 n0 sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, the starvers set the delay
XMsw1n n1 n0 sn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch
XMps1 sp1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, about 25 ns a cycle at ss_cold alone
XMpf1 sp1 spdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, 5.8 ns a cycle at ss_cold
XMns1 sn1 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, twice the length for equal rise and fall
XMnf1 sn1 spdon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, sized for equal rise and fall
XMload1 vss n1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.65 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS load, a MIM load would add its own corner to the period

* Delay stage 2
XMsw2p n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, the starvers set the delay
XMsw2n n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch
XMps2 sp2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, about 25 ns a cycle at ss_cold alone
XMpf2 sp2 spdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, 5.8 ns a cycle at ss_cold
XMns2 sn2 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, twice the length for equal rise and fall
XMnf2 sn2 spdon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, sized for equal rise and fall
XMload2 vss n2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.65 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS load, a MIM load would add its own corner to the period

* Delay stage 3
XMsw3p n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, the starvers set the delay
XMsw3n n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch
XMps3 sp3 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, about 25 ns a cycle at ss_cold alone
XMpf3 sp3 spdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, 5.8 ns a cycle at ss_cold
XMns3 sn3 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, twice the length for equal rise and fall
XMnf3 sn3 spdon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, sized for equal rise and fall
XMload3 vss n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.65 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS load, a MIM load would add its own corner to the period

* Delay stage 4
XMsw4p fb n3 sp4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch, the starvers set the delay
XMsw4n fb n3 sn4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ switch
XMps4 sp4 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, about 25 ns a cycle at ss_cold alone
XMpf4 sp4 spdb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.65 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, 5.8 ns a cycle at ss_cold
XMns4 sn4 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always on, twice the length for equal rise and fall
XMnf4 sn4 spdon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ adds the fast current, sized for equal rise and fall
XMload4 vss fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.65 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ MOS load, a MIM load would add its own corner to the period

* Drive the comparator clock
XMclkp clk n0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ drives the comparator tail and resets, hvt to cut idle leakage
XMclkn clk n0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ drives the comparator tail and resets

.ends binas_ring
