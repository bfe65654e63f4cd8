* Binas converter
.subckt binas_adc vinp vinn clk en spd vrefp vrefn vcm d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vss

* Analog core
xanalog vinp vinn clk en spd vrefp vrefn vcm up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last track outp outn ready vdd vss binas_analog

* SAR logic
xlogic track en outp outn ready up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss binas_logic
.ends
