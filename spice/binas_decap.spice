* Binas reference and supply decoupling

.subckt binas_decap vrefp vrefn vcm vdd vss

* Damp each reference against the package inductance
xrp vrefp cp sky130_fd_pr__res_generic_po w=40 l=9  $ 11 ohm, with the 2 ohm pin it critically damps 1 nH against 26 pF
xrn vrefn cn sky130_fd_pr__res_generic_po w=40 l=9  $ as above
xrc vcm cc sky130_fd_pr__res_generic_po w=40 l=9  $ as above

* Decouple VREFP
xcp0 cp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14  $ 22.5 pF at cap low, flat with voltage, m= is harmless on a decap

* Decouple VREFN
xcn0 cn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14  $ as above, a MOS cap would sit in depletion at 0.4 V

* Decouple VCM
xcc0 cc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14  $ as above

* Damp the supply
xrd vdd cd sky130_fd_pr__res_generic_po w=40 l=6  $ 7 ohm, with the 0.5 ohm pin gives a damping factor near 0.6

* Decouple VDD
xmd vss cd vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=116  $ 23 pF in inversion at VDD, 8 fF/um2 placed under the MIM decaps

.ends binas_decap
