* Binas supply and reference power
.include fixture.spice
.include ../spice/binas_analog.spice
.include ../build/logic/binas_logic_gates.spice
.param spd=1

* Drive the sine of the dynamic test
.param sine_hz=4.53125e6 sine_peak={0.8*pow(10, -0.05)}
vinp vinp_src 0 dc {vcm} sin({vcm} {sine_peak/2} {sine_hz})
vinn vinn_src 0 dc {vcm} sin({vcm} {-sine_peak/2} {sine_hz})

* Converter, with the logic supply measured apart
xanalog vinp vinn clk en spd vrefp vrefn vcm up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ stop last track outp outn ready vdd 0 binas_analog
vlogic_supply vdd vdd_logic 0
xlogic track en outp outn ready up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 stop last done
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd_logic 0 binas_logic

* Start the bridge nodes of the split arrays at VCM
* They have no DC path, so the operating point is singular without these.
.ic v(xanalog.xcdac.lsb_p)={vcm} v(xanalog.xcdac.lsb_n)={vcm}

* Load each output with 10 fF
cd9 d9 0 10f
cd8 d8 0 10f
cd7 d7 0 10f
cd6 d6 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f

* Average over whole conversions after two for start-up: eight in fast mode, two in low-power mode
* In low-power mode each conversion is 1 us, nearly all of it idle at the step cap, so the window is
* kept short. The codes move mainly the reference draw, about 4 % of the power in fast mode at tt.
* Cap the time step at 0.25 ns: with a 2 ns cap in low-power mode the gate view did not complete its
* conversions, and 0.25 ns agrees with 0.05 ns (design notes, Power bench step).
.param nconv={spd > 0.5 ? 8 : 2} power_cap=0.25n
.param from_s={clk_delay+2*period} to_s={clk_delay+(2+nconv)*period}
.tran {period/200} {to_s} 0 {power_cap}
.meas tran p_vdd avg par('-v(vdd)*i(vvdd)') from={from_s} to={to_s}
.meas tran p_vrefp avg par('-v(vrefp)*i(vvrefp)') from={from_s} to={to_s}
.meas tran p_vrefn avg par('-v(vrefn)*i(vvrefn)') from={from_s} to={to_s}
.meas tran p_vcm avg par('-v(vcm)*i(vvcm)') from={from_s} to={to_s}
.meas tran p_logic avg par('v(vdd)*i(vlogic_supply)') from={from_s} to={to_s}
.meas tran power_uw param='(abs(p_vdd)+abs(p_vrefp)+abs(p_vrefn)+abs(p_vcm))*1e6'
.meas tran logic_uw param='p_logic*1e6'
.meas tran logic_share_pct param='100*p_logic/(abs(p_vdd)+abs(p_vrefp)+abs(p_vrefn)+abs(p_vcm))'
.meas tran energy_pj param='power_uw*period*1e6'

* Take the lower of up and dn on every bit, then the highest of those, and time it above VDD/2
bovl overlap 0 v=max(max(max(min(v(up8),v(dn8)), min(v(up7),v(dn7))), max(min(v(up6),v(dn6)), min(v(up5),v(dn5)))),
+ max(max(max(min(v(up4),v(dn4)), min(v(up3),v(dn3))), max(min(v(up2),v(dn2)), min(v(up1),v(dn1)))), min(v(up0),v(dn0))))
.meas tran overlap_s integ par('v(overlap) > vdd/2 ? 1 : 0') from=0 to={to_s}
.meas tran drive_overlap_ns param='overlap_s*1e9'

* Check that every conversion of the window completed
.meas tran done_last when v(done)={vdd/2} rise={nconv} from={from_s}
.meas tran conversions_missed param='done_last < to_s ? 0 : nconv'
.end
