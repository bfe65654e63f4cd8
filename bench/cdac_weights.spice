Binas CDAC bit weights and plate parasitics

* Capacitors only. Every bottom plate is a source, and the top plates and the bridge nodes float.
* Each bit of the P side steps up by vstep in turn, then each bit of the N side steps down, so each
* step's change on the four floating nodes is that bit's share. Then a known charge goes into each
* floating node in turn, which gives their capacitance matrix. python3 -m binas.weights (the
* bench's post) turns the changes into bit weights, weight errors, the DNL that the weights imply,
* and the parasitics of the top plates and the bridge nodes.

.param vstep={vrefp-vrefn}
.param edge=0.1n
.param iq=10u flat=1n
.param q={iq*flat}

xdac top_p top_n botp8 botp7 botp6 botp5 botp4 botp3 botp2 botp1 botp0
+ botn8 botn7 botn6 botn5 botn4 botn3 botn2 botn1 botn0 0 binas_cdac

* Bottom plates: P bit k steps at 9-k+1 ns, N bit k at 9-k+11 ns
vp8 botp8 0 pwl(0 0 1n 0 {1n+edge} {vstep})
vp7 botp7 0 pwl(0 0 2n 0 {2n+edge} {vstep})
vp6 botp6 0 pwl(0 0 3n 0 {3n+edge} {vstep})
vp5 botp5 0 pwl(0 0 4n 0 {4n+edge} {vstep})
vp4 botp4 0 pwl(0 0 5n 0 {5n+edge} {vstep})
vp3 botp3 0 pwl(0 0 6n 0 {6n+edge} {vstep})
vp2 botp2 0 pwl(0 0 7n 0 {7n+edge} {vstep})
vp1 botp1 0 pwl(0 0 8n 0 {8n+edge} {vstep})
vp0 botp0 0 pwl(0 0 9n 0 {9n+edge} {vstep})
vn8 botn8 0 pwl(0 0 11n 0 {11n+edge} {-vstep})
vn7 botn7 0 pwl(0 0 12n 0 {12n+edge} {-vstep})
vn6 botn6 0 pwl(0 0 13n 0 {13n+edge} {-vstep})
vn5 botn5 0 pwl(0 0 14n 0 {14n+edge} {-vstep})
vn4 botn4 0 pwl(0 0 15n 0 {15n+edge} {-vstep})
vn3 botn3 0 pwl(0 0 16n 0 {16n+edge} {-vstep})
vn2 botn2 0 pwl(0 0 17n 0 {17n+edge} {-vstep})
vn1 botn1 0 pwl(0 0 18n 0 {18n+edge} {-vstep})
vn0 botn0 0 pwl(0 0 19n 0 {19n+edge} {-vstep})

* Charge q into each floating node in turn, at 21, 24, 27 and 30 ns
itp 0 top_p pwl(0 0 21n 0 {21n+edge} {iq} {21n+flat} {iq} {21n+flat+edge} 0)
ilp 0 xdac.lsb_p pwl(0 0 24n 0 {24n+edge} {iq} {24n+flat} {iq} {24n+flat+edge} 0)
itn 0 top_n pwl(0 0 27n 0 {27n+edge} {iq} {27n+flat} {iq} {27n+flat+edge} 0)
iln 0 xdac.lsb_n pwl(0 0 30n 0 {30n+edge} {iq} {30n+flat} {iq} {30n+flat+edge} 0)

.ic v(top_p)=0 v(top_n)=0 v(xdac.lsb_p)=0 v(xdac.lsb_n)=0
.tran 0.05n 32n uic
.save v(top_p) v(top_n) v(xdac.lsb_p) v(xdac.lsb_n)

* The four floating nodes between events: sample s lies before step s + 1 (sample 0 before
* everything, 1 to 9 after P bits 8 to 0, 10 to 18 after N bits 8 to 0, 19 to 22 after each charge)
.meas tran tp0 find v(top_p) at=0.5n
.meas tran lp0 find v(xdac.lsb_p) at=0.5n
.meas tran tn0 find v(top_n) at=0.5n
.meas tran ln0 find v(xdac.lsb_n) at=0.5n
.meas tran tp1 find v(top_p) at=1.5n
.meas tran lp1 find v(xdac.lsb_p) at=1.5n
.meas tran tn1 find v(top_n) at=1.5n
.meas tran ln1 find v(xdac.lsb_n) at=1.5n
.meas tran tp2 find v(top_p) at=2.5n
.meas tran lp2 find v(xdac.lsb_p) at=2.5n
.meas tran tn2 find v(top_n) at=2.5n
.meas tran ln2 find v(xdac.lsb_n) at=2.5n
.meas tran tp3 find v(top_p) at=3.5n
.meas tran lp3 find v(xdac.lsb_p) at=3.5n
.meas tran tn3 find v(top_n) at=3.5n
.meas tran ln3 find v(xdac.lsb_n) at=3.5n
.meas tran tp4 find v(top_p) at=4.5n
.meas tran lp4 find v(xdac.lsb_p) at=4.5n
.meas tran tn4 find v(top_n) at=4.5n
.meas tran ln4 find v(xdac.lsb_n) at=4.5n
.meas tran tp5 find v(top_p) at=5.5n
.meas tran lp5 find v(xdac.lsb_p) at=5.5n
.meas tran tn5 find v(top_n) at=5.5n
.meas tran ln5 find v(xdac.lsb_n) at=5.5n
.meas tran tp6 find v(top_p) at=6.5n
.meas tran lp6 find v(xdac.lsb_p) at=6.5n
.meas tran tn6 find v(top_n) at=6.5n
.meas tran ln6 find v(xdac.lsb_n) at=6.5n
.meas tran tp7 find v(top_p) at=7.5n
.meas tran lp7 find v(xdac.lsb_p) at=7.5n
.meas tran tn7 find v(top_n) at=7.5n
.meas tran ln7 find v(xdac.lsb_n) at=7.5n
.meas tran tp8 find v(top_p) at=8.5n
.meas tran lp8 find v(xdac.lsb_p) at=8.5n
.meas tran tn8 find v(top_n) at=8.5n
.meas tran ln8 find v(xdac.lsb_n) at=8.5n
.meas tran tp9 find v(top_p) at=9.5n
.meas tran lp9 find v(xdac.lsb_p) at=9.5n
.meas tran tn9 find v(top_n) at=9.5n
.meas tran ln9 find v(xdac.lsb_n) at=9.5n
.meas tran tp10 find v(top_p) at=10.5n
.meas tran lp10 find v(xdac.lsb_p) at=10.5n
.meas tran tn10 find v(top_n) at=10.5n
.meas tran ln10 find v(xdac.lsb_n) at=10.5n
.meas tran tp11 find v(top_p) at=11.5n
.meas tran lp11 find v(xdac.lsb_p) at=11.5n
.meas tran tn11 find v(top_n) at=11.5n
.meas tran ln11 find v(xdac.lsb_n) at=11.5n
.meas tran tp12 find v(top_p) at=12.5n
.meas tran lp12 find v(xdac.lsb_p) at=12.5n
.meas tran tn12 find v(top_n) at=12.5n
.meas tran ln12 find v(xdac.lsb_n) at=12.5n
.meas tran tp13 find v(top_p) at=13.5n
.meas tran lp13 find v(xdac.lsb_p) at=13.5n
.meas tran tn13 find v(top_n) at=13.5n
.meas tran ln13 find v(xdac.lsb_n) at=13.5n
.meas tran tp14 find v(top_p) at=14.5n
.meas tran lp14 find v(xdac.lsb_p) at=14.5n
.meas tran tn14 find v(top_n) at=14.5n
.meas tran ln14 find v(xdac.lsb_n) at=14.5n
.meas tran tp15 find v(top_p) at=15.5n
.meas tran lp15 find v(xdac.lsb_p) at=15.5n
.meas tran tn15 find v(top_n) at=15.5n
.meas tran ln15 find v(xdac.lsb_n) at=15.5n
.meas tran tp16 find v(top_p) at=16.5n
.meas tran lp16 find v(xdac.lsb_p) at=16.5n
.meas tran tn16 find v(top_n) at=16.5n
.meas tran ln16 find v(xdac.lsb_n) at=16.5n
.meas tran tp17 find v(top_p) at=17.5n
.meas tran lp17 find v(xdac.lsb_p) at=17.5n
.meas tran tn17 find v(top_n) at=17.5n
.meas tran ln17 find v(xdac.lsb_n) at=17.5n
.meas tran tp18 find v(top_p) at=18.5n
.meas tran lp18 find v(xdac.lsb_p) at=18.5n
.meas tran tn18 find v(top_n) at=18.5n
.meas tran ln18 find v(xdac.lsb_n) at=18.5n
.meas tran tp19 find v(top_p) at=19.5n
.meas tran lp19 find v(xdac.lsb_p) at=19.5n
.meas tran tn19 find v(top_n) at=19.5n
.meas tran ln19 find v(xdac.lsb_n) at=19.5n
.meas tran tp20 find v(top_p) at=20.5n
.meas tran lp20 find v(xdac.lsb_p) at=20.5n
.meas tran tn20 find v(top_n) at=20.5n
.meas tran ln20 find v(xdac.lsb_n) at=20.5n
.meas tran tp21 find v(top_p) at=23.5n
.meas tran lp21 find v(xdac.lsb_p) at=23.5n
.meas tran tn21 find v(top_n) at=23.5n
.meas tran ln21 find v(xdac.lsb_n) at=23.5n
.meas tran tp22 find v(top_p) at=26.5n
.meas tran lp22 find v(xdac.lsb_p) at=26.5n
.meas tran tn22 find v(top_n) at=26.5n
.meas tran ln22 find v(xdac.lsb_n) at=26.5n
.meas tran tp23 find v(top_p) at=29.5n
.meas tran lp23 find v(xdac.lsb_p) at=29.5n
.meas tran tn23 find v(top_n) at=29.5n
.meas tran ln23 find v(xdac.lsb_n) at=29.5n
.meas tran tp24 find v(top_p) at=31.5n
.meas tran lp24 find v(xdac.lsb_p) at=31.5n
.meas tran tn24 find v(top_n) at=31.5n
.meas tran ln24 find v(xdac.lsb_n) at=31.5n

* The step and the charge, for the post
.meas tran step param='vstep'
.meas tran charge param='q'

* Bit weights in units of the ideal LSB (a 9-bit split array with no parasitic moves its top
* plate by vstep * 2^k / 511 for bit k): each side, and the differential step that a decision makes
.meas tran weightp0 param='511*(tp9-tp8)/vstep'
.meas tran weightn0 param='511*(tn18-tn19)/vstep'
.meas tran weight0 param='511*((tp9-tp8)-(tn9-tn8)+(tp19-tp18)-(tn19-tn18))/(2*vstep)'
.meas tran weightp1 param='511*(tp8-tp7)/vstep'
.meas tran weightn1 param='511*(tn17-tn18)/vstep'
.meas tran weight1 param='511*((tp8-tp7)-(tn8-tn7)+(tp18-tp17)-(tn18-tn17))/(2*vstep)'
.meas tran weightp2 param='511*(tp7-tp6)/vstep'
.meas tran weightn2 param='511*(tn16-tn17)/vstep'
.meas tran weight2 param='511*((tp7-tp6)-(tn7-tn6)+(tp17-tp16)-(tn17-tn16))/(2*vstep)'
.meas tran weightp3 param='511*(tp6-tp5)/vstep'
.meas tran weightn3 param='511*(tn15-tn16)/vstep'
.meas tran weight3 param='511*((tp6-tp5)-(tn6-tn5)+(tp16-tp15)-(tn16-tn15))/(2*vstep)'
.meas tran weightp4 param='511*(tp5-tp4)/vstep'
.meas tran weightn4 param='511*(tn14-tn15)/vstep'
.meas tran weight4 param='511*((tp5-tp4)-(tn5-tn4)+(tp15-tp14)-(tn15-tn14))/(2*vstep)'
.meas tran weightp5 param='511*(tp4-tp3)/vstep'
.meas tran weightn5 param='511*(tn13-tn14)/vstep'
.meas tran weight5 param='511*((tp4-tp3)-(tn4-tn3)+(tp14-tp13)-(tn14-tn13))/(2*vstep)'
.meas tran weightp6 param='511*(tp3-tp2)/vstep'
.meas tran weightn6 param='511*(tn12-tn13)/vstep'
.meas tran weight6 param='511*((tp3-tp2)-(tn3-tn2)+(tp13-tp12)-(tn13-tn12))/(2*vstep)'
.meas tran weightp7 param='511*(tp2-tp1)/vstep'
.meas tran weightn7 param='511*(tn11-tn12)/vstep'
.meas tran weight7 param='511*((tp2-tp1)-(tn2-tn1)+(tp12-tp11)-(tn12-tn11))/(2*vstep)'
.meas tran weightp8 param='511*(tp1-tp0)/vstep'
.meas tran weightn8 param='511*(tn10-tn11)/vstep'
.meas tran weight8 param='511*((tp1-tp0)-(tn1-tn0)+(tp11-tp10)-(tn11-tn10))/(2*vstep)'
.end
