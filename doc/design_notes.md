# Binas design notes

Each entry is a failure met while building the design, with its cause and its fix. Figures come
from schematic simulations run with `signoff sim` at the corner named.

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

**Still open at ff_hot: 2.056 V across a terminal pair at Vin = 1.2 V.** With VDD at 1.98 V, 30 to
80 mV of coupling on the turn-on edge lifts the top PMOS gate above VDD and pulls the bottom plate
below ground. It is 1.945 V at ss_cold and 1.902 V at tt. A slower track edge into the bootstrap,
or more capacitance on those two nodes, are the candidate fixes.
