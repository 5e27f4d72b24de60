# Ring bench window too short for the slow bands

## 1. Failure

With a fixed 12 ns transient for every case, the ring bench at the typical corner stopped at band 20, vctrl 0.5 V, with three rising edges after the 4 ns start-up. A 19 ns transient for band 31 still left three edges at the slow corner, where that band runs near 270 MHz.

## 2. Fix

The transient now lasts 10 ns plus 0.5 ns per band code, and the time step grows from 15 ps by 0.5 ps per band code. Every case keeps at least four periods after a 3 ns start-up at about 50 steps a period, and the CPU time per case stays roughly constant.
