* Binas split capacitor DAC

.subckt binas_cdac top_p top_n botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 vss

* Units are 3 x 3 um, about 20 fF. Each is its own instance so that every unit draws its own
* mismatch. The drawn array is layout/cdac.py; its extraction carries the wiring capacitance,
* so this schematic has none.

* Place P side MSB group
xcp8_0 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_1 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_2 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_3 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_4 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_5 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_6 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_7 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_8 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_9 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_10 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_11 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_12 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_13 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_14 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp8_15 top_p botp8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_0 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_1 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_2 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_3 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_4 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_5 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_6 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp7_7 top_p botp7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp6_0 top_p botp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp6_1 top_p botp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp6_2 top_p botp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp6_3 top_p botp6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp5_0 top_p botp5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp5_1 top_p botp5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp4_0 top_p botp4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Bridge P side
xcp_bridge lsb_p top_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ no termination keeps the LSB group exactly binary; top plate on lsb_p, so its met3 plate loads top_p

* Place P side LSB group
xcp3_0 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_1 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_2 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_3 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_4 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_5 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_6 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp3_7 lsb_p botp3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_0 lsb_p botp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_1 lsb_p botp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_2 lsb_p botp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp2_3 lsb_p botp2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp1_0 lsb_p botp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp1_1 lsb_p botp1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcp0_0 lsb_p botp0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Place N side MSB group
xcn8_0 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_1 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_2 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_3 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_4 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_5 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_6 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_7 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_8 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_9 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_10 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_11 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_12 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_13 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_14 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn8_15 top_n botn8 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_0 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_1 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_2 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_3 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_4 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_5 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_6 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn7_7 top_n botn7 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn6_0 top_n botn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn6_1 top_n botn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn6_2 top_n botn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn6_3 top_n botn6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn5_0 top_n botn5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn5_1 top_n botn5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn4_0 top_n botn4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Bridge N side
xcn_bridge lsb_n top_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3  $ no termination keeps the LSB group exactly binary; top plate on lsb_n, so its met3 plate loads top_n

* Place N side LSB group
xcn3_0 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_1 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_2 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_3 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_4 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_5 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_6 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn3_7 lsb_n botn3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_0 lsb_n botn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_1 lsb_n botn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_2 lsb_n botn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn2_3 lsb_n botn2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn1_0 lsb_n botn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn1_1 lsb_n botn1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcn0_0 lsb_n botn0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* Dummies: the south and north rings, a dummy column beside every pair, and one in each half's core
xcdummy0 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy1 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy2 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy3 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy4 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy5 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy6 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy7 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy8 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy9 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy10 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy11 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy12 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy13 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy14 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy15 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy16 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy17 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy18 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy19 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy20 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy21 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy22 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy23 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy24 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy25 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy26 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy27 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy28 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy29 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy30 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy31 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy32 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy33 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy34 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy35 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy36 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy37 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy38 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy39 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy40 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy41 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy42 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy43 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy44 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy45 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy46 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy47 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy48 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy49 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy50 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy51 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy52 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy53 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy54 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy55 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy56 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy57 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy58 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy59 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy60 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy61 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy62 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy63 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy64 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy65 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy66 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy67 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy68 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy69 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy70 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy71 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy72 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy73 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy74 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy75 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy76 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy77 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy78 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy79 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy80 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy81 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy82 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy83 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy84 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy85 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy86 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy87 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy88 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy89 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy90 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy91 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy92 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy93 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy94 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy95 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy96 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy97 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy98 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy99 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy100 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy101 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy102 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy103 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy104 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy105 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy106 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcdummy107 vss vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.ends binas_cdac
