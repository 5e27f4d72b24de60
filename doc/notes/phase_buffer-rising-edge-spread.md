# Buffer delay spread hidden by averaging both edges

## 1. Failure

A scratch deck of the free-running ring at the typical corner (band 10, vctrl 0.94 V, eight buffers into sampler loads, mismatch on) gave a delay sigma of about 3 ps for the old buffer over 10 seeds when rising and falling delays were averaged. The phase spacing row, run by signoff on the same buffer, had spreads up to 27 ps, so the two did not agree.

## 2. Cause

The spacing is measured on rising clk edges only. A switching-threshold offset in either inverter delays one edge and advances the other, so the average of both edges cancels most of it. With rising edges alone the same deck gave a sigma of 5.9 ps and spreads of 13 to 26 ps over six seeds. A copy of the phase spacing deck with the sample 1 mismatch header gave 12.31 degrees, the signoff figure.

## 3. Fix

Every candidate sizing was judged on rising-edge delays alone. The input threshold offset, divided by the slew of the ring node, and the output stage threshold, divided by the slew of the internal node, dominate the spread.
