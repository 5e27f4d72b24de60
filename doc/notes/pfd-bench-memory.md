# PFD testbench: pump memory after a large error

## 1. Failure

The first pfd testbench ran its 2 ns error cycles ahead of the small ones. At the typical corner, a 5 ps error right after a 2 ns cycle gave -2.6 fC, while a later -20 ps cycle gave -1.4 fC and a -20 ps cycle right after the -2 ns one gave +0.1 fC. A 2 ns pulse takes 80 fC from the dump node, and the replica amplifier (10 µA tails, 0.8 pF on the dump node) needed several reference cycles to restore it. The dead zone read 20 ps from this alone.

## 2. Fix

The testbench now runs the small errors first and the large ones last. The amplifier tails were raised to 20 µA and the dump capacitor lowered to 0.4 pF. In the pfd testbench at the typical corner, a -20 ps cycle right after the -2 ns one then gave -1.07 fC against -1.14 fC for a clean one, a difference of under 2 ps of equivalent error.
