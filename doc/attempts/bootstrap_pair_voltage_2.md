# Bootstrap pair voltage, attempt 2

## Change

On top of attempt 1, the delay stage's pull-up went from 0.84/0.5 um to 0.42/0.25 um, the pgate load
to 17 fF, a PMOS load was put on the cascode's middle node, and a 4 pF local decap behind 20 ohm was
added. The aim was to take the delay node's overshoot above VDD off the devices that it drives.

## Result

`signoff sim signoff/binas.toml bootstrap` on the schematic, run in an earlier build of the
project (design notes, Bootstrap switch; the run's folders were not kept).

| Corner | vpair_max_v |
|---|---|
| tt | 1.847 V |
| ss_cold | 1.935 V |
| ff_hot | 2.023 V |

The switch's on-resistance at its worst corner was 116 ohm (the design notes do not name that corner).

The delay node's overshoot fell from 45 to 16 mV and the local decap held VDD within 5 mV, but the
switch gate still dipped to -28 mV and the row stayed unmet at ff_hot.
