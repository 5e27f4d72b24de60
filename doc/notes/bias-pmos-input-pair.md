# bias: error amplifier without tail headroom

## 1. Failure

The first error amplifier had a PMOS input pair, with the reference at 0.41 of vdd and the set resistor hung from vdd. In an operating point of the bias testbench circuit at the typical corner the amplifier tail sat at 1.748 V, so its PMOS tail had 52 mV across it and ran in triode. The pfet_01v8 threshold at L = 1 µm is close to 1 V, so the pair's sources sit near the supply and no headroom is left at 1.71 V.

## 2. Fix

The pair was changed to NMOS devices (W/L = 4/1) with a PMOS mirror load, and the reference was raised to 8/17 of vdd (0.847 V at tt). The tail now sits at 0.21 V at every corner and is mirrored from the core itself, so a start-up circuit lifts vbn out of the zero-current state.
