* Binas fitted transfer at each sign-off corner, for placing DC levels
* The converter's own offset and gain from an offset and gain fit of the DC staircase (schematic
* with the extracted array, one `signoff sim` of staircase at each corner in fast mode, and at
* ff_hot in slow mode too, on the tree that added the comparator's 1.75 um kick capacitors; those
* runs' levels came from a fit with 1.5 um capacitors and sat up to 1 LSB from code centres, and the
* fast-mode gain serves both modes). The fitted code of a differential input v
* is fit_gain*v/lsb + 511.5 + fit_offset, so code m is centred at (m - 511.5 - fit_offset)*lsb/fit_gain.
* The corner is told by logic_ns (0.9, 1.8 and 0.6 ns at tt, ss_cold and ff_hot); a crossing takes
* the values of the corner whose logic_ns band it falls in.
.param lsb={1.6/1024}
.param fit_ss={logic_ns > 1.35 ? 1 : 0} fit_ff={logic_ns < 0.75 ? 1 : 0}
.param fit_offset={fit_ss > 0.5 ? 0.0735 : (fit_ff > 0.5 ? (spd > 0.5 ? 0.0767 : -0.0470) : -0.0438)}
.param fit_gain={fit_ss > 0.5 ? 1.04823 : (fit_ff > 0.5 ? 1.06399 : 1.05529)}
