* Binas SAR logic, co-simulated view
.subckt binas_logic track en outp outn ready up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* Buffer inputs in kit cells
xin_track track vss vss vdd vdd track_cell sky130_fd_sc_hd__buf_1
xin_en en vss vss vdd vdd en_cell sky130_fd_sc_hd__buf_1
xin_outp outp vss vss vdd vdd outp_cell sky130_fd_sc_hd__buf_1
xin_outn outn vss vss vdd vdd outn_cell sky130_fd_sc_hd__buf_1
xin_ready ready vss vss vdd vdd ready_cell sky130_fd_sc_hd__buf_1

* Cross into the event domain
* Set every bridge delay, because XSPICE defaults to 1 ns.
aadc [ready_cell outn_cell outp_cell en_cell track_cell] [ready_event outn_event outp_event en_event track_event] binas_adc_bridge
.model binas_adc_bridge adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=1p fall_delay=1p

* Run the RTL with the routed logic delay
* Port order follows the vector bits from the top down: in_bits[4] (ready) first, out_bits[30] (d9) first.
acosim [ready_event outn_event outp_event en_event track_event] [d9_event d8_event d7_event d6_event d5_event d4_event d3_event d2_event d1_event d0_event done_event last_event stop_event dn8_event dn7_event dn6_event dn5_event dn4_event dn3_event dn2_event dn1_event dn0_event up8_event up7_event up6_event up5_event up4_event up3_event up2_event up1_event up0_event] binas_sar_cosim
.model binas_sar_cosim d_cosim simulation="$ROOT/build/cosim/binas_cosim.so" delay={logic_ns*1n}

* Cross back with sharp ramps
adac [d9_event d8_event d7_event d6_event d5_event d4_event d3_event d2_event d1_event d0_event done_event last_event stop_event dn8_event dn7_event dn6_event dn5_event dn4_event dn3_event dn2_event dn1_event dn0_event up8_event up7_event up6_event up5_event up4_event up3_event up2_event up1_event up0_event] [d9_level d8_level d7_level d6_level d5_level d4_level d3_level d2_level d1_level d0_level done_level last_level stop_level dn8_level dn7_level dn6_level dn5_level dn4_level dn3_level dn2_level dn1_level dn0_level up8_level up7_level up6_level up5_level up4_level up3_level up2_level up1_level up0_level] binas_dac_bridge
.model binas_dac_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.1n t_fall=0.1n input_load=1f

* Drive the driver controls, the last-cycle flag and the ring stop
xout_up8 up8_level vss vss vdd vdd up8 sky130_fd_sc_hd__buf_2
xout_up7 up7_level vss vss vdd vdd up7 sky130_fd_sc_hd__buf_2
xout_up6 up6_level vss vss vdd vdd up6 sky130_fd_sc_hd__buf_2
xout_up5 up5_level vss vss vdd vdd up5 sky130_fd_sc_hd__buf_2
xout_up4 up4_level vss vss vdd vdd up4 sky130_fd_sc_hd__buf_2
xout_up3 up3_level vss vss vdd vdd up3 sky130_fd_sc_hd__buf_2
xout_up2 up2_level vss vss vdd vdd up2 sky130_fd_sc_hd__buf_2
xout_up1 up1_level vss vss vdd vdd up1 sky130_fd_sc_hd__buf_2
xout_up0 up0_level vss vss vdd vdd up0 sky130_fd_sc_hd__buf_2
xout_dn8 dn8_level vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2
xout_dn7 dn7_level vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
xout_dn6 dn6_level vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
xout_dn5 dn5_level vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
xout_dn4 dn4_level vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
xout_dn3 dn3_level vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
xout_dn2 dn2_level vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
xout_dn1 dn1_level vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
xout_dn0 dn0_level vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2
xout_stop stop_level vss vss vdd vdd stop sky130_fd_sc_hd__buf_2
xout_last last_level vss vss vdd vdd last sky130_fd_sc_hd__buf_2

* Drive the result pins
xout_d9 d9_level vss vss vdd vdd d9 sky130_fd_sc_hd__buf_2
xout_d8 d8_level vss vss vdd vdd d8 sky130_fd_sc_hd__buf_2
xout_d7 d7_level vss vss vdd vdd d7 sky130_fd_sc_hd__buf_2
xout_d6 d6_level vss vss vdd vdd d6 sky130_fd_sc_hd__buf_2
xout_d5 d5_level vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xout_d4 d4_level vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xout_d3 d3_level vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xout_d2 d2_level vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xout_d1 d1_level vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xout_d0 d0_level vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2

* Delay DONE behind DATA
* DATA and the done strobe leave the logic together, so DONE passes a kit delay cell to rise after every DATA pin has settled.
xdone_delay done_level vss vss vdd vdd done_late sky130_fd_sc_hd__dlygate4sd3_1
xout_done done_late vss vss vdd vdd done sky130_fd_sc_hd__buf_2
.ends
