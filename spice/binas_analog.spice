* Binas analog core
.subckt binas_analog vinp vinn clk en spd vrefp vrefn vcm up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last track outp outn ready vdd vss

* Derive track phases and ring enable
xclock clk en stop ready last track trackb ring_en vdd vss binas_clock

* Sample on the top plates
xsample_p vinp top_p track trackb vdd vss binas_bootstrap
xsample_n vinn top_n track trackb vdd vss binas_bootstrap

* Split capacitor arrays
xcdac top_p top_n botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0 botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss binas_cdac

* Drive both bottom plates of each bit, P down and N up on dn
xdrive8 up8 dn8 botp8 botn8 vrefp vrefn vcm vdd vss binas_driver units=16
xdrive7 up7 dn7 botp7 botn7 vrefp vrefn vcm vdd vss binas_driver units=8
xdrive6 up6 dn6 botp6 botn6 vrefp vrefn vcm vdd vss binas_driver units=4
xdrive5 up5 dn5 botp5 botn5 vrefp vrefn vcm vdd vss binas_driver units=2
xdrive4 up4 dn4 botp4 botn4 vrefp vrefn vcm vdd vss binas_driver units=1
xdrive3 up3 dn3 botp3 botn3 vrefp vrefn vcm vdd vss binas_driver units=8
xdrive2 up2 dn2 botp2 botn2 vrefp vrefn vcm vdd vss binas_driver units=4
xdrive1 up1 dn1 botp1 botn1 vrefp vrefn vcm vdd vss binas_driver units=2
xdrive0 up0 dn0 botp0 botn0 vrefp vrefn vcm vdd vss binas_driver units=1

* Compare the top plates
xcompare top_p top_n ring_clk outp outn ready vdd vss binas_comparator

* Time the bit cycles
xring ring_en spd ready ring_clk vdd vss binas_ring

* Decouple references and supply
xdecap vrefp vrefn vcm vdd vss binas_decap
* Estimate the long routes
ctrack_route track vss 10f  $ estimate, clock block to both switches and the logic
ctrackb_route trackb vss 10f  $ estimate, clock block to both switches
cring_route ring_clk vss 10f  $ estimate, ring to comparator
coutp_route outp vss 5f  $ estimate, comparator to logic
coutn_route outn vss 5f  $ estimate, comparator to logic
cready_route ready vss 5f  $ estimate, comparator to logic, ring and clock block
clast_route last vss 5f  $ estimate, logic to the clock block
cup8_route up8 vss 5f  $ estimate, logic to the driver row
cup7_route up7 vss 5f  $ estimate, logic to the driver row
cup6_route up6 vss 5f  $ estimate, logic to the driver row
cup5_route up5 vss 5f  $ estimate, logic to the driver row
cup4_route up4 vss 5f  $ estimate, logic to the driver row
cup3_route up3 vss 5f  $ estimate, logic to the driver row
cup2_route up2 vss 5f  $ estimate, logic to the driver row
cup1_route up1 vss 5f  $ estimate, logic to the driver row
cup0_route up0 vss 5f  $ estimate, logic to the driver row
cdn8_route dn8 vss 5f  $ estimate, logic to the driver row
cdn7_route dn7 vss 5f  $ estimate, logic to the driver row
cdn6_route dn6 vss 5f  $ estimate, logic to the driver row
cdn5_route dn5 vss 5f  $ estimate, logic to the driver row
cdn4_route dn4 vss 5f  $ estimate, logic to the driver row
cdn3_route dn3 vss 5f  $ estimate, logic to the driver row
cdn2_route dn2 vss 5f  $ estimate, logic to the driver row
cdn1_route dn1 vss 5f  $ estimate, logic to the driver row
cdn0_route dn0 vss 5f  $ estimate, logic to the driver row
.ends
