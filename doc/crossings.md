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

It runs the eight block benches (bootstrap, clock, comparator, ring, settling, decap,
comparator_offset and comparator_noise) at the four crossings on three cores (set CORES to change
that), then the settling bench once more at ss_cold_hv with the window that the ring leaves there
(see below). The results are in build/crossings and build/crossings_settling, and the target exits
non-zero when any row is missed. It takes about 9 minutes on three cores (22 CPU minutes, half of
them the 120 offset samples).

## Results

All figures are from the schematic, with estimated wire loads, made by `make crossings` on the
commit that added this document. The comparator noise rows run at 85 C at every crossing, as they
do at the corners. The offset is |mean| plus three sigma over 30 fixed-seed samples.

| Block | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bootstrap | ron_ohm | at most 200 ohm | 98 met | 179 met | 151 met | 125 met |
| bootstrap | vpair_max_v | at most 1.98 V | 2.024 missed | 1.659 met | 1.773 met | 2.016 missed |
| clock | track_delay_ns | at most 0.5 ns | 0.231 met | 0.204 met | 0.318 met | 0.157 met |
| clock | ring_after_gate_ns | at least 0 ns | 0.160 met | 0.227 met | 0.359 met | 0.116 met |
| comparator | tdec_margin_ns | at least 0 ns | 0.057 met | 0.183 met | 0.334 met | -0.011 missed |
| comparator | decisions_ok | at least 2 | 2 met | 2 met | 2 met | 2 met |
| ring | period_low_margin_ns | at least 0 ns | 0.20 met | 0.31 met | 0.35 met | 0.27 met |
| ring | period_high_margin_ns | at least 0 ns | 2.65 met | 2.54 met | 0.50 met | 3.58 met |
| ring | min_pulse_ns | at least 1 ns | 1.81 met | 1.83 met | 2.88 met | 1.32 met |
| settling | residual_max_lsb | at most 0.25 LSB | 1.03 missed | 0.00004 met | 0.004 met | 0.0009 met |
| settling | residual_max_lsb, window that the ring leaves | at most 0.25 LSB | 0.33 missed | | | |
| decap | c_vrefp_pf, c_vrefn_pf, c_vcm_pf | at least 20 pF | 28.6 met | 22.5 met | 22.5 met | 28.6 met |
| decap | c_vdd_pf | at least 20 pF | 23.1 met | 22.8 met | 22.9 met | 23.0 met |
| decap | zeta_vdd | at least 0.5 | 0.66 met | 0.56 met | 0.51 met | 0.73 met |
| comparator_offset | offset_mv, 3 sigma | at most 15 mV | 11.65 met | 11.86 met | 11.67 met | 11.63 met |
| comparator_noise | noise_uv_rms at 85 C | at most 350 uV | 328 met | 378 missed | 352 missed | 352 missed |

## Ring period bounds

The ring bench takes its lower bound, the bit-cycle sum, from logic_ns: above 1.35 ns the ss_cold
sum (5.45 ns), below 0.75 ns the ff_hot sum (2.45 ns), otherwise the tt sum (3.45 ns). The upper
bound is the 6.3 ns last-bit bound everywhere. At ss_cold_rlow and ff_hot_rhigh the transistors
are those of ss_cold and ff_hot, and the ring period is the same to 0.2 ps (5.800 and 2.723 ns), so
the ss_cold and ff_hot sums that the bench applies are the right ones.

At the two supply crossings the bench applies the tt sum, and neither is right:

| Step of the bit cycle | ss_cold_hv | ff_hot_lv |
|---|---|---|
| Decision for half an LSB (comparator bench) | 0.74 ns | 0.62 ns |
| Kit input cell and adc_bridge | 0.18 ns | 0.12 ns |
| SAR logic (logic_ns) | 1.3 ns | 0.75 ns |
| Kit output buffer, break before make and settling to 0.25 LSB | 1.5 ns | 1.55 ns |
| Sum | 3.72 ns | 3.04 ns |
| Ring period | 3.65 ns | 3.76 ns |

The input cell and, at ff_hot_lv, the buffer and settling steps are the sign-off corner's budget
scaled by the same Liberty ratio. The buffer and settling step at ss_cold_hv comes from the
settling bench run at that crossing with longer windows (0.21 LSB at 1.5 ns after the logic edge,
0.041 LSB at 1.75 ns). At ff_hot_lv the ring has about 0.7 ns to spare over the sum, so the tt
bound is merely stricter than needed there. At ss_cold_hv the ring runs as fast as at tt (3.65
against 3.68 ns), because its current follows the supply, while the logic and the drivers stay
slow. The period is then shorter than the sum, and the bench's tt bound hides it.

## Misses

**Settling at ss_cold_hv.** At VDD above 1.9 V the settling bench takes the ff_hot budget: a 3 ns
cycle, 0.25 ns for the buffer and a 1.0 ns window. With ss drivers at -40 C that leaves bits 8
and 7 at 0.90 and 1.03 LSB. The time that the ring actually leaves after the logic edge is its
period less the decision, the input cell and the logic, 1.43 ns. The second settling run of
`make crossings` uses exactly that (a 1.18 ns window after the 0.25 ns buffer) and still leaves
0.33 LSB on bit 7, so the row is missed at this crossing unless the logic is well under the 1.3 ns
assumed. The fix belongs to the ring: its period at high supply must not fall below the
slow-process sum.

**Comparator decision at ff_hot_rhigh.** 0.511 ns against the 0.5 ns share at ff_hot, because the
MIM capacitors on the integrating nodes are at cap high while the transistors are fast.

**Bootstrap pair voltage at both 1.98 V crossings.** 2.024 V at ss_cold_hv and 2.016 V at
ff_hot_rhigh. The cause is the one at ff_hot, described in the Binas design notes (Bootstrap switch):
with a 1.98 V supply every device that spans the rails meets the 1.98 V rule with no margin.

**Comparator noise at three crossings.** 378 uV at ff_hot_lv and 352 uV at ss_cold_rlow and
ff_hot_rhigh, against 350 uV. This follows the misses at tt and ff_hot, and all of them wait for
the input pair to be revisited.

The bootstrap's Ron reaches 179 ohm at ff_hot_lv, with a 20 fF load on the switch gate and only
1.62 V of boost. The VDD damping is 0.51 at ss_cold_rlow, where its poly resistor is low.
