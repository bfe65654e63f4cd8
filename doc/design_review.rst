Binas design review
===================

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand. Each finding below was answered in the design, and
the last column names the bench or row of the sign-off configuration that covers it, or says
why none does yet. Rows R1 to R11 come from the first review of the plan. Rows C1 and C2 come
from a second reading of the plan, which was not simulated by the reviewers.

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
     - Not built yet: the model and its alignment unit test are open items of signoff/pending.
   * - R5
     - At ff_hot with 33 fF of top-plate parasitic the DAC reached 0.753 V, so staircase levels
       at 0.8 V and the end codes of the histogram clipped.
     - serious
     - Top-plate parasitic at most 25 fF a side, staircase within plus and minus 0.70 V,
       histogram sine beyond the code range.
     - staircase at ff_hot (row function_corners); the model's missing codes are open until the
       model exists.
   * - R6
     - SPD falling mid-conversion left the ring running through track, and DONE flagged a code
       that mixed two samples.
     - serious
     - CLK rising clears the conversion state, stops the ring through ring enable and returns
       the drivers to VCM.
     - spd_change bench at tt: SPD falls in one conversion and returns in a later one with a
       100 ns clock (rows spd_change_flags and spd_change_recovery). The logic bench with SPD
       and EN changes in every phase is an open item of signoff/pending.
   * - R7
     - A ring biased by a poly resistor ran at 3.9 ns at ss with res low while the comparator
       and logic stayed slow.
     - serious
     - The ring bias is made of transistors only, so the period follows the transistor corner.
     - ring bench at every corner (rows ring_period_low and ring_period_high). The ring bench
       was also run once outside CI at ss with res low, ff with res high and ff at 85 C and
       1.62 V, and held both bounds (5.80, 2.72 and 3.76 ns). `make crossings` runs every block
       bench at the four crossings; at ss, -40 C and 1.98 V the ring's 3.65 ns is shorter than the
       slow-process sum, which the bench's tt bound does not catch (Binas crossings).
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
     - The faults check's time in report.json of the whole CI run.
   * - R10
     - Ring enable falling during the NAND's active edge gave a runt pulse after DONE.
     - minor
     - binas_ring lets enable fall only while the NAND's feedback input is low.
     - staircase counting ring pulses in every conversion (rows ring_pulses_min and
       ring_pulses_max, exactly ten). Still open at ss_cold in fast mode, where a late D0
       decision near zero input lets one spare pulse through (listed in signoff/pending).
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
     - D0 is captured on the rising edge of the tenth ready, and the result is loaded on the
       falling edge of that ready, half a ring cycle later.
     - The co-simulated benches see the RTL order only. The same-conversion timing constraint
       and a gate-level run with delays wait for the flow, an open item of signoff/pending.
   * - C2
     - DATA leaves its flip-flops a clock-to-output delay after DONE rises, so a user who
       registers DATA on DONE can capture the old code or a mixture.
     - serious
     - The DONE pin is driven from a copy of the load strobe delayed by a kit delay cell, so
       every DATA pin settles before DONE rises.
     - staircase at every corner and in both modes prints the time from the last DATA pin change
       to DONE rising at the pins (row data_setup, at least 0.2 ns). The flow's check of the
       same constraint is an open item of signoff/pending.
