# PFD: flops set again after a short reset

## 1. Failure

To shorten the reset pulse, the reset NAND was changed to a nand2_2 driving both RESET_B pins directly. In the pfd testbench at the typical corner, up and dn then pulsed every 385 ps for as long as both clocks stayed high (198 edges in 16 cycles), and the bench stopped with "up or dn did not pulse once in the reset cycle". The strong NAND released RESET_B as soon as Q fell, and a kit flop whose reset pulse is shorter than its internal recovery sets itself again with the clock still high.

## 2. Fix

The reset gate was an a22oi_2 (an a221oi_2 since the div_rst hold was added, note "PFD: flags held in reset with the divider") that asserts reset when both flops are set and releases it only when up or dn, after their drivers, has fallen. The reset is held for the flop's full reset time at no cost in overlap.
