# divider: testbench deck that kept every node

## 1. Failure

The first modulus run of the divider testbench at the typical corner held five dividers with their kit clock inverters and flip-flop loads over 140 ns. It had run for more than 12 minutes and grown to 1.5 GB when it was stopped. ngspice kept every node and device current in memory, and the 2 ps print step also bounded every time step.

## 2. Fix

The deck now saves only the clock, reset, div and supply-current vectors that the measures read (a .save line), the print step is 10 ps with the truncation error control left to set the steps at the edges, and the runs are shortened to six counted div periods after the count has settled. The whole testbench now takes 4.5 to 7.3 minutes a corner.
