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
that). The results are in build/crossings, and the target exits non-zero when any row is missed.
It took 10.5 minutes on three cores, most of it the four capture runs and the 120 offset samples.

## Results

All figures come from one run of `make crossings` on commit 28ecf6d. Every block is the schematic
with estimated wire loads, except the settling bench, which simulates the extracted array. The
comparator noise rows run at 85 C at every crossing, as they do at the corners. The offset is the
larger magnitude of mean less and mean plus three sigma over 30 fixed-seed samples.

| Block | Figure | Limit | ss_cold_hv | ff_hot_lv | ss_cold_rlow | ff_hot_rhigh |
|---|---|---|---|---|---|---|
| bootstrap | ron_ohm | at most 200 ohm | 98 met | 179 met | 151 met | 125 met |
| bootstrap | vpair_max_v | at most 1.98 V | 2.024 missed | 1.659 met | 1.773 met | 2.016 missed |
| clock | track_delay_ns | at most 0.5 ns | 0.231 met | 0.204 met | 0.318 met | 0.157 met |
| clock | ring_after_gate_ns | at least 0 ns | 0.192 met | 0.257 met | 0.416 met | 0.138 met |
| comparator | tdec_margin_ns | at least 0 ns | 0.143 met | 0.290 met | 0.416 met | 0.087 met |
| comparator | decisions_ok | at least 2 | 2 met | 2 met | 2 met | 2 met |
| comparator | loser_peak_vdd | at most 0.3 | 0.008 met | 0.010 met | 0.006 met | 0.010 met |
| ring | period_low_margin_ns | at least 0 ns | 0.32 met | 0.43 met | 0.54 met | 0.35 met |
| ring | period_high_margin_ns | at least 0 ns | 2.53 met | 2.42 met | 0.31 met | 3.50 met |
| ring | min_pulse_ns | at least 1 ns | 1.81 met | 1.84 met | 2.89 met | 1.33 met |
| capture | bits_left_vcm | at most 0 | 0 met | 0 met | 0 met | 0 met |
| settling | residual_max_lsb | at most 0.25 LSB | 0.184 met | 0.008 met | 0.005 met | 0.001 met |
| decap | c_vrefp_pf, c_vrefn_pf, c_vcm_pf | at least 20 pF | 28.6 met | 22.5 met | 22.5 met | 28.6 met |
| decap | c_vdd_pf | at least 20 pF | 23.1 met | 22.8 met | 22.9 met | 23.0 met |
| decap | zeta_vdd | at least 0.5 | 0.66 met | 0.56 met | 0.51 met | 0.73 met |
| comparator_offset | offset_mv, 3 sigma | at most 15 mV | 11.88 met | 11.81 met | 11.90 met | 11.57 met |
| comparator_noise | noise_uv_rms at 85 C | at most 350 uV | 272 met | 296 met | 270 met | 301 met |

The capture bench also counted exactly ten ring pulses in every conversion at each crossing, and
its smallest flip-flop setup was 0.27 ns (ff_hot_rhigh).

## Bit-cycle budgets

The ring, comparator and settling benches take the budget of the bit cycle from logic_ns: above
1.35 ns the ss_cold budget (sum 5.45 ns), below 0.75 ns the ff_hot budget (sum 2.45 ns), otherwise
the tt budget (sum 3.45 ns). The upper bound of the ring period is the 6.3 ns last-bit bound
everywhere. At ss_cold_rlow and ff_hot_rhigh the transistors are those of ss_cold and ff_hot, and
the fast ring period is within 4 ps of the sign-off corner's (5.986 and 2.800 ns), so the ss_cold
and ff_hot budgets are the right ones there.

At the two supply crossings the benches apply the tt budget. The sums below check it against the
steps that the crossing really has:

| Step of the bit cycle | ss_cold_hv | ff_hot_lv |
|---|---|---|
| Decision for half an LSB (comparator bench) | 0.66 ns | 0.51 ns |
| Kit input cell and adc_bridge | 0.18 ns | 0.12 ns |
| SAR logic (logic_ns) | 1.3 ns | 0.75 ns |
| Kit output buffer, break before make and settling to 0.25 LSB | 1.6 ns | 1.55 ns |
| Sum | 3.74 ns | 2.93 ns |
| Ring period | 3.77 ns | 3.88 ns |

The input cell and, at ff_hot_lv, the buffer and settling steps are the sign-off corner's budget
scaled by the same Liberty ratio. The buffer and settling step at ss_cold_hv is the settling
bench's tt budget (0.4 ns for the buffer and a 1.2 ns window, 0.184 LSB left), which is the time
that the ring leaves after the logic edge there: 3.77 - 0.66 - 0.18 - 1.3 = 1.63 ns. At ff_hot_lv
the ring has about 1 ns to spare over the sum, so the tt budget is merely stricter than needed. At
ss_cold_hv the ring runs nearly as fast as at tt (3.77 against 3.80 ns), because its current
follows the supply, while the logic and the drivers stay slow. The ring waits for ready, so the
period stays 0.03 ns above the sum there; the settling bench's 4.5 ns cycle is longer than this
ring's, and a run on commit 532d097 with a 3.0 ns cycle and the same 1.6 ns from the logic edge
left 0.18 LSB too.

## Misses

**Bootstrap pair voltage at both 1.98 V crossings.** 2.024 V at ss_cold_hv and 2.016 V at
ff_hot_rhigh. The cause is the one at ff_hot, described in the Binas design notes (Bootstrap
switch): with a 1.98 V supply every device that spans the rails meets the 1.98 V rule with no
margin. The row bootstrap_pair_voltage stands in signoff/pending with its three recorded attempts,
and these two crossings stay missed with it.

**Settling at ss_cold_hv, now met.** Until commit 28ecf6d the settling bench picked its budget by
supply alone, so at 1.98 V it took the ff_hot budget (a 3 ns cycle, 0.25 ns for the buffer and a
1.0 ns window) and left 1.40 LSB with ss drivers at -40 C. It now picks the budget by logic_ns, as
the ring and comparator benches do, and leaves 0.184 LSB.

**Comparator decision at ff_hot_rhigh, now met.** 0.511 ns against the 0.5 ns share at ff_hot
with the first input pair, because the MIM capacitors on the integrating nodes are at cap high
while the transistors are fast. The reshaped pair gives a 0.087 ns margin there.

**Comparator noise at three crossings, now met.** 378, 352 and 352 uV at ff_hot_lv, ss_cold_rlow
and ff_hot_rhigh with the first input pair; 296, 270 and 301 uV with the reshaped one.

The bootstrap's Ron reaches 179 ohm at ff_hot_lv, with a 20 fF load on the switch gate and only
1.62 V of boost. The damping of the VDD decoupling cell is 0.51 at ss_cold_rlow, where its poly
resistor is low.
