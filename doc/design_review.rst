Binas design review
===================

The plan was reviewed before design work by separate review runs that had no part in it. They traced
concrete cases through the plan by hand. Each finding below was answered in the design, and
the last column names the bench or row of the sign-off configuration that covers it, or says
why none does yet. Rows R1 to R11 come from the first review of the plan. Rows C1 and C2 come
from a second reading of the plan, which was not simulated. Rows R12 to R19
come from the review of the first build. Row C3 is a fault that the logic bench found, and the
arming latch that answers it has not had a review of its own. Row C4 is a fault that the model
agreement found at ff_hot, and its fix has not had a review of its own either. Row C5 is a fault
that the power bench found once the logic's cells were extracted, and its fix has not had a
review of its own. Row C6 gathers datasheet statements that a reading of the datasheet against
transistor runs found unsupported; its fix changes documents only. Row C7 is a fault that the
start-up bench found, and its fix has not had a review of its own.
Rows V1 to V3 come from a review of the first version of the bit-cycle change that answers R12
and R13, made before that version was built; the review simulated the cases named. Rows V4 to V6
come from a second review of the revised change, also before it was built; it estimated V5 by
hand and simulated the other two cases. Rows R27 to R36 come from the review of the third build,
which simulated the cases that it names; R20 to R26 and R37 of that review are still open and stand
in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - At ss_cold in fast mode the decision, input cell, logic and break before make left under
       1 ns of the bit cycle for DAC settling, and capturing on a ring edge moved the DAC after
       the next decision.
     - fatal
     - Each decision is captured on the comparator's ready, with one flip-flop to the driver
       control. Ring enable comes from binas_clock. logic_ns is 0.9, 1.8 and 0.6 ns.
     - sine64 last_bit_margin_ns at every corner (row last_bit_margin); ring bench margins
       against both period bounds (rows ring_period_low and ring_period_high).
   * - R2
     - The bit-8 move rang the references (10 pF behind 1 nH and 2 ohm), leaving about 1.4 LSB
       at the D8 decision, so codes 255 and 767 went missing.
     - fatal
     - binas_decap puts at least 20 pF on each reference and VCM, measured at its node voltage,
       with a series poly resistor for critical damping.
     - settling bench, each bit's residual at its next decision (row settling_residual, at
       most 0.25 LSB); staircase levels one LSB either side of codes 256, 512 and 768.
   * - R3
     - 26 to 33 flip-flops clocked on every ring cycle cost 13 to 18 pJ a conversion and took
       fast mode to 294 to 341 uW.
     - fatal
     - Each decision has its own strobe, only the four-bit step counter sees every ring cycle,
       and DATA loads once a conversion.
     - power bench at tt in both modes with the logic as kit transistors, printing logic_uw and
       logic_share_pct (rows power_fast and power_slow).
   * - R4
     - Two correct models of the 64-point SINAD differ by more than 1.5 dB about one time in five,
       from quantization alone.
     - serious
     - The agreement run takes the model's gain, offset and sampling delay from the transistor
       fit before comparing.
     - tests/test_align.py: an ideal quantizer against a copy with 1 % gain and 0.3 LSB offset
       differs by more than 0.7 dB before alignment and less after it, at a phase of 16 degrees
       (at the bench's 17 degrees the gap before alignment is only 0.29 dB). Over 360 phases the
       aligned gap still exceeds 0.7 dB at 50 of them and reaches 1.94 dB (design notes,
       Measurement code), so alignment narrows the draw without removing it. sine64 prints
       sinad_gap_db at every corner (row model_agreement).
   * - R5
     - At ff_hot with 33 fF of top-plate parasitic the DAC reached 0.753 V, so staircase levels
       at 0.8 V and the end codes of the histogram clipped.
     - serious
     - Top-plate parasitic at most 25 fF a side, staircase within plus and minus 0.70 V,
       histogram sine beyond the code range.
     - staircase at ff_hot (row function_corners); the model bench's sine histogram overdrives
       the model's own code range by 3 % at every corner and sample (row model_missing_codes).
   * - R6
     - SPD falling mid-conversion left the ring running through track, and DONE flagged a code
       that mixed two samples.
     - serious
     - CLK rising clears the conversion state, stops the ring through ring enable and returns
       the drivers to VCM.
     - spd_change bench at tt: SPD falls in one conversion and returns in a later one with a
       100 ns clock (rows spd_change_flags and spd_change_recovery). The logic bench changes
       EN, SPD and CLK at every phase of a conversion in both modes (row logic_bench).
   * - R7
     - A ring biased by a poly resistor ran at 3.9 ns at ss with res low while the comparator
       and logic stayed slow.
     - serious
     - The ring bias is made of transistors only, so the period follows the transistor corner.
     - ring bench at every corner (rows ring_period_low and ring_period_high). The ring bench
       was also run once outside CI at ss with res low, ff with res high and ff at 85 C and
       1.62 V, and held both bounds (5.80, 2.72 and 3.76 ns). `make crossings` runs every block
       bench at the four crossings; at ss, -40 C and 1.98 V the ring's 3.77 ns stays 0.03 ns above
       the sum of that crossing's own steps, which the bench's tt bound does not check directly
       (Binas crossings, Bit-cycle budgets).
   * - R8
     - dac_bridge has ramp times only, so logic_ns as a ramp carried half the routed bound.
     - serious
     - logic_ns is the d_cosim delay, the dac_bridge ramps are 0.1 ns and the adc_bridge delays
       1 ps, all set in the co-simulated view.
     - staircase at every corner and in both modes prints the delay from ready to the bit-8
       driver control over logic_ns plus the measured delays of the kit cells on that path (rows
       logic_delay_low and logic_delay_high, 0.9 to 1.1).
   * - R9
     - A fault on a model row reruns 30 model runs and added about 30 minutes to CI.
     - serious
     - The model bench must stay within 1 CPU minute, and the circuit fault aims at
       function_typical.
     - The faults check's time in report.json of the whole CI run: 844 s for the three faults
       of the converter in the clean-clone CI run of commit 6a5c9ea, whose whole CI took about
       67 minutes. The model bench prints the CPU time of each of its simulations to its log
       (doc/model.md, CPU time).
   * - R10
     - Ring enable falling during the NAND's active edge gave a runt pulse after DONE.
     - minor
     - binas_ring lets enable fall only while the NAND's feedback input is low. binas_clock
       clears ring enable from D0's own ready, which falls inside that window, so a late D0
       decision can no longer let a spare pulse through.
     - staircase counting ring pulses in every conversion (rows ring_pulses_min and
       ring_pulses_max, exactly ten); capture bench printing ring pulses per conversion.
   * - R11
     - At Vin = 1.2 V the boosted gate sits near 2.5 to 2.85 V over a grounded bulk, against a
       1.98 V rule on every terminal pair.
     - minor
     - The rule covers gate to source, gate to drain and drain to source; the switch's gate to
       bulk is exempt while its channel is on.
     - bootstrap bench at Vin = 1.2 V printing ron_1v2_ohm and vpair_max_v (rows bootstrap_ron
       and bootstrap_pair_voltage). It holds at ss_cold (1.814 V) and tt, and is open at ff_hot
       (2.017 V after three recorded attempts, listed in signoff/pending).
   * - C1
     - With DATA clocked by DONE and D0 captured by the ready edge that also sets DONE, static
       timing checks the path a conversion late, so the flow may delay D0 past DONE and the
       converter keeps nine bits.
     - serious
     - D0 is captured on its own gated copy of ready, and DONE and the result are loaded on the
       rise of bit 0 decided, an OR gate and a kit delay cell after the D0 flip-flops, in the same
       conversion.
     - The capture bench runs the gate view with kit cells as transistors and counts completed
       conversions. The flow times D0 to DATA[0] on the load strobe that D0 raises (rows
       setup_slack and hold_slack), and the logic bench runs the routed netlist with its delays
       at both corners.
   * - C2
     - DATA leaves its flip-flops a clock-to-output delay after DONE rises, so a user who
       registers DATA on DONE can capture the old code or a mixture.
     - serious
     - The DONE pin is driven from a copy of the load strobe delayed by a kit delay cell, so
       every DATA pin settles before DONE rises.
     - staircase at every corner and in both modes prints the time from the last DATA pin change
       to DONE rising at the pins (row data_setup, at least 0.2 ns). The flow holds DATA 0.2 ns
       ahead of DONE at its slow and fast corners (row setup_slack).
   * - R12
     - At ss_cold a decision at about 14 uV raised ready just after ring_clk fell, as a 0.56 ns
       pulse too short to pass the strobe decode, while the step counter still advanced, so the
       bit's capacitor stayed at VCM.
     - serious
     - binas_ring holds ring_clk high until a copy of ready delayed by two of its own starved
       stages, so no decision is cut short. The step counter is gone: each bit's flip-flops are
       clocked by ready through a kit clock gate that is enabled only for the next undecided
       bit, so the capture and the advance are one event. D0's capture stops the ring.
     - capture bench with the logic as kit transistors, residues of 5 to 50 uV and 0.3 V at
       every corner (row capture_bits_left, no bit left at VCM); it also prints ring pulses per
       conversion and ready's shortest high and low. Ring bench with ready from its comparator
       load (rows ring_period_low, ring_period_high and ring_runt). The model's ring waits for a
       late ready by the time that the model's timing deck measures, and its unit tests hold a
       3 ns decision to within one LSB and an over-long plate path to a corrupted next bit.
   * - R13
     - At 1 uV or less the losing comparator output rose to 0.81 V in the common-mode dip at tt,
       so both flip-flops of a bit could capture 1 and the driver then joined VREFP to VREFN.
     - serious
     - The outputs are driven by sense devices that conduct only once the latch nodes split.
       binas_driver turns VREFP on only for up alone, VREFN only for dn alone and VCM only for
       neither, and every switch off when both are high.
     - comparator bench at 0 and 1 uV at every corner (row comparator_loser, at most 0.3 VDD);
       every converter deck prints drive_overlap_ns (rows drive_overlap_staircase, _sine64,
       _ripple, _spd_change and _power, all 0); the capture bench prints bits_both_driven. The
       power bench at a 0.05 ns step agrees with the signed-off 0.25 ns step at tt in both modes
       (design notes, Power bench step).
   * - R14
     - DONE's setup to the DATA pins holds in the co-simulated view, whose logic has one delay,
       but nothing checks it on gates with their own delays.
     - serious
     - The delay cell moves inside binas_sar's netlist, and the setup becomes a timing
       constraint of its flow.
     - staircase row data_setup on the co-simulated view at every corner and in both modes; the
       flow's constraint at its slow and fast corners (row setup_slack); the logic bench on the
       routed netlist with its delays requires 0.2 ns at both corners.
   * - C3
     - A 2 ns EN low pulse inside a conversion cleared the decisions, and EN high restarted the
       ring at once on the held sample while the plates still returned to VCM, so DONE flagged
       wrong codes (logic bench, routed netlist at ss_cold).
     - serious
     - An arming latch in the logic (kit dlxtp_1) is set in the track phase with EN high and
       cleared by EN low. Only an armed conversion opens the bit strobes, so a conversion cut by
       EN gives no DONE and the next one follows a full track phase.
     - logic bench with EN, SPD and CLK changed in every phase, on the RTL and on the routed
       netlist at ss_cold and ff_hot (row logic_bench); the reset test (row logic_reset).
   * - C4
     - The comparator's clock edge kicked both top plates down by up to 15 mV, and the bottom
       plates held by NMOS to VREFN and by PMOS to VREFP shared the kick unequally, so a
       code-dependent differential error of up to 0.3 LSB reached the decision. At ff_hot a
       residue of -0.17 LSB was taken as positive (sine64 4.71 dB from the model, staircase
       0.88 LSB after fit).
     - serious
     - A 1.75 um MIM capacitor from ring_clk to each comparator input lifts both plates as the
       tail falls (design notes, Comparator).
     - sine64 at every corner (row model_agreement); staircase error after fit at every corner
       and in both modes.
   * - R15
     - With a gain error of 3.6 to 5.0 %, the staircase levels meant to straddle codes 256 and
       768 landed 9 to 13 codes from the real transitions, and the ripple bench's DC level sat an
       arbitrary fraction of an LSB from one, which can hide about 1 LSB of ripple error.
     - moderate
     - The staircase levels sit at the centres of codes of the converter's own fitted transfer at
       each corner and mode, half an LSB either side of the transitions into 256, 512 and 768,
       and the ripple bench holds its input on the fitted transition nearest 0.6 V
       (bench/transfer_fit.spice states the gain and offset).
     - staircase at every corner and in both modes prints straddle_min_lsb and
       straddle_max_lsb, the distances of the levels from the fitted transitions into 256, 512
       and 768 (0.50 LSB at tt and ss_cold; 0.38 LSB at ff_hot, where the level for 768 gives
       769); ripple at every corner and in both modes sits on its fitted transition by
       construction (row supply_ripple).
   * - R16
     - With the gain fitted freely, codes stuck at 512 gave an error of 2e-13 LSB, swapped
       comparator outputs 0.66 LSB and half gain 0.46 LSB, all inside 1.5 LSB.
     - serious
     - error_lsb is the whole code range unless the fitted gain lies between 0.8 and 1.2.
     - unit tests of a stuck, an inverted, a half-gain and a double-gain staircase.
   * - R17
     - A constant record gave a SINAD of about -7 dB, a fit started one bin off returned 11.6 dB
       with a frequency far from its start, and a waveform file cut inside its last value was read
       (0.805 as 8.05).
     - moderate
     - The sine fit raises on a constant record, on no convergence and on a frequency half a bin
       or more from its start; the waveform reader requires a final newline and numbers in
       exponent form.
     - unit tests, one for each case.
   * - R18
     - The whole sign-off took 86 minutes on eight cores before the extracted array, the model
       and the flow; sine64 at ss_cold alone took about 47 CPU minutes.
     - serious
     - KLU in the transient decks, only the code reader's nodes saved, a 2 ns step cap in
       low-power mode, one shared driver decode a bit, and levels that keep codes off
       transitions; each change checked against the staircase's codes (design notes, Run time).
     - the time of the whole CI run on eight cores; the tighter-tolerance reference.
   * - R19
     - The design note said that the charge left on the bridge node of each split array at
       power-up sets a fixed offset, and listed a reset switch to VCM during track.
     - minor
     - Only capacitors touch the bridge node, so its charge is the same in track and hold; in a
       linear network it moves the top plate in hold exactly as it would with no charge, so it
       adds nothing at any decision. The note was corrected and no reset fitted; a reset
       released before the sampling switch opens would make the result depend on the input at
       two instants.
     - analysis in the design notes (CDAC, drivers and decoupling); no bench varies the node's
       starting charge.

   * - V1
     - A fast stop formed as last AND ready fired on D1's ready, which is still high when last
       rises, so the ring stopped after nine comparisons at every corner.
     - fatal
     - binas_clock latches last only while ready is low, so only D0's ready sets its stop latch.
     - clock bench with ten ready pulses and last rising inside the ninth (ready_to_off_ns
       positive, held_off); ring pulses in the staircase and capture benches.
   * - V2
     - Holding the comparator result until the next comparison made ready's low time a runt of
       135 to 411 ps, under the 400 ps that the clock-gate hand-off needs at ss_cold.
     - fatal
     - The comparator still resets with ring_clk, and the ring waits for ready instead, so
       ready stays low for at least the ring's low phase.
     - capture bench printing ready_low_min_ns and ready_high_min_ns at every corner.
   * - V3
     - A latch and an AND gate written in RTL map to dlxtn_1 and and2_0, not to a clock-gate
       cell.
     - moderate
     - sky130_fd_sc_hd__dlclkp_1 is instantiated by name under SYNTHESIS, with a behavioural
       model for Verilator.
     - the synthesis rule fails unless the netlist holds the eleven kit gates by name (row C5
       made nine of them or2_0).
   * - V4
     - In the second version the fast stop was a pulse from D0's ready only, so once ready fell
       the ring could start again and give an eleventh pulse, most likely at ss_cold with a
       D0 residue under 0.1 mV.
     - moderate
     - binas_clock holds the stop in a set-reset latch: D0's ready sets it through the latched
       copy of last, and gated (track or EN low) clears it.
     - clock bench (held_off after the ninth and tenth ready); staircase rows ring_pulses_min
       and ring_pulses_max (exactly ten) at every corner and in both modes; the capture bench
       prints ring pulses per conversion.
   * - V5
     - The extra gating in the ring's loop was estimated to lengthen the ss_cold period from
       5.8 ns to 6.0 to 6.3 ns, which would leave the last bit 14.5 to 17 ns of a 15 ns budget.
     - serious
     - The ring was simulated with the wait in its loop before any retuning: the period rose by
       0.12 to 0.19 ns, to 5.99 ns at ss_cold, 0.31 ns inside the ring bench's last-bit bound
       of 6.3 ns, so the starving devices were left as drawn.
     - ring bench at every corner (rows ring_period_low and ring_period_high); sine64 at ss_cold
       (row last_bit_margin).
   * - V6
     - The latch that holds last in binas_clock was drawn without a keeper, so its state would
       leak away in a long low-power conversion.
     - minor
     - A clocked feedback inverter holds the latch while ready is high.
     - clock bench in both modes; staircase and ripple in low-power mode (rows ring_pulses_min
       and ring_pulses_max).
   * - R27
     - The arming latch raced in the routed logic: with EN rising during a conversion its gate
       closed after its setup time, so a 2 ns EN pulse re-armed the conversion on moving plates.
     - serious
     - Each conversion is armed by a dfrtn_1 clocked on track's fall with D tied high and cleared
       by EN low, so the flow times EN's recovery and removal against that edge (EN must not
       rise within 2 ns of the fall).
     - logic bench on the RTL and the routed netlist at ss_cold and ff_hot, EN and CLK pulses of
       0.2 to 5 ns (row logic_bench); the old latch gives 520 failures there.
   * - R28
     - The ready-to-driver bound held only for an ideal ready edge; driven by a kit buf_1 the path
       took 2.97 ns at ss_cold against 1.8 ns.
     - serious
     - The comparator's ready stage was widened (P 12 um, N 6 um) to drive the eleven clock gates
       directly, and the constraints drive ready as inv_12 rising and inv_8 falling with the
       ring and clock block on the net. outp and outn reach the eleven flip-flops through one kit
       buf_4 each inside the block, with their lead on ready taken per corner from the comparator
       bench. tt is timed beside ss_cold and ff_hot.
     - flow bench, row ready_slack at ss_cold, tt and ff_hot; comparator bench rows at every
       corner.
   * - R29
     - The stock flow's own final report showed -2.31 ns, because one session mixed both corners
       in generated clocks and LOGIC_NS was unset in it.
     - serious
     - No clock is generated (DATA against DONE is a data check), the stock flow runs with
       ss_cold alone, and its final report step runs again at tt and ff_hot. The figures script
       fails when the flow's final reports and the re-timing differ by more than 0.001 ns.
     - flow bench (rows setup_slack, hold_slack, ready_slack); unit tests of the figures script
       with a disagreeing and a missing report.
   * - R30
     - make logic printed failures and exited 0, and counted the logic's delay twice.
     - serious
     - make logic runs the logic and flow benches through signoff sim, and the routed runs take
       the model of their own corner with the logic's delay taken out once.
     - make logic from a clean clone (0 failures, exit 0); the planted fault d0_from_n_side.
   * - R31
     - The logic bench could not see R27, stop or last, and no fault tested the routed timing.
     - serious
     - The bench requires no DONE until the next CLK fall after an EN low pulse of 1 ns or more
       (the datasheet's EN minimum pulse width), checks every flagged code after shorter pulses,
       and checks last after the ninth capture and stop after the tenth.
     - logic bench (row logic_bench); the planted fault done_delay_buffer, caught by row
       setup_slack.
   * - R32
     - The co-simulation bridges carried logic_ns, one budget a corner, for every output.
     - moderate
     - The flow writes the routed arrival of every output at ss_cold, tt and ff_hot, and the
       co-simulated view delays each output by its own arrival at the corner nearest the run's
       logic_ns.
     - every converter bench; rows logic_delay_low and logic_delay_high compare the converter's
       ready-to-driver delay with the routed timing of its corner.
   * - R33
     - DONE rose again on a cleared code after an EN pulse shorter than the DONE delay cell.
     - moderate
     - DONE is gated by a load flag that EN clears as it clears DATA, and by the undelayed flag.
     - logic bench with EN pulses from 0.2 ns (row logic_bench).
   * - R34
     - The array's wiring, not gradients, set its DNL: 0.21 to 0.25 LSB with no mismatch.
     - moderate
     - Bottom-plate tracks run on met2 under the dummy columns, every unit has the same stub and
       pad, a dummy column stands beside every pair, the bridge reaches top_p through eight
       via3, and the bridge is trimmed once by its pad, with the trim's sensitivity beside it.
     - row array_dnl_nominal of the drawn array at every corner; unit test of each bit's
       centroid for both halves, which a swapped column fails.
   * - R35
     - The bootstrap row is out of reach as written, and its worst pair is inside the bootstrap.
     - minor
     - The row keeps its limit and carries its three attempts as out of reach; the design notes
       name XMtop and XMpgate_hold from the bench's per-device figures.
     - bootstrap bench at every corner (row bootstrap_pair_voltage, printed as unmet).
   * - R36
     - The project was hard to use for a newcomer, and the datasheet could not be integrated from.
     - moderate
     - The Makefile checks CORNER, MODE and PDK_ROOT before any rule runs, fit takes MODE, the
       long targets print a line a minute, and the README says what make sim runs. The
       datasheet's timing table and per-pin reference current are not built yet.
     - unit tests of the Makefile's checks; the datasheet items stand in the pending list.
   * - C5
     - With extracted cells, fast mode took 314.4 uW: idle-low clock gates left every master
       latch following each decision.
     - serious
     - D8 to D0 gates idle high (or2_0); DONE needs the arming flag.
     - power bench (power_fast); flow gating checks; logic bench.
   * - C6
     - The datasheet gave the model's gain error, called VDD damped, and left unsaid that
       data_setup is Liberty timing and how power sums the pins.
     - moderate
     - Corrected texts; staircase gain error in gain_error.
     - row gain_error_staircase; datasheet unit tests.
   * - C7
     - After a VDD ramp one code read 720 for 714: a trtol-7 step flipped a regeneration. Captures
       had 0.004 ns over setup at ss_cold.
     - serious
     - Start-up and capture decks at trtol 1; ready two inverters later.
     - start-up rows; fault slow_decision_outputs.
