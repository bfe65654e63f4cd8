# Bootstrap pair voltage, attempt 3 (kept)

## Change

On top of attempt 2, a 20 fF MIM load was put on the switch gate, which floats between the gate-off
device letting go and the top switch closing, so the same coupled charge moves it half as far.

## Result

`signoff sim signoff/binas.toml bootstrap` on the schematic. The three corners come from the run of
an earlier build (design notes, Bootstrap switch). The per-device figures at ff_hot come from
`signoff sim signoff/binas.toml bootstrap --corner ff_hot` on the tree of the issue on the logic's
real timing, after the bench printed each device's own worst.

| Corner | vpair_max_v | Ron, worst |
|---|---|---|
| tt | 1.840 V | |
| ss_cold | 1.814 V | 141 ohm |
| ff_hot | 2.017 V | 129 ohm |

| Device pair at ff_hot | Worst voltage |
|---|---|
| XMtop (pgate, gate, top) | 2.017 V |
| XMpgate_hold (gate, bottom, pgate) | 2.017 V |
| charge device | 2.017 V |
| start device | 2.008 V |
| cascode | 2.005 V |
| gate-off device on trackb | 1.992 V |

## Why the row is out of reach

At VDD = 1.98 V every device whose terminals span the rails meets the 1.98 V rule with no margin,
so a few millivolts of coupling on any switching edge break it. The remaining 37 mV at ff_hot is
1.6 % of the supply. A slower trackb into the gate-off device reached 2.003 V but made the pedestal
depend on the input (3.1 LSB bow at ff_hot), so it was not kept. Closing the row would take a clamp
on the switching nodes or a different reading of the rule for devices that sit between the rails.
