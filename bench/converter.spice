* Binas converter on the bench fixture
.include fixture.spice
.include ../spice/binas_analog.spice
.include ../spice/binas_adc.spice

* Solve with KLU and cap the time step by mode
* Low-power mode takes a 2 ns cap: the staircase gave the same codes as with 0.5 ns.
.option klu
.param step_cap={spd > 0.5 ? 0.5n : 2n}

* Converter under test
xadc vinp vinn clk en spd vrefp vrefn vcm d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 binas_adc

* Start the bridge nodes of the split arrays at VCM
* They have no DC path, so the operating point is singular without these.
.ic v(xadc.xanalog.xcdac.lsb_p)={vcm} v(xadc.xanalog.xcdac.lsb_n)={vcm}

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
