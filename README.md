# Binas

Binas is a 10-bit differential SAR ADC hard IP for the SKY130 process. It is the monitor
converter of an optical-transceiver chip. In fast mode (SPD = 1) it converts at 10 MS/s for the
laser power and extinction-ratio loops, and in low-power mode (SPD = 0) at 1 MS/s for the
temperature, supply and RSSI channels. It runs from 1.62 to 1.98 V and -40 to 85 C, with a full
scale of 1.6 Vpp differential around 0.8 V between VREFP = 1.2 V and VREFN = 0.4 V.

The input is sampled on the top plates of two split-capacitor arrays of cap_mim_m3_1 units
through bootstrapped NMOS switches, with every bottom plate at VCM. The first decision needs no
DAC move, so a 9-bit array a side gives 10 bits. Each later step moves one capacitor of each side
from VCM to opposite references. A StrongARM comparator makes the ten decisions, timed by a gated
current-starved ring oscillator that runs only during the conversion. The SAR register and the VCM
decode are SystemVerilog, co-simulated in ngspice through d_cosim, and routed with the kit's stock
OpenROAD flow. A real-number SystemVerilog model of the whole converter, with its parameters from
block simulations, serves for chip simulation and for the records too long for the transistors.

```
            +-------------+   top_p  +-------------------+  bottom plates P
 VINP ----->| bootstrap P |--------->| split CDAC, P     |<-------------+
            +-------------+          +-------------------+        +-----------+   up[8:0]
            +-------------+   top_n  +-------------------+        | 9 drivers |<- dn[8:0] --+
 VINN ----->| bootstrap N |--------->| split CDAC, N     |<-------| one a bit |             |
            +-------------+          +-------------------+        +-----------+             |
                 ^ track                  | top_p, top_n   bottom plates N                  |
 CLK ---->+-------------+                 v                                           +-----------+
 EN  ---->| clock       |-- ring_en ->+ ring +-- clk -->+ comparator +--------------->| SAR logic |--> DATA[9:0]
          +-------------+     ^        +------+         +------------+ outp, outn,    | (d_cosim) |--> DONE
 SPD ------------------------ |---------^   ^                 |        ready          +-----------+
                              |             +---- ready ------+                         |  |
                              +<------------ ready (from the comparator), last, stop ---+--+
 VREFP, VREFN, VCM, VDD -> decoupling, references to the drivers
```

## Results

The figures come from the whole sign-off run (`.ci/run`, which runs `make check`) of commit
fac4645 in a clean clone with an empty HOME, which took 40 minutes on eight cores. The converter
benches (staircase, sine64, ripple, spd_change, power) and the settling bench simulate the drawn
CDAC array as extracted from its layout, with its wiring capacitance; every other block is a
schematic with estimated wire loads. Where a cell gives two figures they are fast mode and
low-power mode. Rows marked open stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| DC staircase error after offset and gain fit, levels at code centres | at most 1.5 LSB | 0.00, 0.00 | 0.00, 0.00 | 0.88, 0.88 | extracted array | met |
| The same at tt with three fixed mismatch seeds | at most 1.5 LSB | 0.82 worst | | | extracted array | met |
| Last bit decided before the next track phase | at least 15 ns | 39.3 | 18.8 | 48.6 | extracted array | met |
| 64-conversion sine-fit SINAD, 4.53125 MHz, -1 dBFS | at least 57 dB | 60.2 | 61.0 | 59.5 | extracted array | met |
| Code span with 100 mVpp at 2.3 MHz on VDD, input on a transition | at most 2 LSB | 1, 1 | 1, 1 | 0, 0 | extracted array | met |
| Supply and reference power, fast mode | at most 300 uW | 214.3 | | | extracted array, logic as kit transistors | met |
| Supply and reference power, low-power mode | at most 40 uW | 22.4 | | | extracted array, logic as kit transistors | met |
| Time with up and dn both high on any bit, every converter deck | 0 ns | 0 | 0 | 0 | extracted array | met |
| Ring pulses in every conversion | exactly 10 | 10, 10 | 10, 10 | 10, 10 | extracted array | met |
| DATA settled before DONE rises at the pins | at least 0.2 ns | 0.36, 0.36 | 0.24, 0.24 | 0.26, 0.26 | extracted array | met |
| Ready-to-driver delay over logic_ns and cells | 0.9 to 1.1 | 1.05 to 1.06 | 1.03 to 1.04 | 1.07 to 1.08 | extracted array | met |
| Codes flagged wrongly while SPD changes | 0 | 0 | | | extracted array | met |
| Bits left at VCM, residues of 5 to 50 uV, logic as kit transistors | 0 | 0 | 0 | 0 | schematic | met |
| Bit residual at its next decision | at most 0.25 LSB | 0.005 | 0.019 | 0.018 | extracted array | met |
| Ring period margin to the bit-cycle sum | at least 0 ns | 0.35 | 0.54 | 0.34 | schematic | met |
| Ring period margin to the last-bit bound | at least 0 ns | 2.50 | 0.31 | 3.51 | schematic | met |
| Comparator decision-time margin, half LSB | at least 0 ns | 0.26 | 0.39 | 0.10 | schematic | met |
| Comparator losing output at 0 and 1 uV | at most 0.3 VDD | 0.008 | 0.005 | 0.010 | schematic | met |
| Comparator offset, three sigma of 30 fixed seeds | at most 15 mV | 11.5 | | | schematic | met |
| Comparator input-referred noise at 85 C, estimate from .noise | at most 350 uV | 291 | 261 | 318 | schematic | met |
| Bootstrap Ron, worst of 0.4 to 1.2 V | at most 200 ohm | 133 | 141 | 129 | schematic | met |
| Bootstrap largest terminal-pair voltage | at most 1.98 V | 1.840 | 1.814 | 2.017 | schematic | open at ff_hot |
| Model SNDR, DNL, missing codes, INL and agreement | | | | | model | not in this run; see Binas real-number model, Results |
| Logic bench, reset test, routing and slack | | | | | RTL and routed netlist | not in this run, which came before the logic bench and flow were built |
| Offset, untrimmed (reported only) | | 0.10 LSB | -0.09 LSB | -0.15, -0.08 LSB | extracted array | |
| Gain error, untrimmed (reported only) | | 4.5 % | 3.9 % | 5.3 % | extracted array | |

The drawn array's own rows, from `signoff run signoff/binas_cdac.toml` in the same run, all on
its extracted netlist: largest bit-weight error 0.124 LSB (at most 0.25), top-plate parasitic
14.5 fF a side (at most 25), bridge-node parasitic 3.59 fF (at most 4), and worst DNL over ten
fixed MIM mismatch seeds 0.33 LSB (at most 0.5). That configuration ends in SIGNOFF PASS; the
converter's ends in SIGNOFF OPEN, as every row it misses stands in `signoff/pending`.

## Using it

You need the tools of this machine: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Yosys with
read_slang, Magic, Netgen and KLayout, Python 3 with numpy, pytest and the klayout module (the
Makefile runs the layout scripts with `$PYTHON_EXE`), the sky130A PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool, which the project needs and does not contain. Only a
configuration whose run ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`. `make check` signs off two configurations, the
converter's (signoff/binas.toml) and the drawn array's (signoff/binas_cdac.toml), so its output
holds two such lines.

Set up and run one conversion run (the DC staircase) at a corner:

```
make sim CORNER=tt MODE=fast
```

Run everything that CI runs (build, unit tests and `signoff run`):

```
make check
```

| Target | What it does |
|---|---|
| `make sim` | DC staircase at CORNER (tt, ss_cold, ff_hot) in MODE (fast, slow) |
| `make fit` | 64-conversion sine and its four-parameter fit at CORNER |
| `make test` | unit tests of the measurement code |
| `make check` | build, tests and the whole sign-off run |
| `make crossings` | the block benches at the four crossings, outside CI (Binas crossings) |
| `make reference` | the DC staircase at tighter tolerance and the power bench at a 0.05 ns step, at tt in both modes, outside CI |
| `make model` | builds the real-number model's record driver with Verilator, build/model/binas_model_run |
| `make model-sndr` | the model bench at CORNER, printing its SNDR, offset and gain error |
| `make dnl` | the model bench at CORNER, printing its sine-histogram DNL, INL and missing codes |
| `make cdac-gds` | draws the CDAC array, build/gds/binas_cdac.gds |
| `make drc`, `make lvs`, `make pex` | the array's design-rule check, layout-versus-schematic match and extraction |
| `make cdac-png` | the picture of the array below |
| `make model-sndr` | the model bench at CORNER, printing the model's SNDR, offset and gain error |
| `make dnl` | the model bench at CORNER, printing the sine-histogram DNL, INL and missing codes |
| `make logic` | the Icarus reset test and the logic bench on the RTL and on the routed netlist at ss_cold and ff_hot, then the flow's figures |
| `make flow` | the SAR logic through the stock OpenROAD flow, timed at ss_cold and ff_hot |
| `make flow-loads` | remakes flow/loads.tcl, the output loads of the logic, from the schematics at tt |
| `make datasheet`, `make plots` | the datasheet and its plots from a sign-off run (below) |

## Datasheet

doc/datasheet.md describes Binas for its users: pins, timing, both modes, every row at every corner
with the source of each figure, the open rows and how to integrate the IP. It is generated from a
sign-off run, which it names:

```
make datasheet RUN="clean-clone CI run of commit abc1234" SIGNOFF_DIR=build/signoff
```

SIGNOFF_DIR holds the run's binas and binas_cdac folders, and the configuration and
signoff/pending are read from the tree two levels above it. `make plots` with the same variables
draws the staircase and sine64 plots into doc/ and stores the run's name in each PNG. It needs
matplotlib, which CI does not install. The datasheet in doc/ now comes from the sign-off run of
commit fac4645, before the model and the logic were built.

## Layout

The two split capacitor arrays are drawn (layout/cdac.py: 3 um by 3 um cap_mim_m3_1 units in
interleaved columns inside a ring of dummy units, with a trimmed bridge capacitor on each side), and every converter bench simulates the netlist that `signoff` extracts
from that drawing, with its wiring capacitance. The other blocks are schematics with estimated
wire loads. The array's own rows (bit-weight error, top-plate and bridge-node parasitics, DNL over
mismatch samples) are signed off by `signoff run signoff/binas_cdac.toml`, which `make check` runs
after the converter's.

![The drawn CDAC array: P side left, N side right](doc/cdac_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | |
| VREFP, VREFN, VCM | reference input | 1.2, 0.4, 0.8 V | |
| VINP, VINN | analog input | 0.4 to 1.2 V | |
| CLK | input | CMOS | High for 25 ns is the track phase; its falling edge starts a conversion |
| EN | input | CMOS | 0 resets the logic, stops the ring and parks the drivers at VCM |
| SPD | input | CMOS | 1 is fast mode (10 MS/s), 0 is low-power mode (1 MS/s) |
| DATA[9:0] | output | CMOS | Offset binary, 512 just above zero differential input |
| DONE | output | CMOS | Rises when a conversion completes, after every DATA pin has settled |

DATA is loaded when the last decision (D0) has been captured, and DONE is driven from a copy of
that load strobe delayed by a kit delay cell, so you can register DATA on the rising edge of DONE.
CLK rising always ends a conversion: an unfinished one is aborted without DONE.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file: the seven leaf cells, binas_analog, binas_adc and the co-simulated logic view |
| rtl/ | binas_sar.sv and the d_cosim wrapper binas_cosim.sv |
| model/ | the real-number model binas_model.sv and its record driver (doc/model.md) |
| synth/, scripts/ | the Yosys script and the generator of the logic's gate view, built from the routed netlist |
| flow/ | the stock OpenROAD flow's settings, constraints, output loads and timing report for binas_sar |
| bench/ | ngspice decks, each including bench/fixture.spice, the logic bench and reset test (bench/logic) and the flow bench (bench/flow) |
| binas/ | the sine fit, transfer figures, code reader, sine-histogram DNL and INL, alignment, the model's parameters and bench, and the datasheet generator, with tests in tests/ |
| signoff/ | binas.toml, the locked limits and the list of open items |
| layout/ | the generator of the CDAC array's drawing and of its picture |
| crossings/ | the configuration of the crossings, which CI does not run |
| reference/ | the configuration of the tighter-tolerance staircase and the fine-step power runs, which CI does not run |
| doc/ | the datasheet, the model's description (model.md), the design review table, the design notes, the crossings and the array's picture |
