# PFD: reset pulse spread wider than its window

## 1. Failure

The reset pulse must lie between 150 and 300 ps at every corner, a ratio of 2. With kit flops it is the sum of the reset gate's delay, the flop's reset-to-Q delay and the small difference between the drivers' rise and fall, and all three scale by about 2.1 from the fast to the slow corner. In the pfd testbench the pulse was 213.0 ps at tt, 303.4 ps at ss and 144.7 ps at ff, so both ends miss by a few picoseconds. A nand2_1 reset gate had given 395 ps at ss and 167 ps at ff in a separate overlap deck with 30 fF loads, and a nand2_2 had given 296 ps and 139 ps.

## 2. Status

No fix is in place. A resistor and MIM capacitor delay does not help, because res_high_po and cap_mim_m3_1 both sit at their high values at ss (3.36 kΩ and 61 fF for a 0.35 × 2 µm resistor and a 5 × 5 µm capacitor, against 2.56 kΩ and 45 fF at ff). A reset path of custom transistor gates, or a delay with a smaller spread than the flop itself, is needed to centre the pulse.
