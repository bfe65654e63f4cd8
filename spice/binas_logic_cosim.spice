* Binas SAR logic, co-simulated view
.include ../build/flow/routed_delays.spice

* Take the routed delays of the nearest sign-off corner
* logic_ns tells the corner (1.8, 0.9 and 0.6 ns at ss_cold, tt and ff_hot), and a crossing takes
* the delays of the corner whose logic_ns band it falls in, as the settling circuit picks its budget.
.func routed(ss, tt, ff) {logic_ns > 1.35 ? ss : (logic_ns < 0.75 ? ff : tt)}

* Drive one output from the event domain
* The routed arrival already holds the block's cells and the load of its pin, so the bridge only
* places the 50 % point of a linear ramp on it, with the routed 20 to 80 % transition. The
* adc_bridge and d_cosim take 1 ps each, which the buffer leaves out. The ramp swings to the
* nominal supply, because a source that followed the supply node left the operating point
* unsolved at tt.
.subckt binas_logic_output event out rise=1n fall=1n rise_slew=0.1n fall_slew=0.1n
adelay event late binas_logic_delay
.model binas_logic_delay d_buffer rise_delay={rise-rise_slew/1.2-2p} fall_delay={fall-fall_slew/1.2-2p} input_load=1f
aramp [late] [out] binas_logic_ramp
.model binas_logic_ramp dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={rise_slew/0.6} t_fall={fall_slew/0.6} input_load=1f
.ends

.subckt binas_logic track en outp outn ready up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last done d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd vss

* Load each input with the routed block's pins and wires
cin_track track vss {routed(routed_ss_cold_track_load, routed_tt_track_load, routed_ff_hot_track_load)}
cin_en en vss {routed(routed_ss_cold_en_load, routed_tt_en_load, routed_ff_hot_en_load)}
cin_outp outp vss {routed(routed_ss_cold_outp_load, routed_tt_outp_load, routed_ff_hot_outp_load)}
cin_outn outn vss {routed(routed_ss_cold_outn_load, routed_tt_outn_load, routed_ff_hot_outn_load)}
cin_ready ready vss {routed(routed_ss_cold_ready_load, routed_tt_ready_load, routed_ff_hot_ready_load)}

* Cross into the event domain at half the supply
* The routed arrivals count from the 50 % point of each input, so both thresholds sit there. With
* 45 and 55 % the slow ready edge added up to 0.07 ns to the path at tt. Set every bridge delay,
* because XSPICE defaults to 1 ns.
aadc [ready outn outp en track] [ready_event outn_event outp_event en_event track_event] binas_adc_bridge
.model binas_adc_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p

* Run the RTL
* Port order follows the vector bits from the top down: in_bits[4] (ready) first, out_bits[30] (d9) first.
acosim [ready_event outn_event outp_event en_event track_event] [d9_event d8_event d7_event d6_event d5_event d4_event d3_event d2_event d1_event d0_event done_event last_event stop_event dn8_event dn7_event dn6_event dn5_event dn4_event dn3_event dn2_event dn1_event dn0_event up8_event up7_event up6_event up5_event up4_event up3_event up2_event up1_event up0_event] binas_sar_cosim
.model binas_sar_cosim d_cosim simulation="$ROOT/build/cosim/binas_cosim.so" delay=1p

* Drive the driver controls, the last-cycle flag and the ring stop
xout_up8 up8_event up8 binas_logic_output
+ rise={routed(routed_ss_cold_up8_rise, routed_tt_up8_rise, routed_ff_hot_up8_rise)} fall={routed(routed_ss_cold_up8_fall, routed_tt_up8_fall, routed_ff_hot_up8_fall)}
+ rise_slew={routed(routed_ss_cold_up8_rise_slew, routed_tt_up8_rise_slew, routed_ff_hot_up8_rise_slew)} fall_slew={routed(routed_ss_cold_up8_fall_slew, routed_tt_up8_fall_slew, routed_ff_hot_up8_fall_slew)}
xout_up7 up7_event up7 binas_logic_output
+ rise={routed(routed_ss_cold_up7_rise, routed_tt_up7_rise, routed_ff_hot_up7_rise)} fall={routed(routed_ss_cold_up7_fall, routed_tt_up7_fall, routed_ff_hot_up7_fall)}
+ rise_slew={routed(routed_ss_cold_up7_rise_slew, routed_tt_up7_rise_slew, routed_ff_hot_up7_rise_slew)} fall_slew={routed(routed_ss_cold_up7_fall_slew, routed_tt_up7_fall_slew, routed_ff_hot_up7_fall_slew)}
xout_up6 up6_event up6 binas_logic_output
+ rise={routed(routed_ss_cold_up6_rise, routed_tt_up6_rise, routed_ff_hot_up6_rise)} fall={routed(routed_ss_cold_up6_fall, routed_tt_up6_fall, routed_ff_hot_up6_fall)}
+ rise_slew={routed(routed_ss_cold_up6_rise_slew, routed_tt_up6_rise_slew, routed_ff_hot_up6_rise_slew)} fall_slew={routed(routed_ss_cold_up6_fall_slew, routed_tt_up6_fall_slew, routed_ff_hot_up6_fall_slew)}
xout_up5 up5_event up5 binas_logic_output
+ rise={routed(routed_ss_cold_up5_rise, routed_tt_up5_rise, routed_ff_hot_up5_rise)} fall={routed(routed_ss_cold_up5_fall, routed_tt_up5_fall, routed_ff_hot_up5_fall)}
+ rise_slew={routed(routed_ss_cold_up5_rise_slew, routed_tt_up5_rise_slew, routed_ff_hot_up5_rise_slew)} fall_slew={routed(routed_ss_cold_up5_fall_slew, routed_tt_up5_fall_slew, routed_ff_hot_up5_fall_slew)}
xout_up4 up4_event up4 binas_logic_output
+ rise={routed(routed_ss_cold_up4_rise, routed_tt_up4_rise, routed_ff_hot_up4_rise)} fall={routed(routed_ss_cold_up4_fall, routed_tt_up4_fall, routed_ff_hot_up4_fall)}
+ rise_slew={routed(routed_ss_cold_up4_rise_slew, routed_tt_up4_rise_slew, routed_ff_hot_up4_rise_slew)} fall_slew={routed(routed_ss_cold_up4_fall_slew, routed_tt_up4_fall_slew, routed_ff_hot_up4_fall_slew)}
xout_up3 up3_event up3 binas_logic_output
+ rise={routed(routed_ss_cold_up3_rise, routed_tt_up3_rise, routed_ff_hot_up3_rise)} fall={routed(routed_ss_cold_up3_fall, routed_tt_up3_fall, routed_ff_hot_up3_fall)}
+ rise_slew={routed(routed_ss_cold_up3_rise_slew, routed_tt_up3_rise_slew, routed_ff_hot_up3_rise_slew)} fall_slew={routed(routed_ss_cold_up3_fall_slew, routed_tt_up3_fall_slew, routed_ff_hot_up3_fall_slew)}
xout_up2 up2_event up2 binas_logic_output
+ rise={routed(routed_ss_cold_up2_rise, routed_tt_up2_rise, routed_ff_hot_up2_rise)} fall={routed(routed_ss_cold_up2_fall, routed_tt_up2_fall, routed_ff_hot_up2_fall)}
+ rise_slew={routed(routed_ss_cold_up2_rise_slew, routed_tt_up2_rise_slew, routed_ff_hot_up2_rise_slew)} fall_slew={routed(routed_ss_cold_up2_fall_slew, routed_tt_up2_fall_slew, routed_ff_hot_up2_fall_slew)}
xout_up1 up1_event up1 binas_logic_output
+ rise={routed(routed_ss_cold_up1_rise, routed_tt_up1_rise, routed_ff_hot_up1_rise)} fall={routed(routed_ss_cold_up1_fall, routed_tt_up1_fall, routed_ff_hot_up1_fall)}
+ rise_slew={routed(routed_ss_cold_up1_rise_slew, routed_tt_up1_rise_slew, routed_ff_hot_up1_rise_slew)} fall_slew={routed(routed_ss_cold_up1_fall_slew, routed_tt_up1_fall_slew, routed_ff_hot_up1_fall_slew)}
xout_up0 up0_event up0 binas_logic_output
+ rise={routed(routed_ss_cold_up0_rise, routed_tt_up0_rise, routed_ff_hot_up0_rise)} fall={routed(routed_ss_cold_up0_fall, routed_tt_up0_fall, routed_ff_hot_up0_fall)}
+ rise_slew={routed(routed_ss_cold_up0_rise_slew, routed_tt_up0_rise_slew, routed_ff_hot_up0_rise_slew)} fall_slew={routed(routed_ss_cold_up0_fall_slew, routed_tt_up0_fall_slew, routed_ff_hot_up0_fall_slew)}
xout_dn8 dn8_event dn8 binas_logic_output
+ rise={routed(routed_ss_cold_dn8_rise, routed_tt_dn8_rise, routed_ff_hot_dn8_rise)} fall={routed(routed_ss_cold_dn8_fall, routed_tt_dn8_fall, routed_ff_hot_dn8_fall)}
+ rise_slew={routed(routed_ss_cold_dn8_rise_slew, routed_tt_dn8_rise_slew, routed_ff_hot_dn8_rise_slew)} fall_slew={routed(routed_ss_cold_dn8_fall_slew, routed_tt_dn8_fall_slew, routed_ff_hot_dn8_fall_slew)}
xout_dn7 dn7_event dn7 binas_logic_output
+ rise={routed(routed_ss_cold_dn7_rise, routed_tt_dn7_rise, routed_ff_hot_dn7_rise)} fall={routed(routed_ss_cold_dn7_fall, routed_tt_dn7_fall, routed_ff_hot_dn7_fall)}
+ rise_slew={routed(routed_ss_cold_dn7_rise_slew, routed_tt_dn7_rise_slew, routed_ff_hot_dn7_rise_slew)} fall_slew={routed(routed_ss_cold_dn7_fall_slew, routed_tt_dn7_fall_slew, routed_ff_hot_dn7_fall_slew)}
xout_dn6 dn6_event dn6 binas_logic_output
+ rise={routed(routed_ss_cold_dn6_rise, routed_tt_dn6_rise, routed_ff_hot_dn6_rise)} fall={routed(routed_ss_cold_dn6_fall, routed_tt_dn6_fall, routed_ff_hot_dn6_fall)}
+ rise_slew={routed(routed_ss_cold_dn6_rise_slew, routed_tt_dn6_rise_slew, routed_ff_hot_dn6_rise_slew)} fall_slew={routed(routed_ss_cold_dn6_fall_slew, routed_tt_dn6_fall_slew, routed_ff_hot_dn6_fall_slew)}
xout_dn5 dn5_event dn5 binas_logic_output
+ rise={routed(routed_ss_cold_dn5_rise, routed_tt_dn5_rise, routed_ff_hot_dn5_rise)} fall={routed(routed_ss_cold_dn5_fall, routed_tt_dn5_fall, routed_ff_hot_dn5_fall)}
+ rise_slew={routed(routed_ss_cold_dn5_rise_slew, routed_tt_dn5_rise_slew, routed_ff_hot_dn5_rise_slew)} fall_slew={routed(routed_ss_cold_dn5_fall_slew, routed_tt_dn5_fall_slew, routed_ff_hot_dn5_fall_slew)}
xout_dn4 dn4_event dn4 binas_logic_output
+ rise={routed(routed_ss_cold_dn4_rise, routed_tt_dn4_rise, routed_ff_hot_dn4_rise)} fall={routed(routed_ss_cold_dn4_fall, routed_tt_dn4_fall, routed_ff_hot_dn4_fall)}
+ rise_slew={routed(routed_ss_cold_dn4_rise_slew, routed_tt_dn4_rise_slew, routed_ff_hot_dn4_rise_slew)} fall_slew={routed(routed_ss_cold_dn4_fall_slew, routed_tt_dn4_fall_slew, routed_ff_hot_dn4_fall_slew)}
xout_dn3 dn3_event dn3 binas_logic_output
+ rise={routed(routed_ss_cold_dn3_rise, routed_tt_dn3_rise, routed_ff_hot_dn3_rise)} fall={routed(routed_ss_cold_dn3_fall, routed_tt_dn3_fall, routed_ff_hot_dn3_fall)}
+ rise_slew={routed(routed_ss_cold_dn3_rise_slew, routed_tt_dn3_rise_slew, routed_ff_hot_dn3_rise_slew)} fall_slew={routed(routed_ss_cold_dn3_fall_slew, routed_tt_dn3_fall_slew, routed_ff_hot_dn3_fall_slew)}
xout_dn2 dn2_event dn2 binas_logic_output
+ rise={routed(routed_ss_cold_dn2_rise, routed_tt_dn2_rise, routed_ff_hot_dn2_rise)} fall={routed(routed_ss_cold_dn2_fall, routed_tt_dn2_fall, routed_ff_hot_dn2_fall)}
+ rise_slew={routed(routed_ss_cold_dn2_rise_slew, routed_tt_dn2_rise_slew, routed_ff_hot_dn2_rise_slew)} fall_slew={routed(routed_ss_cold_dn2_fall_slew, routed_tt_dn2_fall_slew, routed_ff_hot_dn2_fall_slew)}
xout_dn1 dn1_event dn1 binas_logic_output
+ rise={routed(routed_ss_cold_dn1_rise, routed_tt_dn1_rise, routed_ff_hot_dn1_rise)} fall={routed(routed_ss_cold_dn1_fall, routed_tt_dn1_fall, routed_ff_hot_dn1_fall)}
+ rise_slew={routed(routed_ss_cold_dn1_rise_slew, routed_tt_dn1_rise_slew, routed_ff_hot_dn1_rise_slew)} fall_slew={routed(routed_ss_cold_dn1_fall_slew, routed_tt_dn1_fall_slew, routed_ff_hot_dn1_fall_slew)}
xout_dn0 dn0_event dn0 binas_logic_output
+ rise={routed(routed_ss_cold_dn0_rise, routed_tt_dn0_rise, routed_ff_hot_dn0_rise)} fall={routed(routed_ss_cold_dn0_fall, routed_tt_dn0_fall, routed_ff_hot_dn0_fall)}
+ rise_slew={routed(routed_ss_cold_dn0_rise_slew, routed_tt_dn0_rise_slew, routed_ff_hot_dn0_rise_slew)} fall_slew={routed(routed_ss_cold_dn0_fall_slew, routed_tt_dn0_fall_slew, routed_ff_hot_dn0_fall_slew)}
xout_stop stop_event stop binas_logic_output
+ rise={routed(routed_ss_cold_stop_rise, routed_tt_stop_rise, routed_ff_hot_stop_rise)} fall={routed(routed_ss_cold_stop_fall, routed_tt_stop_fall, routed_ff_hot_stop_fall)}
+ rise_slew={routed(routed_ss_cold_stop_rise_slew, routed_tt_stop_rise_slew, routed_ff_hot_stop_rise_slew)} fall_slew={routed(routed_ss_cold_stop_fall_slew, routed_tt_stop_fall_slew, routed_ff_hot_stop_fall_slew)}
xout_last last_event last binas_logic_output
+ rise={routed(routed_ss_cold_last_rise, routed_tt_last_rise, routed_ff_hot_last_rise)} fall={routed(routed_ss_cold_last_fall, routed_tt_last_fall, routed_ff_hot_last_fall)}
+ rise_slew={routed(routed_ss_cold_last_rise_slew, routed_tt_last_rise_slew, routed_ff_hot_last_rise_slew)} fall_slew={routed(routed_ss_cold_last_fall_slew, routed_tt_last_fall_slew, routed_ff_hot_last_fall_slew)}

* Drive the result pins and DONE
xout_done done_event done binas_logic_output
+ rise={routed(routed_ss_cold_done_rise, routed_tt_done_rise, routed_ff_hot_done_rise)} fall={routed(routed_ss_cold_done_fall, routed_tt_done_fall, routed_ff_hot_done_fall)}
+ rise_slew={routed(routed_ss_cold_done_rise_slew, routed_tt_done_rise_slew, routed_ff_hot_done_rise_slew)} fall_slew={routed(routed_ss_cold_done_fall_slew, routed_tt_done_fall_slew, routed_ff_hot_done_fall_slew)}
xout_d9 d9_event d9 binas_logic_output
+ rise={routed(routed_ss_cold_data9_rise, routed_tt_data9_rise, routed_ff_hot_data9_rise)} fall={routed(routed_ss_cold_data9_fall, routed_tt_data9_fall, routed_ff_hot_data9_fall)}
+ rise_slew={routed(routed_ss_cold_data9_rise_slew, routed_tt_data9_rise_slew, routed_ff_hot_data9_rise_slew)} fall_slew={routed(routed_ss_cold_data9_fall_slew, routed_tt_data9_fall_slew, routed_ff_hot_data9_fall_slew)}
xout_d8 d8_event d8 binas_logic_output
+ rise={routed(routed_ss_cold_data8_rise, routed_tt_data8_rise, routed_ff_hot_data8_rise)} fall={routed(routed_ss_cold_data8_fall, routed_tt_data8_fall, routed_ff_hot_data8_fall)}
+ rise_slew={routed(routed_ss_cold_data8_rise_slew, routed_tt_data8_rise_slew, routed_ff_hot_data8_rise_slew)} fall_slew={routed(routed_ss_cold_data8_fall_slew, routed_tt_data8_fall_slew, routed_ff_hot_data8_fall_slew)}
xout_d7 d7_event d7 binas_logic_output
+ rise={routed(routed_ss_cold_data7_rise, routed_tt_data7_rise, routed_ff_hot_data7_rise)} fall={routed(routed_ss_cold_data7_fall, routed_tt_data7_fall, routed_ff_hot_data7_fall)}
+ rise_slew={routed(routed_ss_cold_data7_rise_slew, routed_tt_data7_rise_slew, routed_ff_hot_data7_rise_slew)} fall_slew={routed(routed_ss_cold_data7_fall_slew, routed_tt_data7_fall_slew, routed_ff_hot_data7_fall_slew)}
xout_d6 d6_event d6 binas_logic_output
+ rise={routed(routed_ss_cold_data6_rise, routed_tt_data6_rise, routed_ff_hot_data6_rise)} fall={routed(routed_ss_cold_data6_fall, routed_tt_data6_fall, routed_ff_hot_data6_fall)}
+ rise_slew={routed(routed_ss_cold_data6_rise_slew, routed_tt_data6_rise_slew, routed_ff_hot_data6_rise_slew)} fall_slew={routed(routed_ss_cold_data6_fall_slew, routed_tt_data6_fall_slew, routed_ff_hot_data6_fall_slew)}
xout_d5 d5_event d5 binas_logic_output
+ rise={routed(routed_ss_cold_data5_rise, routed_tt_data5_rise, routed_ff_hot_data5_rise)} fall={routed(routed_ss_cold_data5_fall, routed_tt_data5_fall, routed_ff_hot_data5_fall)}
+ rise_slew={routed(routed_ss_cold_data5_rise_slew, routed_tt_data5_rise_slew, routed_ff_hot_data5_rise_slew)} fall_slew={routed(routed_ss_cold_data5_fall_slew, routed_tt_data5_fall_slew, routed_ff_hot_data5_fall_slew)}
xout_d4 d4_event d4 binas_logic_output
+ rise={routed(routed_ss_cold_data4_rise, routed_tt_data4_rise, routed_ff_hot_data4_rise)} fall={routed(routed_ss_cold_data4_fall, routed_tt_data4_fall, routed_ff_hot_data4_fall)}
+ rise_slew={routed(routed_ss_cold_data4_rise_slew, routed_tt_data4_rise_slew, routed_ff_hot_data4_rise_slew)} fall_slew={routed(routed_ss_cold_data4_fall_slew, routed_tt_data4_fall_slew, routed_ff_hot_data4_fall_slew)}
xout_d3 d3_event d3 binas_logic_output
+ rise={routed(routed_ss_cold_data3_rise, routed_tt_data3_rise, routed_ff_hot_data3_rise)} fall={routed(routed_ss_cold_data3_fall, routed_tt_data3_fall, routed_ff_hot_data3_fall)}
+ rise_slew={routed(routed_ss_cold_data3_rise_slew, routed_tt_data3_rise_slew, routed_ff_hot_data3_rise_slew)} fall_slew={routed(routed_ss_cold_data3_fall_slew, routed_tt_data3_fall_slew, routed_ff_hot_data3_fall_slew)}
xout_d2 d2_event d2 binas_logic_output
+ rise={routed(routed_ss_cold_data2_rise, routed_tt_data2_rise, routed_ff_hot_data2_rise)} fall={routed(routed_ss_cold_data2_fall, routed_tt_data2_fall, routed_ff_hot_data2_fall)}
+ rise_slew={routed(routed_ss_cold_data2_rise_slew, routed_tt_data2_rise_slew, routed_ff_hot_data2_rise_slew)} fall_slew={routed(routed_ss_cold_data2_fall_slew, routed_tt_data2_fall_slew, routed_ff_hot_data2_fall_slew)}
xout_d1 d1_event d1 binas_logic_output
+ rise={routed(routed_ss_cold_data1_rise, routed_tt_data1_rise, routed_ff_hot_data1_rise)} fall={routed(routed_ss_cold_data1_fall, routed_tt_data1_fall, routed_ff_hot_data1_fall)}
+ rise_slew={routed(routed_ss_cold_data1_rise_slew, routed_tt_data1_rise_slew, routed_ff_hot_data1_rise_slew)} fall_slew={routed(routed_ss_cold_data1_fall_slew, routed_tt_data1_fall_slew, routed_ff_hot_data1_fall_slew)}
xout_d0 d0_event d0 binas_logic_output
+ rise={routed(routed_ss_cold_data0_rise, routed_tt_data0_rise, routed_ff_hot_data0_rise)} fall={routed(routed_ss_cold_data0_fall, routed_tt_data0_fall, routed_ff_hot_data0_fall)}
+ rise_slew={routed(routed_ss_cold_data0_rise_slew, routed_tt_data0_rise_slew, routed_ff_hot_data0_rise_slew)} fall_slew={routed(routed_ss_cold_data0_fall_slew, routed_tt_data0_fall_slew, routed_ff_hot_data0_fall_slew)}
.ends
