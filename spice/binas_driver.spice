* Binas bottom plate driver

.subckt binas_driver up dn outp outn vrefp vrefn vcm vdd vss units=1

* Scale switches with the unit count and the decode with its load
* One decode serves both plates of a bit, so its VCM gate drivers carry two switches.
.param ws_p={1.8*units} ws_n={0.42*units} ws_tn={4*units} ws_tp={0.5*units}
.param scale={max(1, units/4)}
.param wl_n={0.42*scale} wl_p={0.84*scale} wl_s={1*scale} wl_d={2*scale} wl_t={1.5*scale}

* Invert the controls for the interlock
xmubp upb up vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ one NAND input, off the critical edge
xmubn upb up vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ as above
xmdbp dnb dn vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ as above
xmdbn dnb dn vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ as above

* Gate the VCM switches off on up or dn, on again only once every reference switch is off
xmcp1 gc1 up vdd vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ four in series, only the slow return edge uses them
xmcp2 gc2 dn gc1 vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcp3 gc3 up_on gc2 vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcp4 gc dn_on gc3 vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcn1 gc up vss vss sky130_fd_pr__nfet_01v8 w={wl_d} l=0.15 ad={wl_d*0.29} as={wl_d*0.29} pd={2*wl_d+0.58} ps={2*wl_d+0.58}  $ turns both VCM NMOS off first, twice the single-plate width
xmcn2 gc dn vss vss sky130_fd_pr__nfet_01v8 w={wl_d} l=0.15 ad={wl_d*0.29} as={wl_d*0.29} pd={2*wl_d+0.58} ps={2*wl_d+0.58}  $ as above
xmcn3 gc up_on vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only
xmcn4 gc dn_on vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only

* Invert for the VCM PMOS gates and the reference enables
xmbp gcb gc vdd vdd sky130_fd_pr__pfet_01v8 w={wl_d} l=0.15 ad={wl_d*0.29} as={wl_d*0.29} pd={2*wl_d+0.58} ps={2*wl_d+0.58}  $ rising edge releases every reference, two plates of load
xmbn gcb gc vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ slow edge, track phase only

* Select the up move: P plate to VREFP, N plate to VREFN
xmup1 up_onb up vdd vdd sky130_fd_pr__pfet_01v8 w={wl_p} l=0.15 ad={wl_p*0.29} as={wl_p*0.29} pd={2*wl_p+0.58} ps={2*wl_p+0.58}  $ fast release on the return edge
xmup2 up_onb dnb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ interlock, releases when dn joins up
xmup3 up_onb gcb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only
xmun1 up_onb up un1 vss sky130_fd_pr__nfet_01v8 w={wl_t} l=0.15 ad={wl_t*0.29} as={wl_t*0.29} pd={2*wl_t+0.58} ps={2*wl_t+0.58}  $ three in series pull the VREFP PMOS gate down, as fast as the former pair
xmun2 un1 dnb un2 vss sky130_fd_pr__nfet_01v8 w={wl_t} l=0.15 ad={wl_t*0.29} as={wl_t*0.29} pd={2*wl_t+0.58} ps={2*wl_t+0.58}  $ as above
xmun3 un2 gcb vss vss sky130_fd_pr__nfet_01v8 w={wl_t} l=0.15 ad={wl_t*0.29} as={wl_t*0.29} pd={2*wl_t+0.58} ps={2*wl_t+0.58}  $ as above, last to switch on
xmuip up_on up_onb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_p} l=0.15 ad={wl_p*0.29} as={wl_p*0.29} pd={2*wl_p+0.58} ps={2*wl_p+0.58}  $ drives the small VREFN switch gate
xmuin up_on up_onb vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ release on the return edge, before gc rises

* Select the down move: P plate to VREFN, N plate to VREFP
xmdp1 dn_onb dn vdd vdd sky130_fd_pr__pfet_01v8 w={wl_p} l=0.15 ad={wl_p*0.29} as={wl_p*0.29} pd={2*wl_p+0.58} ps={2*wl_p+0.58}  $ fast release on the return edge
xmdp2 dn_onb upb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ interlock, releases when up joins dn
xmdp3 dn_onb gcb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only
xmdn1 dn_onb dn dn1 vss sky130_fd_pr__nfet_01v8 w={wl_t} l=0.15 ad={wl_t*0.29} as={wl_t*0.29} pd={2*wl_t+0.58} ps={2*wl_t+0.58}  $ three in series, as for the up move
xmdn2 dn1 upb dn2 vss sky130_fd_pr__nfet_01v8 w={wl_t} l=0.15 ad={wl_t*0.29} as={wl_t*0.29} pd={2*wl_t+0.58} ps={2*wl_t+0.58}  $ as above
xmdn3 dn2 gcb vss vss sky130_fd_pr__nfet_01v8 w={wl_t} l=0.15 ad={wl_t*0.29} as={wl_t*0.29} pd={2*wl_t+0.58} ps={2*wl_t+0.58}  $ as above, last to switch on
xmdip dn_on dn_onb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_p} l=0.15 ad={wl_p*0.29} as={wl_p*0.29} pd={2*wl_p+0.58} ps={2*wl_p+0.58}  $ drives the small VREFN switch gate
xmdin dn_on dn_onb vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ release on the return edge, before gc rises

* Switch the P plate
* Tie every PMOS well to VREFP, the highest level a plate reaches, to cut body effect.
xmpsp outp up_onb vrefp vrefp sky130_fd_pr__pfet_01v8 w={ws_p} l=0.15 ad={ws_p*0.29} as={ws_p*0.29} pd={2*ws_p+0.58} ps={2*ws_p+0.58}  $ 6.3 kohm a unit at ss_cold, 0.15 ns with a 23 fF unit
xmpsn outp dn_on vrefn vss sky130_fd_pr__nfet_01v8 w={ws_n} l=0.15 ad={ws_n*0.29} as={ws_n*0.29} pd={2*ws_n+0.58} ps={2*ws_n+0.58}  $ 0.8 V overdrive, minimum width is already 4 kohm a unit
xmptn outp gc vcm vss sky130_fd_pr__nfet_01v8_lvt w={ws_tn} l=0.15 ad={ws_tn*0.29} as={ws_tn*0.29} pd={2*ws_tn+0.58} ps={2*ws_tn+0.58}  $ 8 kohm a unit at ss_cold, lvt NMOS gives the most conductance per gate charge
xmptp outp gcb vcm vrefp sky130_fd_pr__pfet_01v8_lvt w={ws_tp} l=0.35 ad={ws_tp*0.29} as={ws_tp*0.29} pd={2*ws_tp+0.58} ps={2*ws_tp+0.58}  $ 36 kohm um at ss_cold, kept small for gate charge

* Switch the N plate, the moves mirrored
xmnsp outn dn_onb vrefp vrefp sky130_fd_pr__pfet_01v8 w={ws_p} l=0.15 ad={ws_p*0.29} as={ws_p*0.29} pd={2*ws_p+0.58} ps={2*ws_p+0.58}  $ as xmpsp
xmnsn outn up_on vrefn vss sky130_fd_pr__nfet_01v8 w={ws_n} l=0.15 ad={ws_n*0.29} as={ws_n*0.29} pd={2*ws_n+0.58} ps={2*ws_n+0.58}  $ as xmpsn
xmntn outn gc vcm vss sky130_fd_pr__nfet_01v8_lvt w={ws_tn} l=0.15 ad={ws_tn*0.29} as={ws_tn*0.29} pd={2*ws_tn+0.58} ps={2*ws_tn+0.58}  $ as xmptn
xmntp outn gcb vcm vrefp sky130_fd_pr__pfet_01v8_lvt w={ws_tp} l=0.35 ad={ws_tp*0.29} as={ws_tp*0.29} pd={2*ws_tp+0.58} ps={2*ws_tp+0.58}  $ as xmptp

.ends binas_driver
