# Bootstrap pair voltage, attempt 1

The row bootstrap_pair_voltage holds the largest gate-source, gate-drain or drain-source voltage in
the bootstrap at Vin = 1.2 V to the 1.98 V rule of the kit's 1.8 V devices.

## Change

The bottom-plate reset device was widened from 3 to 6 um and its pull-up from 1.5 to 3 um, and a
9 fF MOS load was put on pgate. The aim was to halve the bottom plate's dip at turn-on, which the
charge that fills the switch gate causes as it returns through the reset device.

## Result

`signoff sim signoff/binas.toml bootstrap` on the schematic, run in an earlier build of the
project (design notes, Bootstrap switch; the run's folders were not kept).

| Corner | vpair_max_v |
|---|---|
| tt | 1.860 V |
| ss_cold | 1.946 V |
| ff_hot | 2.033 V |

The switch's on-resistance at its worst corner was 114 ohm (the design notes do not name that corner).

The bottom-plate dip halved to -25 mV and the pgate overshoot from track fell by a third, but the
row stayed unmet at ff_hot.
