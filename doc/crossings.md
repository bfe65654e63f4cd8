# Binas crossings

Beyond its three sign-off corners, each block bench also runs at the four crossings that the
supply, temperature and passive ranges allow. The crossings are held to the same rows and limits
as the corners, but they stay outside CI: their configuration, crossings/binas_crossings.toml,
includes signoff/binas.toml and adds only the four corners below, and CI runs only the
configurations in signoff/.

| Crossing | Process | VDD | Temperature | Resistors and capacitors | logic_ns |
|---|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -40 C | high | 1.3 ns |
| ff_hot_lv | ff | 1.62 V | 85 C | low | 0.75 ns |
| ss_cold_rlow | ss | 1.62 V | -40 C | low | 1.8 ns |
| ff_hot_rhigh | ff | 1.98 V | 85 C | high | 0.6 ns |

At ss_cold_hv and ff_hot_lv, logic_ns is the sign-off corner's value scaled by the kit Liberty's
dfrtp_1 clock-to-output delay at the nearest characterised supply (ss_n40C_1v76 against
ss_n40C_1v60 gives 0.71, ff_100C_1v65 against ff_100C_1v95 gives 1.24). At ss_cold_hv this
overstates the logic delay a little, because no ss library is characterised above 1.76 V.

## Running them

Rerun every crossing with one command from the project's root:

```
make crossings
```

It runs the nine block benches (bootstrap, clock, comparator, ring, capture, settling, decap,
comparator_offset and comparator_noise) at the four crossings on three cores (set CORES to change
that), then the settling bench once more at ss_cold_hv with the window that the ring leaves there
(see below). The results are in build/crossings and build/crossings_settling, and the target exits
non-zero when any row is missed. It took about 15 minutes on three cores, most of it the four
capture runs and the 120 offset samples.

## Results

All figures are from the schematic, with estimated wire loads, made by `make crossings` on commit
532d097, which merged the capture change and the reshaped comparator pair (the bootstrap rows by a
rerun of that bench on commit a554fcd, whose bench has its clock block's ports corrected, and the
second settling run with the window below, at 1.35 ns as in the Makefile of that commit). The
settling bench simulates the extracted array. The comparator noise rows run at 85 C at every crossing, as they do at the
corners. The offset is |mean| plus three sigma over 30 fixed-seed samples.

| Block | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bootstrap | ron_ohm | at most 200 ohm | 98 met | 179 met | 151 met | 125 met |
| bootstrap | vpair_max_v | at most 1.98 V | 2.024 missed | 1.659 met | 1.773 met | 2.016 missed |
| clock | track_delay_ns | at most 0.5 ns | 0.231 met | 0.204 met | 0.318 met | 0.157 met |
| clock | ring_after_gate_ns | at least 0 ns | 0.192 met | 0.257 met | 0.416 met | 0.138 met |
| comparator | tdec_margin_ns | at least 0 ns | 0.101 met | 0.299 met | 0.427 met | 0.078 met |
| comparator | decisions_ok | at least 2 | 2 met | 2 met | 2 met | 2 met |
| comparator | loser_peak_vdd | at most 0.3 | 0.007 met | 0.010 met | 0.005 met | 0.011 met |
| ring | period_low_margin_ns | at least 0 ns | 0.33 met | 0.43 met | 0.54 met | 0.35 met |
| ring | period_high_margin_ns | at least 0 ns | 2.52 met | 2.42 met | 0.31 met | 3.50 met |
| ring | min_pulse_ns | at least 1 ns | 1.82 met | 1.86 met | 2.92 met | 1.34 met |
| capture | bits_left_vcm | at most 0 | 0 met | 0 met | 0 met | 0 met |
| settling | residual_max_lsb, the bench's own budget | at most 0.25 LSB | 1.40 missed | 0.0001 met | 0.005 met | 0.001 met |
| settling | residual_max_lsb, window that the ring leaves | at most 0.25 LSB | 0.18 met | | | |
| decap | c_vrefp_pf, c_vrefn_pf, c_vcm_pf | at least 20 pF | 28.6 met | 22.5 met | 22.5 met | 28.6 met |
| decap | c_vdd_pf | at least 20 pF | 23.1 met | 22.8 met | 22.9 met | 23.0 met |
| decap | zeta_vdd | at least 0.5 | 0.66 met | 0.56 met | 0.51 met | 0.73 met |
| comparator_offset | offset_mv, 3 sigma | at most 15 mV | 11.58 met | 11.36 met | 11.60 met | 11.22 met |
| comparator_noise | noise_uv_rms at 85 C | at most 350 uV | 267 met | 302 met | 276 met | 296 met |

The capture bench also counted ten ring pulses in every conversion at each crossing, and its
smallest flip-flop setup was 0.27 ns (ff_hot_rhigh).

## Ring period bounds

The ring bench takes its lower bound, the bit-cycle sum, from logic_ns: above 1.35 ns the ss_cold
sum (5.45 ns), below 0.75 ns the ff_hot sum (2.45 ns), otherwise the tt sum (3.45 ns). The upper
bound is the 6.3 ns last-bit bound everywhere. At ss_cold_rlow and ff_hot_rhigh the transistors
are those of ss_cold and ff_hot, and the ring period is the same to 0.2 ps (5.800 and 2.723 ns), so
the ss_cold and ff_hot sums that the bench applies are the right ones.

At the two supply crossings the bench applies the tt sum, and neither is right:

| Step of the bit cycle | ss_cold_hv | ff_hot_lv |
|---|---|---|
| Decision for half an LSB (comparator bench) | 0.70 ns | 0.50 ns |
| Kit input cell and adc_bridge | 0.18 ns | 0.12 ns |
| SAR logic (logic_ns) | 1.3 ns | 0.75 ns |
| Kit output buffer, break before make and settling to 0.25 LSB | 1.5 ns | 1.55 ns |
| Sum | 3.68 ns | 2.92 ns |
| Ring period | 3.78 ns | 3.88 ns |

The input cell and, at ff_hot_lv, the buffer and settling steps are the sign-off corner's budget
scaled by the same Liberty ratio. The buffer and settling step at ss_cold_hv comes from the
settling bench run at that crossing with longer windows (0.21 LSB at 1.5 ns after the logic edge
on the earlier circuit). At ff_hot_lv the ring has about 1 ns to spare over the sum, so the tt
bound is merely stricter than needed there. At ss_cold_hv the ring runs nearly as fast as at tt
(3.78 against 3.80 ns), because its current follows the supply, while the logic and the drivers
stay slow; since the ring waits for ready, the period is now 0.1 ns above the sum.

## Misses

**Settling at ss_cold_hv with the bench's own budget.** At VDD above 1.9 V the settling bench
takes the ff_hot budget: a 3 ns cycle, 0.25 ns for the buffer and a 1.0 ns window. With ss drivers
at -40 C that leaves 1.40 LSB. The time that the ring actually leaves after the logic edge is its
period less the decision, the input cell and the logic, 3.78 - 0.70 - 0.18 - 1.3 = 1.60 ns. The
second settling run of `make crossings` uses exactly that (a 1.35 ns window after the 0.25 ns
buffer) and leaves 0.18 LSB, so the converter settles at this crossing; the miss is the bench's
choice of budget by supply alone. On the circuit before the capture change the ring ran at
3.65 ns there and the same run left 0.33 LSB.

**Comparator decision at ff_hot_rhigh, now met.** 0.511 ns against the 0.5 ns share at ff_hot
with the first input pair, because the MIM capacitors on the integrating nodes are at cap high
while the transistors are fast. The reshaped pair gives a 0.078 ns margin there.

**Bootstrap pair voltage at both 1.98 V crossings.** 2.024 V at ss_cold_hv and 2.016 V at
ff_hot_rhigh. The cause is the one at ff_hot, described in the Binas design notes (Bootstrap switch):
with a 1.98 V supply every device that spans the rails meets the 1.98 V rule with no margin.

**Comparator noise at three crossings, now met.** 378, 352 and 352 uV at ff_hot_lv, ss_cold_rlow and
ff_hot_rhigh with the first input pair; 302, 276 and 296 uV with the reshaped one.

The bootstrap's Ron reaches 179 ohm at ff_hot_lv, with a 20 fF load on the switch gate and only
1.62 V of boost. The VDD damping is 0.51 at ss_cold_rlow, where its poly resistor is low.
