* Binas bottom plate driver

.subckt binas_driver up dn out vrefp vrefn vcm vdd vss units=1

* Scale switches with the unit count and the logic with its load
.param ws_p={1.8*units} ws_n={0.42*units} ws_tn={4*units} ws_tp={0.5*units}
.param scale={max(1, units/4)}
.param wl_n={0.42*scale} wl_p={0.84*scale} wl_s={1*scale}

* Gate the VCM switch off on up or dn, on again only once both references are off
xmcp1 gc1 up vdd vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ four in series, only the slow return edge uses them
xmcp2 gc2 dn gc1 vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcp3 gc3 pon gc2 vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcp4 gc gn gc3 vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcn1 gc up vss vss sky130_fd_pr__nfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ turns the VCM switch off first, drives its NMOS gate
xmcn2 gc dn vss vss sky130_fd_pr__nfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmcn3 gc pon vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only
xmcn4 gc gn vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only

* Invert for the VCM PMOS gate
xmbp gcb gc vdd vdd sky130_fd_pr__pfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ rising edge releases both references
xmbn gcb gc vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ slow edge, track phase only

* Enable VREFP once the VCM switch is off
xmpp1 gp up vdd vdd sky130_fd_pr__pfet_01v8 w={wl_p} l=0.15 ad={wl_p*0.29} as={wl_p*0.29} pd={2*wl_p+0.58} ps={2*wl_p+0.58}  $ fast release on the return edge
xmpp2 gp gcb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ holds only
xmpn1 gp up gp1 vss sky130_fd_pr__nfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ stacked pair pulls the reference PMOS gate down
xmpn2 gp1 gcb vss vss sky130_fd_pr__nfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmop pon gp vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ feedback only
xmon pon gp vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ feedback only

* Enable VREFN once the VCM switch is off
xmnp1 gnb dn vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ light load
xmnp2 gnb gcb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ light load
xmnn1 gnb dn gn1 vss sky130_fd_pr__nfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ stacked pair on the critical edge
xmnn2 gn1 gcb vss vss sky130_fd_pr__nfet_01v8 w={wl_s} l=0.15 ad={wl_s*0.29} as={wl_s*0.29} pd={2*wl_s+0.58} ps={2*wl_s+0.58}  $ as above
xmgp gn gnb vdd vdd sky130_fd_pr__pfet_01v8 w={wl_p} l=0.15 ad={wl_p*0.29} as={wl_p*0.29} pd={2*wl_p+0.58} ps={2*wl_p+0.58}  $ drives the small VREFN switch gate
xmgn gn gnb vss vss sky130_fd_pr__nfet_01v8 w={wl_n} l=0.15 ad={wl_n*0.29} as={wl_n*0.29} pd={2*wl_n+0.58} ps={2*wl_n+0.58}  $ fast release on the return edge

* Switch the bottom plate
* Tie both PMOS wells to VREFP, the highest level the plate reaches, to cut body effect.
xmsp out gp vrefp vrefp sky130_fd_pr__pfet_01v8 w={ws_p} l=0.15 ad={ws_p*0.29} as={ws_p*0.29} pd={2*ws_p+0.58} ps={2*ws_p+0.58}  $ 6.3 kohm a unit at ss_cold, 0.15 ns with a 23 fF unit
xmsn out gn vrefn vss sky130_fd_pr__nfet_01v8 w={ws_n} l=0.15 ad={ws_n*0.29} as={ws_n*0.29} pd={2*ws_n+0.58} ps={2*ws_n+0.58}  $ 0.8 V overdrive, minimum width is already 4 kohm a unit
xmtn out gc vcm vss sky130_fd_pr__nfet_01v8_lvt w={ws_tn} l=0.15 ad={ws_tn*0.29} as={ws_tn*0.29} pd={2*ws_tn+0.58} ps={2*ws_tn+0.58}  $ 8 kohm a unit at ss_cold, lvt NMOS gives the most conductance per gate charge
xmtp out gcb vcm vrefp sky130_fd_pr__pfet_01v8_lvt w={ws_tp} l=0.35 ad={ws_tp*0.29} as={ws_tp*0.29} pd={2*ws_tp+0.58} ps={2*ws_tp+0.58}  $ 36 kohm um at ss_cold, kept small for gate charge

.ends binas_driver
