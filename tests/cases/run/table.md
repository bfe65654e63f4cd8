| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| step error, both modes | at most 1.5 | 1.7 | LSB | ss_cold spd=0 | 0.1 | 1.7 | missed on the schematic |
| margin before the next track phase | at least 15 | 18.777 | ns | ss_cold | 18.777 | 39.26 | met on the schematic |
| step error, three seeds | at most 1.5 | 0.8 | LSB | tt spd=1 sample 2 | 0.2 | 0.8 | met on the schematic |
| model SNDR | at least 55 |  | dB |  |  |  | not measured |
| step offset, reported only | no limit | -0.9 | LSB | tt, 3sigma of 3 samples | -0.9 | -0.9 | measured on the schematic (stretch) |
