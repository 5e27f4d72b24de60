# vtoi control share compressed at the slow corner

## 1. Failure

A DC sweep of vtoi at the slow corner gave a mirrored current of 33.1 µA at vctrl 1.2 V and only 34.4 µA at 1.3 V, against 38.0 and 40.6 µA at the typical corner. The control transistor MV was in triode, because the 2 µm diode above it dropped about 0.9 V and left MV's drain barely above its source.

## 2. Fix

The control and fixed share PMOS devices (MPV, MPW, MPB, MPC) were widened to 6 µm. Their source-gate drop falls, and at the slow corner the mirrored current now rises 2.6 µA from vctrl 1.2 to 1.3 V, as steeply as in the middle of the window.
