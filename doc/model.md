# Binas real-number model

model/binas_model.sv is a real-number SystemVerilog model of the whole converter. It wraps the SAR
logic that is built (rtl/binas_sar.sv, instance `sar`) with the analog blocks written as their
equations, and it is what you simulate for chip-level work and for records too long for the
transistors: the 4096-sample SNDR and the 2^20-sample sine histogram of the sign-off. Every
parameter is read from a file when the simulation starts, so one build serves every corner and
mismatch sample. It compiles in Verilator 5 (`--timing`) and in Icarus 13 (`-g2012`).

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| vinp, vinn | input | real | Analog inputs in volts, sampled when CLK falls |
| vrefp, vrefn, vcm | input | real | Reference and common-mode levels in volts, read when a plate moves |
| clk | input | logic | High is the track phase, as the CLK pin |
| en | input | logic | 0 clears the logic and stops a conversion, as the EN pin |
| spd | input | logic | 1 is fast mode, as the SPD pin |
| data[9:0] | output | logic | DATA from the logic |
| done | output | logic | DONE from the logic |

The timescale is 1 ns / 1 ps. Two plusargs are read at start: `+binas_params=PATH` names the
parameter file (ideal values when it is absent), and `+seed=N` seeds the model's own Gaussian
generator, which gives the same sequence in both simulators. The variable `expected` holds the
code that an ideal SAR with the model's own weights and offset, and no noise, gives for the held
sample. It is set when the sample is taken, for a testbench to compare with DATA.

## Conversion

When CLK falls, each top plate holds its input plus a Gaussian draw of sqrt(kT/C) for its own
top-plate capacitance. From then on the comparator sees

    v = (vinp_held - vinn_held) + sum over bits of (w_pk * dp_k - w_nk * dn_k) / 511 - offset + n

where dp_k and dn_k are the bottom plates of bit k relative to their level at the sample, w_pk and
w_nk are the bit's weights on each side (a bottom-plate step of 1 V moves its top plate by w/511 V),
and n is a Gaussian draw of the comparator's noise for each decision. outp wins when v is
positive.

Each decision takes

    t = decision_ns + regeneration_ns * ln(decision_input / |v|)

below half an LSB (decision_input, 0.8 mV), and is interpolated in log |v| from there to
fastest_ns at fastest_input (100 mV) and above. The ring's first rising edge comes start_fast_ns
after CLK falls, each high phase lasts high_fast_ns and each low phase period_fast_ns minus
high_fast_ns. ready rises with the decision and falls reset_ns after the ring's falling edge.

A decision that comes after the ring's own high phase is never lost. The ring holds its clock high
until a delayed copy of ready (design review R12), so the falling edge comes wait_fast_ns after
ready and the conversion stretches by the difference. The logic captures the bit on ready as
always, and its plate moves, but the next bit has less time to settle.

The logic's up and dn outputs move a bit's plates path_ns after ready, the routed logic's slowest
arrival from ready at its pin to a driver control at the run's corner (flow/delays.tcl). Each
plate holds for leave_ns, while the driver's break before make acts, and then settles exponentially, so that the share residual_k of its step remains at settle_ns, the
instant at which the settling bench reads it. A decision that comes so late that the plates of
the bit before it have not moved corrupts the next bit, as in the circuit.

After D0 the ring stops, and the logic raises DONE with DATA. A rising CLK, or any change of EN,
ends a conversion in progress: the comparator resets, the logic clears on track, and DONE stays
low. EN rising while CLK is low starts a conversion of whatever the plates hold, as in the circuit.

## Parameter file

One `key = number` a line. Blank lines and lines that begin with # are skipped. An unknown key, a
line of another form, a number with other characters, a line cut short and a value out of its
range each stop the simulation with a message.

| Key | Unit | Ideal value | Made from |
|---|---|---|---|
| weight_p0 .. weight_p8, weight_n0 .. weight_n8 | ideal LSB of 511 | 2^k | cdac_weights deck on this run's extracted array, with this sample's MIM mismatch |
| capacitance_p, capacitance_n | F | 0.63e-12 | the same deck's capacitance matrix |
| temperature | C | 27 | the corner |
| offset | V | 0 | comparator_offset deck, this sample |
| noise | V rms | 0 | comparator_noise deck, an estimate from .noise at the corner's temperature |
| decision_ns, decision_input | ns, V | 0.55, 0.8e-3 | model_timing deck, half an LSB |
| regeneration_ns | ns | 0.02 | model_timing deck, from the decisions at half an LSB and at 1 uV |
| fastest_ns, fastest_input | ns, V | 0.45, 0.1 | model_timing deck, 100 mV |
| start_fast_ns, period_fast_ns, high_fast_ns | ns | 1.0, 3.8, 1.9 | model_timing deck, CLK through binas_clock to the ring |
| wait_fast_ns | ns | 0.8 | model_timing deck, a ring whose ready comes late |
| reset_ns | ns | 0.2 | model_timing deck, ring falling edge to ready falling |
| path_ns | ns | 1.1 | routed arrival from ready to the slowest up or dn rise, from the delays file that the flow writes |
| leave_ns, settle_ns | ns | 0.4, 1.6 | model_settling deck |
| residual0 .. residual8 | share of the step | 0 | model_settling deck |
| start_slow_ns, period_slow_ns, high_slow_ns, wait_slow_ns | ns | 2, 25, 12.5, 5 | not measured (the bench runs fast mode) |
| silent | 0 or 1 | 0 | 1 turns the kT/C and comparator noise off |

python3 -m binas.model makes these from block simulations through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, so every figure belongs to the run's own corner, sample and netlist. The array
and the comparator offset carry the sample's mismatch. Timing, settling and noise are corner
figures, and their decks run with mismatch off, because an offset of a few millivolts would
swamp the 1 uV input that the regeneration time constant needs. ngspice has no periodic noise
analysis, so the noise is the comparator bench's estimate from .noise, weighted by the
integration window, and the model states no more than that.

## Records

model/binas_model_run.sv drives the model with a 25 ns track phase in every period and writes one
code a line for each conversion, or -1 for one that did not raise DONE. `make model` builds it
with Verilator into build/model/binas_model_run.

| Plusarg | Meaning |
|---|---|
| +period_ns=P | CLK period in ns (100) |
| +spd=0 or 1 | SPD level (1) |
| +conversions=N | conversions to record |
| +sine=AMP,FREQ_HZ,PHASE_RAD,OFFSET | differential input, evaluated when CLK falls |
| +inputs=FILE | one differential input in volts a line, held through its conversion |
| +out=FILE | the codes |
| +binas_params=PATH, +seed=N | as for the model |

## The model bench

The sign-off bench `model` (signoff/binas.toml) runs the decks above at its corner and sample,
then the model: 4096 conversions of a -1 dBFS sine at bin 1855 of 4096 (4.5288 MHz) in fast mode,
whose four-parameter fit gives sndr_db, offset_lsb and gain_error_pct, and 2^20 conversions of a
sine 3 % beyond the model's own code range, whose histogram gives dnl_lsb, inl_lsb and
missing_codes over codes 1 to 1022. The seeds follow the sample number. `make model-sndr` and
`make dnl` run it at CORNER.
