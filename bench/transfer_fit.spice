* Binas fitted transfer at each sign-off corner, for placing DC levels
* The converter's own offset and gain from an offset and gain fit of the DC staircase (schematic
* with the extracted array, `signoff sim` of staircase at each corner and in both modes on commit
* 532d097, whose levels sat one LSB from the ideal transitions into 256, 512 and 768; the gain is the
* same in both modes to 0.002 %). The fitted code of a differential input v
* is fit_gain*v/lsb + 511.5 + fit_offset, so code m is centred at (m - 511.5 - fit_offset)*lsb/fit_gain.
* The corner is told by logic_ns (0.9, 1.8 and 0.6 ns at tt, ss_cold and ff_hot); a crossing takes
* the values of the corner whose logic_ns band it falls in.
.param lsb={1.6/1024}
.param fit_ss={logic_ns > 1.35 ? 1 : 0} fit_ff={logic_ns < 0.75 ? 1 : 0}
.param fit_offset={fit_ss > 0.5 ? -0.0922 : (fit_ff > 0.5 ? (spd > 0.5 ? -0.1464 : -0.0844) : 0.1037)}
.param fit_gain={fit_ss > 0.5 ? 1.03949 : (fit_ff > 0.5 ? 1.05308 : 1.04546)}
