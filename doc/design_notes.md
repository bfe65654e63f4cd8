# Binas design notes

Each entry is a failure met while building the design, with its cause and its fix. Figures come
from simulations run with `signoff sim` at the corner named, on the schematic, with the extracted
CDAC array in the converter and settling benches once the array was drawn, unless an entry names
another run.

## Bootstrap switch

**Bottom plate driven to -0.44 V at turn-off.** The reset device saw 2.24 V. The gate of the top
PMOS followed the bottom plate, so the boost capacitor stayed joined to the falling switch gate
and dragged the floating bottom plate below ground. The gate of that PMOS is now pulled to VDD as
soon as track falls.

**Bottom plate undershoot of -0.2 to -0.27 V at turn-on.** About 2.04 V appeared across several
devices. The reset device let go while the gate charged, and charge sharing pushed the floating
plate down. The reset is now released from a delayed copy of trackb, it is 3 um wide, and the
turn-on is slower (top PMOS 2 um, start device 0.42/0.3 um).

**Delay node overshoot to 2.05 V at tt.** A long-channel PMOS used as the delay element coupled
trackb through its channel capacitance into a weakly held node. A 0.5 um PMOS with a 2/1 um NMOS
gate load on the node replaced it.

**Top-plate PMOS and cascode above 1.98 V at turn-off.** The switch gate fell faster than the top
plate, and the cascode's middle node fell faster than the gate. The gate-off device was narrowed
from 3 um to 1.5 um, the cascode widened to 4 um, and the first stage of the delay made faster,
so the bottom plate and the top plate come down before the gate reaches 0.

**2.056 V across a terminal pair at ff_hot, Vin = 1.2 V.** With VDD at 1.98 V every device whose
terminals span the rails sits exactly at the 1.98 V rule, so a few millivolts of coupling on a
switching edge break it. It is 1.945 V at ss_cold and 1.902 V at tt. The worst pair was the reset
device of the bottom plate: the charge that fills the switch gate returns through that device, so
the bottom plate fell to -64 mV while its gate sat at VDD. The attempts on this row are listed
below, with vpair_max_v at tt, ss_cold and ff_hot from `signoff sim ... bootstrap` on the
schematic.

| Attempt | Change | tt | ss_cold | ff_hot | Ron, worst corner |
|---|---|---|---|---|---|
| 1 | Bottom reset 3 to 6 um, its pull-up 1.5 to 3 um, 9 fF MOS load on pgate | 1.860 V | 1.946 V | 2.033 V | 114 ohm |
| 2 | Delay pull-up 0.84/0.5 to 0.42/0.25 um, pgate load 17 fF, PMOS load on mid, 4 pF local decap behind 20 ohm | 1.847 V | 1.935 V | 2.023 V | 116 ohm |
| 3 | 20 fF MIM load on the switch gate | 1.840 V | 1.814 V | 2.017 V | 141 ohm |

Attempt 1 halved the bottom-plate dip (-25 mV) and took the pgate overshoot from track down by
a third. The pull-up of the reset driver had to double with the reset device, or the bottom plate
came down after the gate at turn-off and the charge device saw 2.0 V at ss_cold. Pedestal
(-20 mV at ff_hot), track error and hold drift (0.03 LSB) stayed where they were. The bootstrap
bench's pair list was extended with every device that these attempts add (the MOS loads and the
decap), so none of them escapes the rule. What remains at ff_hot is the switch gate dipping to
-35 mV when trackb falls, the delay node overshooting VDD by 45 mV when trackb rises, and the
supply bounce of the bench.

Attempt 2 took the delay node's overshoot from 45 mV to 16 mV, because the shorter pull-up
couples less of trackb for the same strength, and the local decap held VDD within 5 mV of its
level (it rang to 2.008 V before). The switch gate still dipped to -28 mV. Pedestal spread was
0.62 LSB at ff_hot and hold drift 0.08 LSB.

Attempt 3 loads the switch gate, which floats between the gate-off device letting go and the top
switch closing, so the same coupled charge moves it half as far (-21 mV). Ron rose to 141 ohm at
ss_cold, the pedestal spread fell to 0.38 LSB at ff_hot, the track error stayed near 2e-5 LSB and
the hold drift at or below 0.11 LSB. The clock bench still meets its rows with this load: ring
enable follows the gate turn-off by 0.136 ns at ff_hot (0.166 ns before). This is the version
kept.

A slower trackb into the gate-off device (a 10 um res_high_po with a MOS load) was also run on
top of attempt 2. It brought the gate dip to -7 mV and the figure to 2.003 V, but the slower
turn-off made the pedestal depend on the input (bow of 3.1 LSB at ff_hot, 2.6 LSB at tt), so it
was not kept.

The row stays unmet at ff_hot. An earlier reading of this row blamed the clock block's trackb,
but the bench's per-device figures (`signoff sim signoff/binas.toml bootstrap --corner ff_hot`,
schematic, attempt 3) put the worst pair inside the bootstrap: XMtop and XMpgate_hold both reach
2.017 V, the charge device 2.017 V, the start device 2.008 V and the cascode 2.005 V, while the
gate-off device on trackb sees 1.992 V. The design review (Review of the third build, R35) places
the top pair's peak on the rising edge of track, with pgate 24 mV above the local VDD and the
switch gate at -19 mV. Every device that spans the rails sees its own few millivolts of coupling
above 1.98 V, so a 1.98 V rule at a 1.98 V supply leaves no room for any edge. The remaining 37 mV
at ff_hot (1.6 % of the supply) could only be closed by a clamp on the switching nodes or by a
different reading of the rule for devices that sit between the rails. With the converter's
decoupling block (binas_decap) added to the bench, to see whether the bench's supply bounce was
the cause, ff_hot still gave 2.0186 V, so the bench was left as it was. The row carries its three
attempts as out of reach in the sign-off configuration and stays on the pending list.

**Bootstrap bench stopped after the capture change.** The bench drives the switch from binas_clock,
which gained the ports ready and last in the capture change, and ngspice stopped on too few
parameters at every corner (found by `make crossings`). The bench now ties ready and last low, as
no conversion runs in it; it gives 1.840 V and 133 ohm at tt and 2.017 V and 129 ohm at ff_hot,
as before.

## Comparator

**Wrong first decision and energy in the bench.** The bench's clock net was named clk, which the
fixture also drives from the CLK pin through 50 ohm. The comparator clock is now ring_clk.

**Operating point fell back to a transient start.** The fixture's input sources were left
undriven in the block bench. Both are now tied to VCM there.

**Decision too slow at ff_hot after adding integrating capacitance.** 32 fF on the integrating
nodes, added for the noise budget, gave 0.63 ns at ff_hot against 0.5 ns. The input pair was
widened to 20 um, the tail to 8 um, the node capacitors set to 18 fF and the NOR pull-ups widened,
giving 0.46 ns.

**Energy 9 % over its share.** 435 fJ a decision at tt against 400 fJ. The integrating capacitors
cost about 130 fJ of it. This is left as it is, because the converter's total power has margin.

**Input capacitance on the top plates.** The 20 um by 0.4 um input pair adds its gate capacitance
to the top-plate parasitic, and the first staircase at tt showed a gain error of 6.8 %. The gain
error is reported only, but it narrows the code range at ff_hot (design review R5), so the pair
size must be revisited with the noise estimate.

**Offset over 30 mismatch samples.** The offset bench bisects on the first decision of a fresh
run, from plus and minus 40 mV down to 10 uV, with the inputs behind the 0.65 pF top plates. It
prints offset_mv, the differential input (inp minus inn) at which the decision flips, so outp wins
when the input exceeds it. A 2 mV step added on inp moved it to -1.997 mV. At tt the 30 seeds gave
a mean of 0.33 mV and a sigma of 3.79 mV, so the three-sigma figure is 11.7 mV against 15 mV.
Each sample costs about 5 s of CPU.

**Noise estimate over budget at tt and ff_hot.** The noise bench holds a copy of the comparator at
the middle of its integration phase: clock high, the integrating nodes fed at 3/4 VDD through
1 MH inductors, the inputs floating on the 0.65 pF top plates. The .noise output across the
integrating nodes is divided by the gain from the comparator inputs, and the density is weighted
by the sinc squared of a window as long as the integration (clock edge to the integrating nodes'
common mode at VDD/2, timed on a clocked copy in the same deck), from 1 kHz up. That window has a
noise bandwidth of 1/(2T). The input pair makes nearly all of it (about 6.5 nV/rtHz white).

| Corner at 85 C | Window | Noise |
|---|---|---|
| tt | 177 ps | 358 uV |
| ss_cold | 248 ps | 327 uV |
| ff_hot | 133 ps | 386 uV |

Feeding the integrating nodes at 0.9 or 0.625 of VDD instead of 0.75 moved the tt figure by less
than 5 uV. The poly resistor that feeds the inputs in the other comparator benches was left out of
the noise copy, because its thermal noise is the sampling noise, which has its own budget. With
386 uV in place of 350 uV the expected total is 0.63 mV, which still leaves SNDR near 58 dB, but the
row is missed until the input pair is revisited.

**Losing output at 0.41 VDD through the common-mode dip.** With the cross-coupled NOR output
latch, an input of 0 or 1 uV holds both latch nodes near mid-supply for up to nanoseconds, and the
losing output rose to 0.41 VDD at ff_hot (comparator bench with inputs of 0 and 1 uV), enough for
both decision flip-flops of a bit to capture 1 (design review R13). The outputs are now driven from
two sense devices, each with its gate on one latch node and its source on the other, so neither
conducts until the nodes have split by a threshold. The losing output stays below 0.02 VDD at
every corner.

**Decision 0.59 ns at ff_hot with split sensing.** The first version pulled each output up through
a PMOS from the opposite latch node, so it waited for that node to recover towards VDD, which gave
0.59 ns at ff_hot against 0.5 ns. An LVT NMOS onto a precharged node with a weak keeper gave
0.55 ns. The latch devices were then redrawn from 2 um by 0.3 um to 4 um by 0.15 um, the same
gate area and so about the same offset, which gave 0.43 ns.

**A decision flip-flop missed its capture in the gate-level bench.** ready left the comparator
only 40 ps after outp and outn. In a trial of the capture bench at reltol 2e-3 at tt, one
flip-flop saw its data 0.18 ns before its gated clock, about the kit's setup time, and kept 0, so
the same bit was taken again on the next ready and the ring gave eleven pulses. At the default
tolerance every bit was captured, but the margin was too thin to trust. ready now passes two more
inverters and trails the outputs by 77, 101 and 159 ps at ff_hot, tt and ss_cold, and the capture
bench shows at least 0.22, 0.37 and 0.68 ns of setup at the flip-flops. The decision time to ready
is 0.48, 0.63 and 1.01 ns, and the energy is 398 fJ a decision at tt (319 fJ before these three
changes).

**The gate view needs the default tolerance.** At reltol 2e-3 the capture bench put the kit
cells' edges on steps of about 0.3 ns, outp appeared at the same time point as the ring_clk edge
that started the comparison, and conversions gave 7 to 13 ring pulses. The bench runs at the
default tolerance.

**The clock's kick on the top plates turned into a code-dependent error.** At ff_hot, sine64 gave
SINAD 4.71 dB below the model's on the same instants, and the DC staircase an error of 0.88 LSB
after its fit (768 came out as 769), against below 0.001 LSB at tt and ss_cold. A throwaway copy
of the staircase deck that saved both top plates showed the cause. The settled residue before
the last decision of that conversion was -0.17 LSB, and the comparator took it as positive. When
ring_clk rises, the tail's fall pulls both top plates down through the input pair's gate
capacitance, by 15, 11 and 8 mV at ff_hot, tt and ss_cold. The bottom plates take the kick
unequally: those held by NMOS to VREFN and those held by PMOS to VREFP have different switch
resistance. So part of the common-mode kick becomes differential during the comparator's
integration. Averaged over that window it reached +0.29 LSB at ff_hot, and it follows the
number of units on each reference, so it is a nonlinearity that the model's static weights do
not carry. A capacitor from ring_clk to each comparator input now lifts both plates as the tail
falls. The attempts, each one `signoff sim` of sine64 on the extracted array (the row without a
capacitor is the clean-clone CI run of commit cab9f5c), gap to the model:

| Capacitor (MIM, each input) | ff_hot | tt | ss_cold |
|---|---|---|---|
| none | 4.71 dB | 1.04 dB | 0.97 dB |
| 1.5 um square | 1.64 dB | 0.84 dB | 0 dB |
| 1.75 um square | 0.92 dB | 1.47 dB | 0.29 dB |
| 2 um square | 1.95 dB | 0.45 dB | 1.09 dB |

The 1.75 um capacitors are kept: the only size of the three that meets the row at every corner,
and between the two others in the throwaway deck: 1.5 um left 3 mV of the common-mode kick and up
to 0.11 LSB of differential error at ff_hot, and 2 um raised the differential error at ss_cold to
0.65 LSB against 0.53 LSB without a capacitor (each averaged over the integration window). The gap does not fall steadily with the size, because with 64 conversions
a few codes that lie within 0.2 LSB of a transition decide it. So the 1.47 dB at tt is close to
its limit by chance as much as by design. Dummy input devices with source and drain on ring_clk,
tried first in the throwaway deck, cut the common-mode kick at ff_hot to 6 and 1 mV (6 and 12 um
wide) but left up to 0.24 LSB of its differential part (averaged from 50 ps before the clock
edge to 150 ps after it); why was not examined. With the 1.5 um capacitors the staircase
error after fit fell below 0.0001 LSB at every corner. The capacitors add to the top plates, so
the gain error grew (staircase at tt 5.53 % against 4.55 % before), and the staircase levels
were refitted (Binas fitted transfer deck). The whole CI run of the 1.75 um tree (commit 6a5c9ea) left a
staircase error after fit at ff_hot of 0.79 LSB in both modes (934 at the level of 935 in fast
mode, 91 at the level of 90 in slow mode), under the 1.5 LSB of the function rows, against below
0.0001 LSB with 1.5 um and at the other corners. Those levels came from a fit of levels up to
1 LSB off centre, so part of it may be where the end levels sit; this was not separated. With 1.75 um the comparator bench's decision margin is
0.111, 0.259 and 0.367 ns at ff_hot, tt and ss_cold, and the ring bench's period rows still hold
(one `signoff sim` each).

## Ring oscillator

**Period spread too wide.** The first ring, with standard-threshold starving devices and MIM loads,
gave 2.97 between ss_cold and ff_hot against the 2.57 that the two bounds allow. The MIM corner
alone added about 1.25. LVT starving devices with MOS gate loads brought the ratio to 2.13.

**Longer starving devices alone did nothing.** Without a load capacitor the stage load was only
about 5 fF, so the period barely moved. Gate loads were added.

**Idle current read too high.** The measurement window started while a starved node was still
settling after the stop. It was moved later, and hvt PMOS in the clock driver and mode buffer cut
the ff_hot leakage from 337 nA to 149 nA.

**Deck arithmetic.** `.meas param=` failed with "insertnumber" in a deck that also has a `.control`
block, and `>` inside a `.control` block is taken as output redirection. The ring deck computes
its figures with `meas` inside the control block and compares with `gt` and `lt`.

**Period 0.12 to 0.19 ns longer with the wait for ready.** The NAND that closes the ring became
an eight-device gate that keeps its state through clk while the delayed ready is low, and its
extra drains load n0. The fast period is 3.80, 5.99 and 2.81 ns at tt, ss_cold and ff_hot, with
0.35, 0.54 and 0.36 ns above the bit-cycle sum and 2.50, 0.31 and 3.49 ns below the last-bit
bound. The two delay stages for ready raise the energy from 374 to 477 fJ a cycle at tt.

## Clock block

**The latched copy of last was high from the start at ss_cold.** The first latch held its node
with a weak keeper against the clocked inverter. At ss_cold the operating point settled with the
keeper ahead, so the first ready of a conversion stopped the ring, and 34 uA flowed at rest. The
keeper is now a clocked inverter that conducts only while ready is high, so nothing fights.

**Ring enable fell 0.84 ns after D0's ready at ss_cold.** The stop latch's pull-ups were 0.5 um
long. Minimum devices, still three times weaker than the set pair and the clear device, give
0.22, 0.35 and 0.16 ns at tt, ss_cold and ff_hot, well inside the ring's stop window.

## Logic

**read_slang rejected the clock-gate instance.** It was named cell, a SystemVerilog keyword.

**Tie cell with an open output.** done loads a constant, which Yosys maps to a conb_1 with its LO
pin unused, and scripts/logic_spice.py stopped on the missing connection. The unused side of a tie
cell is now left open.

**The capture bench is slow to start.** ngspice spends about 55 s expanding the gate view before
the transient, because its expansion time grows faster than the number of kit MOSFETs: 800 of them
inside 200 buf_1 cells took 15 s and 1600 took 54 s, while 800 MOSFETs at the top level took 7 s
(runs of the signoff deck with only the tran length changed, on this machine). Each conversion then
costs about 20 s. The bench therefore runs four conversions (5, -14 and 50 uV and -0.3 V) with KLU,
about 2.5 CPU minutes at tt, over the two minutes aimed at.

**D0 raced its own load strobe into DATA[0].** D0's flip-flop drives both DATA[0] and, through the
OR that forms the load strobe, the clock of the DATA flip-flops. With the OR alone between them
(about 0.15 ns at tt) against the flip-flop's 0.11 ns setup time in the tt Liberty and a 5 %
derate, the same-conversion check of the flow had no margin to spare. A kit delay cell
(dlygate4sd1_1) now follows the OR, and the routed logic meets that check with 0.60 ns at ss_cold
and 0.25 ns at ff_hot.

**The stock flow removed both delay cells.** Its floorplan and placement steps remove buffers that
synthesis left, and they took dlygate4sd1_1 and dlygate4sd3_1 for such, so DONE lost its delay.
flow/keep_delays.tcl marks both cells dont_touch before the floorplan.

**Clock trees made the ready-to-driver path too long.** The tree builder put two levels of
clkbuf_16 on ready and on every gated copy, 1.2 to 1.4 ns of latency at ss_cold, and ready to up8
took 2.56 ns against the 1.8 ns of logic_ns. The clocks are now hidden from the tree builder and
restored for the repair that follows it, and the ports are left unbuffered, since the gate view
and the co-simulated view put kit buffers outside the logic. Ready to the drivers then takes
1.43 ns at ss_cold and 0.46 ns at ff_hot against 1.8 and 0.6 ns.

**EN falling between the load strobe and DONE flagged a cleared code.** EN clears DATA at once,
while DONE still rose out of its delay cell, so the routed netlist at ff_hot raised DONE 0.13 ns
after DATA had been cleared to 0. This was seen in Icarus with the routed netlist's delays and a
simple stand-in for the model, before the model existed. DONE is now the delay cell's output ANDed
with EN.

**Icarus read no delays onto the routed netlist.** Its SDF reader takes a dot in an instance name
for a scope even when escaped, and the names of the flattened netlist carry dots and brackets
(g_bit[0].gate.kit_gate). The netlist handed to the flow now has plain names (synth/plain_names.py).
It also finds no path for a wire that ends on a top-level port, so the simulation copy of the SDF
leaves those wires out; each is under 0.5 ps.

**make logic printed 21 failures and exited 0.** The target ran the logic bench's script directly,
so the model kept its defaults, whose path to the drivers holds the logic's budget, and the routed
runs at ss_cold counted the logic's delay twice (21 codes off by 8). The script exited 0 whatever
it counted. `make logic` now runs the logic and flow benches through `signoff sim`, which gives
the model this circuit's parameters, leaves the logic's delay to the routed netlist, and exits
non-zero on a missed row; the script stops when it is started outside signoff. From this tree it
prints failures = 0 and exits 0, and with the planted D0 fault applied to a copy it printed
failures = 19574 and exited 2.

## CDAC, drivers and decoupling

**VDD decoupling measured 0.3 pF instead of 20 pF.** The MOS capacitor had its drain on the plate
and its gate on vss. The gate now sits on the supply node, and source, drain and body on vss.

**No AC result in the decoupling bench.** `.meas ac` in this ngspice accepted neither vi()/ii()
nor imag(). The capacitance is now taken from the charge of a 10 mV step, and the series
resistance from the peak current.

**Singular operating point at the bridge node.** The LSB-side node of each split array has only
capacitors on it, so every deck that holds the array starts it at VCM with `.ic`. An earlier
version of this note said that the charge left on the node at power-up sets a fixed offset. That
was wrong, and no reset is fitted. The charge on the node (Q) is the same in track and in hold,
because nothing but capacitors touches it. During track the top plate is held at the input and
every bottom plate at VCM, so Q only moves the bridge node's own voltage, by Q over the node's
capacitance, and the top-plate charge is sampled with that voltage already in place. When the
sampling switch opens and the bottom plates move, the network is linear, so the top plate moves
exactly as it would with Q = 0. Q therefore adds nothing to the comparator input at any
decision, and a slow leak only shifts the node between conversions, where track sets the top
plate again. A reset switch released with track, before the sampling switch opens, would do
harm: the result would then depend on the input at two instants. If a reset is ever needed, it
must open after the sampling switch, identically on both sides.

**Residuals of 0.27 and 0.29 LSB on bits 8 and 7 at ss_cold.** The VCM switches and the VREFP PMOS
were weak at ss_cold (VCM PMOS well on VDD, 0.8 V of body bias), and the plates parked at VCM
recovered slowly from the kick of each move. The PMOS wells moved to VREFP, the VCM NMOS grew from
3 um to 4 um a unit and its PMOS shrank from 1 um to 0.5 um, giving 0.027 LSB.

**VREFP path over its delay share.** Logic edge to plate is 0.62 ns at ss_cold and 0.35 ns at ff_hot
against 0.6 and 0.25 ns. Doubling the NAND pull-down bought 0.01 to 0.02 ns for 0.16 pJ and was
reverted. The settling row still holds because its window counts from the logic edge.

**Driver energy over its share.** 3.2 pJ a conversion at tt against about 2 pJ. The switch gates
dominate, and their size is set at ss_cold, where the LVT NMOS to VCM has only 0.82 V of gate drive
with 0.8 V of body bias.

**Settling bench missed at ss, -40 C and 1.98 V.** The bench picked its bit cycle, buffer budget
and window by supply alone, so at 1.98 V it took the ff_hot budget (1.0 ns window after 0.25 ns)
with ss drivers at -40 C and left 1.40 LSB (Binas crossings). The converter itself settled there,
because the ring's period leaves 1.63 ns after the logic edge. The bench now picks its budget by
logic_ns, as the ring and comparator benches do, which gives the tt budget at that crossing
(0.184 LSB) and the same budget as before at the three sign-off corners.

## Whole converter

**Low-power mode power read 884 uW.** In the power bench the logic is the gate view, and with the
5 ns time-step ceiling of a 1 us period the kit flip-flops of the step counter missed ready edges.
Decision flip-flops were then strobed twice, and bit 3 ended with up and dn high together, so its
driver joined VREFP to VREFN (1.5 mA). A rerun of the same circuit with 0.05 ns steps counted
correctly, so this was the simulation and not the logic. Every converter deck now caps the time step
at 0.5 ns, the power deck at 0.25 ns, and the power bench counts the completed conversions. With
a 0.5 ns cap the power bench in low-power mode still read 139 uW (VREFP 85 uW) although all eight
conversions completed, while 0.25 ns gave 20.4 uW. That the gate view's result depends on the
step cap is not understood yet, so a gate-level run with a finer step and a look for a real race
in the step counter were listed as an open item. The step counter has since been removed, and the
finer-step runs close the item (Power bench step, below): coarse steps let the gate view's kit
cells miss ready edges, which is the simulation and not the logic, since the 0.25 ns and 0.05 ns
runs agree and both complete every conversion.

**SINAD 56.9 dB at tt against 57 dB.** The first sine64 run at tt gave 0.49 LSB rms of residual
where an ideal quantizer leaves 0.29 LSB. The DC staircase at tt in fast mode showed an odd,
S-shaped error of up to 0.94 LSB and a gain error of 6.8 %, which points at a nonlinear capacitance
on the top plates. The comparator's input pair (20 um by 0.4 um each, about 70 fF of gate) was the
largest one. The attempts at this row are recorded below.

**An eleventh ring pulse at ss_cold in fast mode.** Near zero input (codes 510 and 513) the residual
at the D0 decision is small, so the comparator decides late. The stop signal then passed the logic
(logic_ns is 1.8 ns at ss_cold) and the kit cells, and reached ring enable after the window in which
the ring's enable latch may clear, so one more full pulse was fired (design review R10). binas_clock
now sets a stop latch from D0's own ready and a copy of last that it latches while ready is low, and
clears ring enable 0.35 ns after that ready at ss_cold. The ring holds ring_clk high until a delayed
copy of ready, so its window stays open at least that long after any decision. The staircase at
ss_cold in fast mode now counts ten pulses in every conversion. The logic's stop remains as a
second path.

**Last-bit margin lost with a spare pulse.** The code reader first took the last ready edge of a
window as D0, and left out any conversion with more than ten, so the figure vanished at ss_cold.
D0 is now the tenth ready edge of its conversion.

Attempt 1 narrowed the comparator's input pair from 20 um by 0.4 um to 8 um by 0.3 um (2.4 um2 of
gate, offset sigma near 3 mV by the pair's area). The decision time stayed within its share (0.65,
0.99 and 0.47 ns at tt, ss_cold and ff_hot), the comparator's energy fell from 435 to 326 fJ a
decision at tt, the staircase error at tt fell from 0.94 to 0.69 LSB, the gain error from 6.8 % to
4.2 %, and SINAD at tt rose from 56.9 to 59.7 dB (sine64 at tt in the whole sign-off run of this
change). The input-referred noise of the smaller pair is not estimated yet; it comes with the
model bench.

**Staircase codes moved with solver settings.** With `.option klu` in place of Sparse 1.3, one code
of the staircase at tt in fast mode moved from 780 to 779, and a 5 ns step cap in low-power mode
moved one more (earlier circuit, staircase at tt run singly). Both levels sat within a quarter of an
LSB of a real transition: they were placed one LSB from the ideal transitions into 256, 512 and 768,
but the converter's gain is 4 to 5 % high, so the real transitions lie elsewhere, and round-off
alone decided those codes (design review R15). The levels are now set at the centres of codes of
the converter's own fitted transfer at each corner and mode (bench/transfer_fit.spice, gain and
offset from the staircase runs with the earlier levels): 90, 150, 210, 255, 256, 330, 420, 511,
512, 600, 680, 767, 768, 840, 900 and 935, so each transition into 256, 512 and 768 has a level half
an LSB either side. At tt and ss_cold in both modes every code is the one aimed at (staircase,
schematic with the extracted array, `signoff sim` run singly on this change). At ff_hot the level
for 768 gives 769 in both modes, a real integral error of about half an LSB at the bit-8 carry, so
error_lsb reads 0.88 there. The ripple bench holds its input on the transition nearest 0.6 V of the
same fitted transfer (into 914, 911 and 916 at tt, ss_cold and ff_hot).

**Power bench step.** The power figures come from the gate view, whose kit flip-flops once missed
ready edges at coarse steps (above). With the step counter gone and the clock gates in, the power
bench at tt in fast mode gave 214.28 uW with the 0.25 ns cap and 213.70 uW with a 0.05 ns cap, 0.3 %
apart (214.50 uW with 0.5 ns), with all eight conversions done and no bit with up and dn high
together in any run. In low-power mode a 2 ns cap still failed: DONE did not rise for every
conversion and the bench read 16.8 uW. The 0.25 ns cap gave 22.34 uW over eight conversions and
22.44 uW over two, all done. A 0.05 ns run over the ten conversions of the old window did not
finish within the bench's 60 minutes, so the comparison in low-power mode is made over two
conversions after two for start-up, which is now the bench's window in that mode (each conversion
there is 1 us, nearly all of it idle at the step cap): 0.05 ns gave 21.99 uW against 22.44
uW, 2.0 % apart, with both conversions done and no overlap (power, `signoff sim` at tt with power_cap and nconv set, schematic with the extracted array).
Why the gate view fails at 2 ns was not looked into further; the finer runs show no race.

## Run time

**The sign-off took 86 minutes on eight cores.** The converter decks spend most of their time
evaluating transistor models (about 700 MOSFETs with the kit cells of the logic), and sine64, the
low-power benches and the power bench run the longest. Each change below was checked against the
codes of the staircase.

| Change | Staircase at tt, CPU | Codes |
|---|---|---|
| Sparse 1.3, reltol 1e-3 (before) | 466 s, 163,752 iterations | reference |
| `.option klu` | 354 s | one code moved, on a level that sat on a transition |
| and `.save` of the nodes the code reader uses | 328 s | as with KLU |
| and `.option bypass` | slower, 272,000 iterations | not kept |
| Low-power mode, cap 0.5 ns to 2 ns | 740 s to 566 s | unchanged |
| Low-power mode, cap 5 ns | 524 s | one code moved, not kept |

These times are single runs of the earlier circuit at tt with other runs on the machine, so they
compare within a column only. The drivers now share one interlocked decode between the P and N
plates of a bit, 19 MOSFETs a plate instead of 26.

**The sign-off now takes 40 minutes.** The clean-clone CI run of commit fac4645 took 2417 s on eight
cores: 1926 s for the converter's spec check, 468 s for the planted driver fault (two staircase
runs) and a few seconds for the array's configuration. Its longest runs were sine64 (17.6 to 21.8
minutes a corner), ripple in low-power mode (14.9 to 17.2), the power bench (10.3 and 12.0) and
the staircase (5.2 to 9.0), each measured from its run folder's file times with up to eight runs
at once. The power bench in low-power mode had taken over 40 minutes in the first build; its
window is now two conversions (Power bench step, above).

**The whole CI now takes 51 minutes.** The clean-clone CI run of commit f16078f took 3075 s on
eight cores with no other simulation on the machine (one unit-test run of a few seconds ran
beside it): 2288 s for the converter's spec check, 449 s
for its three planted faults, and the rest for the build, the unit tests and the array's
configuration. Its longest runs, measured from the run folders' file times with up to eight runs
at once, were sine64 (19 to 24 minutes a corner), ripple in low-power mode (15 to 18) and the power
bench (13 and 15). The clean-clone run of commit 6a5c9ea had taken 67 minutes (3043 s and 844 s)
on the same circuit. The difference was not traced; other work on the machine at the time is the
likely cause, and that was not checked. CI aims at
30 minutes, and this run does not reach that.

**Tighter-tolerance reference.** The staircase deck is also kept at reltol 1e-4 with Sparse 1.3
and a 0.5 ns cap in both modes (Binas reference, `make reference`, outside CI). On the present
circuit and levels at tt it gave exactly the 16 codes of the signed-off settings in both modes
(KLU, reltol 1e-3, and a cap of 0.5 ns in fast mode and 2 ns in low-power mode): 90, 150, 210, 255,
256, 330, 420, 511, 512, 600, 680, 767, 768, 840, 900 and 935 (`signoff sim` of the reference and
of the staircase, schematic with the extracted array, on this change).

## CDAC layout

Figures are from the extracted array (layout/cdac.py, `signoff run signoff/binas_cdac.toml`).

**Bottom-plate tracks must keep 1.34 um from every other capm.** Magic's capm.11 takes any met3
that is not a unit's own plate as unrelated, so a track can't pass between two units 1.54 um
apart. The tracks therefore run only in channels between column pairs, 2.7 um plus 0.7 um a
track wide, and each column's runs of one bit take tracks from the column outwards, so that no
track crosses another. A plate's stub is 1 um high, or plate and stub would be wide met3 (0.4 um
spacing).

**Bridge plate next to LSB plates: bit 3 up by 0.37 LSB.** With the bridge inside the LSB pair,
its met3 plate (top_p) sat 1.14 um from the plates of bits 1 and 3, and 0.3 fF from top_p to
botp3 counts at full weight (0.69 LSB a fF, as for any bottom plate). The bridge now sits north
of the LSB pair behind a vss met3 shield, and the couplings from top_p to the LSB plates fell to
0.02 to 0.03 fF.

**Bridge trim.** The LSB side is exact when the bridge is one unit plus a fifteenth of the
LSB node's other capacitance (20.94 + 0.23 fF). The bridge's fringe was 0.5 fF above a unit's,
mostly from the header and via row over its north edge; a 4 um neck to the via row, a 0.6 um
wide neck and a 0.14 um plate enclosure brought it to 21.21 fF. Bit 8 is left 0.09 LSB light on
each side (0.105 LSB differential at tt): about half is the remaining bridge excess, the rest
0.004 fF a unit of fringe and 0.06 fF from top_n to the P side's bit-8 track.

**The kit's MIM mismatch is 0.47 % um over the root of the area in the combined models**, which
signoff loads (sw_mm_cmim), with the 0.15 um of sw_cap_mim_dw: about 0.15 % a unit. The
libs.ref model file says 2.8 % um, but it is not the one simulated.

## Comparator noise and the ff crossing

**Noise estimate over its budget.** With the input pair at 8 um by 0.3 um, the .noise estimate at
85 C (comparator_noise) gave 358 uV at tt and 386 uV at ff_hot against the plan's 350 uV, and the
decision for half an LSB took 0.511 ns at ff with res and cap high against 0.5 ns, because the
integrating MIM capacitors are at cap high there. Both point at too little gm in the pair for its
current. The pair was reshaped to 12 um by 0.2 um, the same 2.4 um2 of gate, so the offset and the
top-plate load stay where they were. Noise fell to 295, 265 and 325 uV at tt, ss_cold and ff_hot,
and the decision margin rose to 0.27, 0.42 and 0.11 ns; at the four crossings noise is 272 to
306 uV and the smallest decision margin 0.081 ns (ff, res and cap high). The offset over 30
fixed-seed samples at tt is 3.7 mV sigma, 11.4 mV at three sigma (schematic, `signoff sim` of
comparator, comparator_noise and comparator_offset, and `make crossings` benches run singly).
Merged with the capture change, whose shorter latch devices (4 um by 0.15 um) and output stage
shorten the integration window, the comparator gives 291, 261 and 318 uV of noise at tt, ss_cold
and ff_hot, decision margins of 0.26, 0.39 and 0.10 ns, and 11.46 mV of offset at three sigma at
tt (the clean-clone CI run of commit fac4645, schematic); at the four crossings noise is 267 to
302 uV and the smallest decision margin 0.078 ns (`make crossings` on commit 532d097).

## Measurement code

**Alignment leaves part of the 64-point SINAD gap.** The model's inputs are set from the
four-parameter fit of the transistor codes, so that both quantize the same points. With 64
conversions the fit misses the real input by as much as 0.17 LSB (at 45 degrees), so codes near a
transition still flip, and the aligned copy's errors stay within half an LSB of the fit while the
reference's do not. An ideal quantizer against a copy with 1 % more gain and 0.3 LSB of offset, on
the sine64 stimulus at 360 phases half a degree off whole degrees, differs by more than 0.7 dB at
193 phases before alignment and at 50 after it, and by up to 1.94 dB after it (ideal quantizers in
numpy, `python3 -m pytest -s tests/test_align.py`). At 45 degrees alignment raises the gap from
0.30 to 0.73 dB. No fix is made, because a tighter alignment needs more conversions than the
sine64 bench runs. Against the specification's 1.5 dB agreement, a sweep of 2000 draws (seed 5) of
phase, gain within 2 % and offset within 2 LSB with an ideal quantizer in the model's place gave
0.65 % of draws above 1.5 dB after alignment and 2.07 dB at most. That sweep was a scratch script
and is not kept in the project.

**The four-parameter fit can fail to converge on a valid record.** The ideal quantizer's sine64
record at a phase of 328 degrees makes binas.sinefit.fit4 raise after 30 rounds. From the third
round the frequency step toggles between plus and minus 1.14e-13 rad, the rounding of the
least-squares solution, and never falls below the fixed 1e-13 rad tolerance. The sine64 figure
fails on such a record, although its SINAD is well defined. The fit now stops once the step moves
the last sample's phase by less than 10 nrad, which lies above that rounding for records of 64 to
4096 samples, and a test holds the 328 degree record.

## Model

**The model fell behind after an abort.** In the logic bench an EN or CLK glitch of 2 ns aborted a
conversion and started the next while the aborted one still slept in a ring phase, so the next
conversion's first comparison lay in the past and the model stopped with a fatal error. Waking the
sleeping process on the abort (fork with join_any and disable fork) crashed the Verilator build,
and one process for each conversion (join_none) gave wrong codes in Icarus. A conversion that
finds its first comparison in the past now begins at once, at most one ring phase late, which
only a conversion restarted by a glitch sees. The logic bench then ran 7,029 conversions with no
failure in Icarus, on the RTL with the model's ideal parameters.

**EN rising during a conversion restarted it on plates still moving.** The logic bench at
ss_cold, on the routed netlist with its delays, flagged 346 wrong codes, all after a 2 ns EN low
pulse inside a conversion. EN low cleared the decisions and sent the drivers to VCM, and EN high
at once re-enabled the ring on the held sample, so the first decisions came before the plates
were back at VCM. The logic then had an arming latch (binas_arm, a kit dlxtp_1 opened by track or
EN low): a conversion is captured only after a track phase with EN high, and a conversion cut by
EN gives no DONE. The same bench then gave no failure on the RTL and on the routed netlist at both
corners. That latch raced in the routed logic and was replaced by a flip-flop on track's fall
(under Logic as routed).

**A 2 ns CLK pulse gives a code off by one.** A CLK high phase of 2 ns is a track phase too short
for the plates to return to VCM, so the conversion that follows can end one code from the model's
ideal one (287 of 527 such codes on the RTL with the tt parameters). CLK high must last 25 ns, so
the logic bench counts these codes apart and prints how many differ, and holds every conversion
after a full track phase to the model's code.

**The routed logic's delay was counted twice.** The model's path from ready to the drivers holds
logic_ns, the budget of the zero-delay RTL, and the routed netlist added its own delay on top, so
at ss_cold the plates moved late and 79 codes were off by one. The routed runs now take the path
without logic_ns.

**The model bench took 58 s of CPU at tt.** The first version, run by hand at tt on sample 1
with `/usr/bin/time -v`, spent 58 s against the minute that a model bench may take (design
review R9). Its parameter decks took about 38 s: the settling bench's two passes of 211 ns at a
10 ps step, and the comparator bench, whose four comparators and 23 ns run gave only two decision
times. The model's 2^20 conversions took 24 s in their first form, which forked a process for
each conversion and summed the settling of all nine bits at every comparison. The settling deck
now runs one pass from 4 ns at a 50 ps step (at ss_cold a 50 ps step moved the decision values
by at most 2 uV from a 10 ps one), the decision times come from comparators in the ring timing
deck, and the model keeps one process that wakes only on the edges of ready and keeps the settled
sum of the plates. The times of the present bench are in the Binas real-number model document,
under CPU time. The same deck's CPU time varied by a factor of two over one afternoon on this
machine, so every time there is a single run and can move by that much.

**The logic's first conversion read 1023 in Icarus.** In Icarus, binas_sar's flip-flops and clock
gates start unknown, and they clear only when clear_n falls. With EN rising while CLK is low,
clear_n rises without falling, the first ready passed every clock gate (unknown to 1 counts as a
rising edge), and every bit took 1. Verilator starts them at 0, so the two simulators disagreed on
the first code. The record driver now counts conversions only after the first CLK rise, which
clears the logic. The logic itself is unchanged, and its behaviour before the first clear is the
subject of the Icarus reset test.

## CDAC wiring

Figures are from the extracted array (`signoff run signoff/binas_cdac.toml` and `signoff sim
signoff/binas_cdac.toml cdac_weights` at single corners, on the layout of this change). The DNL
is the figure array_dnl_nominal, with no mismatch.

**Through tracks under the core made small bits heavy.** The first redraw ran every bottom-plate
track on met2 under its own column, in lanes that crossed the row gaps. Each crossing under the
pads of the units either side added about 0.007 fF to top_p, and the runs that start furthest
north cross the most gaps, so a unit of bits 6, 5 and 4 carried 1.074 to 1.081 fF of wiring
against 1.051 fF for bit 8. Each core column now takes its stubs into the met3 of the dummy
column beside it, and the tracks run south under that merged vss plate. Every unit then has the
same stub and the same exposed met2, and the MSB units carry 0.614 to 0.617 fF each.

**Gap spines and full pads put lsb_p over its limit.** With a met4 spine in the gap of the L pair
and standard pads, lsb_p had 6.8 fF besides its own capacitors (lsb_parasitic at most 4 fF),
most of it from the spine over the south ring and the pads' fringe onto the vss dummy columns.
The L columns now take a spine over their own plates, a bar across row 7 and one strap to the
bridge, every core unit has a 3 x 3 via3 pad, and the north ring has a hole under the strap. This
leaves 3.995 to 3.998 fF at the three corners, so the row is met with almost no margin.

**A bridge trimmed in capm length held only at tt.** Drawing the bridge's capm 3.1 um long gave
0.027 LSB at tt and 0.1005 LSB at ff_hot. The L units then had 0.64 fF of wiring against 1.02 fF
for the M units, and the capm trim scales with the MIM corner while the wiring does not. With
the same small pad on every core unit the two sides differ by 0.02 fF a unit, and the bridge is
trimmed by the size of its lsb_p pad over a plate widened to 0.4 um. The array then gives 0.027
to 0.037 LSB at tt, ss_cold and ff_hot, and at most 0.154 LSB over the ten mismatch samples at tt.

**Magic checks capm.8 from the via2's surround.** Stub via2 cut 0.1 um from the capm, as the rule
reads, gave 384 capm.8 errors in Magic, and via3 0.08 um from a capm failed KLayout's capm.5 at
0.14 um. The stub's via2 now sit 0.16 um from the capm, which takes the row gap to 1.77 um for the
stub to keep 1.34 um from the next capm, and no dummy ties through a via3 next to a capm.

## Logic as routed

**The stock flow's final report showed -2.31 ns.** With both corners loaded in one session, the
generated load and DONE clocks took their latency from the fast corner inside the slow check, and
the flow's repair never saw the fast bound because LOGIC_NS was unset there. The load strobe is now
a second clock gate on bit 0's enable, DATA[0] takes outp on it, and DATA against DONE is a data
check, so no clock is generated. The stock flow runs with ss_cold alone (LOGIC_NS and
FIRST_READY_NS set), and its final report step is run again at tt and ff_hot, each in its own flow
variant. On this tree the flow's final slack and the re-timing agreed within 0.0001 ns at all
three corners, and flow/figures.py fails beyond 0.001 ns.

**DATA on bit 0's own gate slowed D0.** Clocking the eleven result flip-flops from D0's clock gate
put thirteen loads on one dlclkp_1, and stop missed its cycle by 0.62 ns at ss_cold. The result
now has its own gate.

**The data check timed DONE through its undelayed input.** DONE is the AND of the delayed and the
undelayed flag, and the check took the early input, so DATA missed by 0.16 ns at ff_hot. The
gate is a named kit cell whose undelayed arc is cut in the constraints.

**Track could not carry an input delay.** OpenSTA refuses an input delay on the port that defines
a clock (STA-0441), so the clear's release is timed with track as a clock. Its removal check
against the ready edge before track falls has no counterpart in the circuit, because the last
ready of a conversion comes at least 15 ns earlier, and that hold check is cut.

**The ready-to-driver path misses logic_ns with the real drive.** With ready driven by the
comparator's stage (inv_2 rising, inv_1 falling, 11.7 fF of ring, clock block and route outside
the block) and a clkbuf_16 inside, the flow of this tree gave ready slack of -0.130, -0.094 and
-0.088 ns at ss_cold, tt and ff_hot (flow/run.sh, routed netlist with its extracted parasitics).
At ss_cold the path is 0.15 ns of port, 0.36 ns of buffer, 0.33 ns of clock gate and 1.10 ns of
dfrtp_2 into the 16-unit driver's 46 fF. A dfrtp_4 was slower (1.25 ns), a clkbuf_16 in place of
a clkbuf_8 gained 0.003 ns, and the flow's repair left it unmet. The stronger ready stage below
closes it.

**The logic bench fails on the routed netlist at ss_cold.** With the new checks the bench gave 0
failures on the RTL, 416 at ss_cold and 2 at ff_hot (signoff sim logic at tt). At ss_cold, 47 are
a DONE after an EN low pulse of 0.2 ns, which the routed cells' delays partly swallow, and the
rest are codes whose D8 repeats D9, because bit 8's plates move later than the model at tt allows.
At ff_hot, last and stop were both low 2.5 ns after the ninth and tenth capture of one conversion.
All three kinds were traced and fixed on a later tree, as the entries below describe.

**A stronger ready stage closes the ready-to-driver path.** The clkbuf_16 between the ready pin
and the clock gates cost 0.36 ns at ss_cold. The comparator's output stage (XMrd7 and XMrd8) is
now P 12 um and N 6 um, with its delay stage (XMrd5 and XMrd6) at 2 and 1 um, and it drives the
eleven clock gates with no buffer in the block. The constraints take the kit's inv_12 for the
rising edge and inv_8 for the falling one, each weaker than the stage. In a copy of the comparator
bench at ss_cold with 45 fF on ready, the stage's input edges took 73 and 135 ps (20 to 80 %),
inside the 0.2 ns that the constraints give the driving cell. The flow bench of `make logic`, run
from a clean clone of commit 10c4367, then gave ready slack of 0.214, 0.106 and 0.057 ns at
ss_cold, tt and ff_hot (routed netlist with its extracted parasitics, 5 % derate), setup slack
of 0.057 ns and hold slack of 0.113 ns. Two other candidates were judged in a one-off OpenSTA
session on a hand netlist of one bit, without route. With the old drive and buffer, a dfrtp_1
with a buf_4 to buf_12 on up8 and dn8 was 0.13 to 0.17 ns worse at ss_cold than the dfrtp_2
alone, because the buffer adds more than the lighter flip-flop saves. A dfrtp_4 behind the new
stage was 0.16 ns worse than the dfrtp_2 at ss_cold. The comparator bench (`signoff sim signoff/binas.toml comparator`) gave these
figures before and after the change.

| Figure | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|
| tdec_margin_ns | 0.367 | 0.330 | 0.111 | 0.081 |
| ready_margin_ns (outp to ready) | 0.154 | 0.193 | 0.074 | 0.105 |
| energy_fj | 347 | 429 | 513 | 687 |

Note that the comparator bench still loads ready with a buf_1 and 8 fF, lighter than the eleven
clock gates.

**The routed logic bench used the typical model at every corner.** The D8 codes that repeated D9
at ss_cold came from the tt model's plate timing beside the ss_cold routed delays. Each routed run
now takes the model's parameters from block simulations at its own corner. Its header is made
from the tt header that signoff gives, moved to the corner's entry of the limits file, and its
path to the drivers drops that corner's logic_ns once. That leaves 0.066 ns at ss_cold and
0.033 ns at ff_hot for the driver cell. With this change, those codes were gone.

**A short EN pulse gave DONE on a cleared code.** With each corner's model, the bench flagged
DONE with DATA = 0 three times at ss_cold after a 0.2 ns EN pulse near the load, and once at
ff_hot after a 5 ns pulse that began 0.1 ns before DONE rose. The result's flip-flops take EN on
their resets directly, while done_early is cleared through the clear gate (nor2b_4, 0.42 ns to
pass EN's fall at ss_cold). A pulse shorter than that gate's delay clears the result and leaves
the flag. DONE is now the AND of the delayed flag, done_early and a load flag that has the
result's own reset, so a pulse that clears the result also keeps DONE low. Its two undelayed arcs
are cut in the constraints, as the first one was.

**The EN minimum pulse width is 1 ns.** At ss_cold the clear gate takes 0.42 ns to pass EN's fall
and the kit flip-flops need a 0.42 ns reset pulse, so a shorter pulse can clear part of the logic.
The bench holds every EN pulse of 1 ns or more inside a conversion to an abort, and checks every
code that DONE flags whatever the width. In the same clean-clone `make logic`, the bench gave 0
failures on the RTL and at both routed corners, and 61 pulses of 0.2 ns at ss_cold were
swallowed, their conversions ending with DONE and the right code.

**Last and stop were low after one conversion's ninth and tenth capture.** The two failures at
ff_hot, and the same pair at ss_cold once each corner had its own model, came from the bench. In
slow mode at an offset of -5 ns, the 5 ns EN pulse rose on the same step as CLK fell, inside the
2 ns window that EN must keep from CLK's fall. The logic was correctly left unarmed, but the
bench's check of that conversion read EN's new value in an always block that ran before the
block noting its rise. The tasks now note EN's rise before they raise it, and a conversion whose
EN rose inside the window, which the constraints' en_window_ns sets, has no flag check.

**A random input on a code edge gave a code one low at ff_hot.** The input lay 8e-6 LSB above
D0's threshold, where the last microvolts of the plates' settling decide. Random inputs are now
drawn again when they fall within 0.01 LSB of a code edge of the model. The code edges
themselves are tested a quarter LSB either side.

**The old arming latch fails the new bench.** A copy of the tree with main's binas_arm (a
dlxtp_1 opened by or2b of track and EN) in place of the flip-flop, through `make flow` and
`signoff sim signoff/binas.toml logic --corner tt`, gave 520 failures: 0 on the RTL, 217 at
ss_cold and 303 at ff_hot, nearly all a DONE after an EN pulse of 1 ns or more and the rest wrong
codes. The RTL cannot see the race, because its latch closes on the same step as EN rises.

**The planted DONE slip is caught by the data check.** With the DONE delay cell swapped for a
buf_1 (the done_delay_buffer fault) on commits 10c4367 and 7d36acd, `make -j4 flow` gave setup
slack of -0.106 ns at ff_hot and -0.066 ns at tt, both on the data checks of DATA against DONE.

**The stock flow failed under a parallel make.** In a copy of commit 5c6401a with the old
flow/run.sh, `make -j4 flow` stopped after 1.4 s with "No rule to make target
.../2_1_floorplan.sdc", because the stock flow's make took the parallel build's jobserver and
options from MAKEFLAGS. flow/run.sh now clears MAKEFLAGS, MFLAGS and MAKELEVEL for that make, and
`make -j4 flow` then ran to the end on the tree with the planted fault.

**The capture bench left every bit at VCM once ready was unbuffered.** `signoff sim
signoff/binas.toml capture --corner ss_cold` gave no completed conversion, 13 ring pulses a
conversion and a measure that found nothing. The gate view put a buf_1 on outp and outn but, after
the change above, none on ready, so the decisions reached the flip-flops with the clock gates'
edge. In a copy of the deck that saved the logic's inner nodes, outp rose at 37.97 ns and bit 9's
gated ready at 38.31 ns, and bit 9 never took the decision. The routed block has no input cells,
so the gate view now ties each input to its core node with no cell between. The same command,
run again, gave 0 bits at VCM, 4 conversions completed, 10 ring pulses each and a capture setup
of 0.268 ns.

**Ready's high phase was shorter than the constraints said.** The capture bench at ff_hot gave a
shortest ready high phase of 0.917 ns, where the constraints held 1.0 ns at every corner (from an
earlier 1.07 ns). Set to 0.85 ns at every corner, the clock moved the ss_cold hold check of outp's
fall into D0's flip-flop to -0.037 ns, although ready stays high for at least 2.06 ns there. The
high phase is now a bound of each corner in flow/run.sh (1.8, 1.3 and 0.85 ns at ss_cold, tt and
ff_hot, below the capture bench's 2.06, 1.45 and 0.92 ns), and `make flow` gave setup slack of
0.057 ns and hold slack of 0.131 ns with it.

## Routed delays in the converter

**The clears reached no output in the delays script.** The first version of flow/delays.tcl found
no path from track or EN to the falls of up, dn, stop, last and DONE. OpenSTA skips the reset pins'
arcs of the flip-flops unless `sta_preset_clear_arcs_enabled` is set, and the constraints declare
those paths false. The script now sets the variable and lifts that exception in its own session.

**DONE had no arrival as data.** The constraints define a clock on the DONE port for the DATA
setup check, so every path into it ends as a clock source and the search returned none. The delays
session removes a clock defined on an output port before it times the ports.

**The ready launch took EN's paths as well.** Paths launched by the ready clock include those from
track and EN, whose input delays are given against ready, and the first DONE arrival came out as
EN's 1.73 ns. A path from ready now counts only when it starts at a flip-flop, and a path from an
input port has that port's input delay taken off.

**The converter's operating point failed once its outputs followed the supply.** A first wrapper
drove each output through a behavioural source of v(vdd) times the bridge's 0-to-1 level, so the
controls would follow the supply ripple as the kit buffers did. At tt the operating point then
failed gmin and source stepping, and the transient start had not finished after 19 CPU minutes of
the staircase (the earlier wrapper solved it by gmin stepping in seconds, run on the same deck cut
to one conversion). The dac_bridge now drives each output to the nominal supply itself, and the
operating point solves directly. The driver controls therefore no longer move with the ripple on
VDD.

**The logic delay rose with the bridge's threshold.** With the adc_bridge switching at 45 and
55 % of the supply, the staircase at tt gave logic_delay_high 1.098 against its 1.1, because ready
at the logic's pin, loaded by the routed block's 56 fF, takes about 0.07 ns to climb from 50 to
55 %. The routed arrivals count from the 50 % point, so both thresholds now sit there. The
staircase at ss_cold then gave ratios of 1.002 to 1.065, where it had given 1.025 to 1.078.

**The model agreement lost its kit buffers.** Once the converter held no kit cell, signoff's
netlist of a sine64 run held none either, and the model's timing deck, which shapes its stimuli
with buf_1 and buf_2, stopped on an unknown subcircuit. The model now adds the two buffers from the
kit's standard-cell netlist when the run's own netlist lacks them.

## Routed logic in the converter

**The delays script stopped on the new constraints.** Once the logic's constraints took the first
ready's time and ready's high phase per corner, flow/delays.tcl set only LOGIC_NS and the
constraints stopped, and it required the clock on ready to rise at 0 where it now rises
first_ready_ns after track falls. flow/run.sh now hands each corner's bounds to the script, and the
script measures every arrival from that clock's own rising edge.

**Ready's load was counted twice.** The delays file gave ready 74 fF at tt, which held the 11.7 fF
of the ring, the clock block and their route that the constraints add outside the block, and the
converter's netlist holds those itself. The script now takes each input's load before it reads
the constraints: 62.7 fF at tt.

**The decisions lagged ready with the routed loads.** Loaded with the routed logic's input nets
(38 to 42 fF on outp and outn, 55 to 65 fF on ready) in place of a kit input cell, the comparator
bench read a wrong decision at every corner (comparator_decisions 0 of 2 at ss_cold) and outp
crossed half the supply 4 ps after ready at ff_hot. The output stage was sized for one kit input
and 5 fF, and outp fans out to eleven flip-flops in the routed block. The logic now takes outp and
outn through one kit buf_4 each (kept from the flow's repair), so the comparator sees 13 fF. The
bench then gives 0.157, 0.114 and 0.088 ns from outp to ready at ss_cold, tt and ff_hot, and the
constraints take 0.14, 0.1 and 0.07 ns of that lead per corner (one lead of 0.07 ns left the
ss_cold capture of outp through the buffer at -0.006 ns). `make logic` on this tree: setup slack
0.0155 ns, hold slack 0.111 ns, ready slack 0.046 ns (ff_hot), failures = 0.

**The whole CI took 37 minutes at commit 47929b9.** The clean-clone CI run of that commit took 2204 s on
eight cores (spec 1516 s, faults 605 s), against 3075 s for commit f16078f. Most of the gain comes
from the co-simulated view, which lost its 36 kit input, output and delay cells (214 of the
converter's 732 MOSFETs): the fast-mode staircase took 3.3 minutes a corner against 5.7 to 7, and
sine64 at tt 12 minutes against 22, with up to eight runs at once. The longest fault is
swapped_msb_plates, whose broken conversions take the staircase 10 minutes.

## Logic power as extracted

**Fast-mode power read 314.4 uW once the logic's cells were extracted.** The power bench had run
the logic from the kit's plain cell netlists, which carry no junction areas and no wiring inside
the cells, and the gate view gave every output a buf_2 that the routed block does not have. The
gate view is now the routed netlist with each kit cell as Magic extracts it from the kit's layout
(scripts/kit_cells.py, which checks each cell's transistors against the kit's netlist) and each
routed net loaded with its wiring from the flow's extraction, 234 fF in all, and without the
buf_2. `signoff sim signoff/binas.toml power --corner tt --at spd=1` on that view gave 314.4 uW
against 300 uW, 136.8 uW of it in the logic, where the plain view had given 242.9 and 77.8 uW. A
copy of the deck with each logic cell on its own supply source put 64 uW in the 32 flip-flops, 38
uW in the eleven dlclkp_1 clock gates and 23 uW in the seven buf_4. A flip-flop whose D follows a
decision took 2.4 uW and one whose D holds 0.8 uW: the clock gates idle low, so every flip-flop's
master latch is open and follows each of the ten decisions of a conversion, and every ready pulse
clocks all eleven gates' latches.

**The clock gates of D8 to D0 now idle high.** A gate that is ready or the inverted enable holds
its two flip-flops' clock high while the bit is idle, which closes their master latches to the
decisions of the other bits; it falls with the ready low that opens the bit and rises with the
ready that announces its decision. No latch is needed, since an enable that changes while ready is
high leaves the output high, but the enable that closes a bit must now fall before ready does, not
before the next ready rises. A first version with kit or2b_1 gates on all eleven (a copy of the
power deck with the eleven dlclkp_1 swapped for or2b_1 gave 247.1 uW, 79.0 uW in the logic) met
neither that bound nor the decisions' setup at ss_cold, and each change below answers one miss.

**D9 and the result keep the latch gate.** D9's enable rises as track falls arms the conversion.
An idle-high gate needs it before the ready fall that precedes the first ready, and the flow found
it 0.33 ns after that fall at ss_cold, so D9 keeps the kit's dlclkp_1, which takes its enable up
to the first ready's rise. The result's gate idled high at first, and the logic bench at ss_cold gave 9
codes of 0 with DONE: a clear drops bit 0's enable while ready is low, which gave the result's
flip-flops a rising edge, and they are cleared by EN alone, so they loaded the cleared bits. The
result's gate is the latch gate again.

**The flow timed enables falling from falling outputs.** The search launched a falling output from
each bit's flip-flops and timed the enable that it lowers against ready's fall (-0.17 ns through
the or2_0 of last at ss_cold). Those outputs are cleared with the conversion and clocked once, so
they rise on a clock and fall only with the clear; the constraints now say so, and the clears are
timed as recovery and by the routed delays.

**The delays script found no path from ready once the gates were combinational.** Each bit's
enable now reaches its own clock through a gate, which is a loop through the flip-flops; with the
clear arcs enabled the search broke the loops at the flip-flops' clock pins, and no output had a
path from ready. The script now times the clears in a session of their own.

**A short EN pulse gave a wrong code with DONE.** With the gates idle high, an EN pulse of 0.2 ns
at ss_cold cut ready's high phase short in the bench's model, bit 8's enable fell after ready,
its gate rose again while the comparator was reset, and the bit was decided a second time on an
unsettled residue; the logic bench gave 2 wrong codes with DONE. DONE now also takes the arming
flag, which EN clears and only a track fall sets, so a conversion that EN has touched flags no
code (0 failures at ss_cold and ff_hot).

**The decisions missed their setup at ss_cold.** With nand2b_1 gates (0.19 ns from ready at ss_cold
with two flip-flops, against 0.25 ns for the latch gate), the flow found the decisions 0.03 ns late
at ss_cold with the buf_4 decision buffers; buf_6 buffers gave +0.03 ns. The capture bench at
ss_cold still left 8 bits at VCM in 4 conversions with 13 ring pulses: a P decision reached the
flip-flops 0.07 ns before their clock. One clkbuf_2 between ready and the nine gates made the
ready-to-driver path miss logic_ns at every corner (-0.10, -0.04 and -0.04 ns). The gates are now
the kit's or2_0, 0.26 ns from ready at ss_cold, and the decision buffers stay buf_6.

**Fast-mode power is 263.3 uW.** On the same bench, with the gates above, `signoff sim
signoff/binas.toml power --corner tt --at spd=1` gave 263.3 uW, 36.7 uW (12 %) under the 300 uW
limit, 92.0 uW of it in the logic; at spd=0 it gave 27.1 uW against 40 uW. The capture bench
left no bit at VCM at ss_cold, tt and ff_hot, with 10 ring pulses a conversion, and `make logic`
gave 0 failures, with ready slack of 0.209, 0.103 and 0.060 ns at ss_cold, tt and ff_hot.

**The whole CI took 49 minutes at commit 93f0980.** Its clean-clone run took 2943 s from the
start of `make check` (spec 2031 s, faults 802 s), against 2204 s at commit 47929b9. The two power
runs took 12 and 17 minutes. Two bench runs of the design work (the fast-mode staircase at ss_cold
and sine64 at ff_hot) shared the machine with the CI's first 20 minutes, so the run does not give
the extracted logic's own cost apart from that.


## Datasheet statements

Four statements of the datasheet said more than the circuit's runs bear out. The figures below
come from the clean-clone CI run of commit 30f18b8, on transistors with the extracted array.

**The gain error was the model's.** The row gain_error of the specification is judged on the
model, whose bit weights leave out what hangs on the top plates, and it gave 1.65 to 2.46 %. The
DC staircase's own offset and gain fit gives 4.68 to 6.26 % over the three corners and both modes
(5.39 % at tt in fast mode, 6.26 % at ff_hot), so an input short of +-0.8 V already reaches code
0 or 1023: about +-0.75 V at ff_hot. The staircase post has always printed that fit; the project
row gain_error_staircase now records it at every corner and mode, and the datasheet prints it in
the gain_error row in place of the model's figure. The datasheet's opening and the README now
say that codes 0 and 1023 are reached before +-0.8 V. The model's gain still stands in the
pending part model_code_by_code.

**The VDD damping was the decoupling cell's alone.** The decoupling bench holds binas_decap and
nothing else, so row vdd_damping measures its poly resistor and capacitors against the package's
1 nH and 0.5 ohm. The rest of the core's capacitance on VDD hangs on the node without a series
resistor, so the node as a whole is damped less; no bench of the project measures the damping of
the whole node. The row's text and the Integration section now say so. The whole-converter
benches (staircase, sine64 and ripple, which give the function rows, sinad and supply_ripple) run
with the whole core on VDD behind the package's 1 nH and 0.5 ohm, and meet their limits.

**The DATA setup figures are Liberty arrivals.** The row data_setup reads the staircase, where
the logic is the RTL co-simulated with each output delayed by the routed logic's Liberty arrival,
so its 1.39 ns at ss_cold is the routed timing's and not the kit cells' on transistors. No
transistor bench of the project measures DATA against DONE. The Timing section now says where the
figures come from and that the capture register is sized for the row's 0.2 ns.

**The power rows did not say how the pins count.** The power bench sums the magnitude of each
pin's V*I averaged over whole conversions, so VREFN and VCM, which take in power on average,
count as drawn. In fast mode at tt the pins gave 253.9 uW on VDD, 6.46 uW on VREFP, -1.20 uW on
VREFN and -1.92 uW on VCM: 263.5 uW as the bench sums them and 257.3 uW as a signed sum. In
low-power mode they gave 27.0 and 26.5 uW. The locked texts of power_fast and power_slow say
"supply plus reference power", and the datasheet now prints them with how the pins are summed.

**The CI run that gave these figures took 55 minutes.** The clean-clone run of commit 30f18b8
took 3284 s from the start of `make check` (spec 2432 s, faults 738 s), against 2816 s (spec 1984
s) at commit e63736d. The commit added one reported row to the staircase's existing runs and no
conversion. Every figure that the datasheet prints, at its three significant digits, equals that of
the run of commit 93f0980 that it replaces, except power_slow (27.0 against 27.3 uW; the run of
e63736d gave 28.3 uW). Where the spec's extra 448 s went was not looked into.

## Start-up bench

The start-up bench (bench/startup.spice) runs the whole converter with the gate view of the routed
logic from no operating point, VDD ramping from 0 to 1.8 V in 100 ns with CLK running, and judges
the codes of the four conversions after the ramp and each decision capture's slack over the kit
Liberty's setup (binas.startup).

**A conversion read 720 for 714 at tt.** Cause: the simulation. Without an XSPICE device ngspice
keeps trtol at 7, and one 110 ps trapezoidal step through the comparator's regeneration (about 45 ps
an e-fold at tt, design review R12) flipped a decision on a residue of -8 mV; the rule's growth
factor turns negative for a step over twice the time constant. Fix: the start-up and capture decks
run at trtol 1. At trtol 1, and at trtol 7 with a 0.05 ns cap, every conversion gave 714.

**The decision captures had almost no setup to spare:** 0.029 ns at tt, 0.004 ns at ss_cold and
-0.008 ns at the ss_cold_hv crossing (start-up bench at trtol 1). Cause: each decision reaches its
flip-flops through a kit buffer on five or six of them while ready passes a single clock gate, and
the flow had spent the constraints' lead. Fix: ready passes two more inverters, and the flow's
constraints keep the decisions' lead they had, so the flow holds the new stages as margin; its
bound on the first ready follows the later first ready (flow/run.sh). The figures below are
`signoff sim` runs of the start-up bench on the schematic with the extracted array and the logic
as extracted kit cells, on the tree of commit 108c036.

| Corner | Codes after the ramp | Least margin at D | Least slack over setup |
|---|---|---|---|
| tt | 714 four times | 0.125 ns | 0.070 ns |
| ss_cold | 713 four times | 0.205 ns | 0.070 ns |
| ff_hot | 716 four times | 0.084 ns | 0.048 ns |
| ss_cold_hv (crossing) | 712 four times | 0.127 ns | 0.036 ns |

CI runs the start-up bench at tt only; the other rows of the table are single runs. The planted
fault slow_decision_outputs narrows the comparator's output pull-ups to 0.5 um, and row
startup_capture_slack must fail on it.

**The CI run of this change took 75 minutes.** The clean-clone CI run of commit 108c036 took 4484 s
from the start of `make check` (spec 3089 s, faults 1299 s), against 3016 s (spec 2278 s, faults
638 s) for commit af17192. Measured from the run folders' file times with up to eight runs at once,
the start-up bench took 543 s at tt, the capture bench 406 to 567 s a corner at trtol 1 and the
planted fault slow_decision_outputs 777 s. The longest runs were ripple in low-power mode at tt
(2216 s) and the staircase of the swapped_msb_plates fault in fast mode (1291 s). The change
reaches those only through the comparator's four added MOSFETs and the load of the new runs beside
them; how their time divides between the two was not traced. CI aims at 45 minutes (design review
R18).
