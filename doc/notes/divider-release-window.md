# divider: release check that missed the sampling instant

## 1. Failure

The first release check swept the rst release over eight phases of clk spaced 156 ps apart. In the divider testbench at the slow corner every one of the eight releases gave a first count of 2, so no release fell into the window where the first flop samples rst one edge late, and the phase most likely to give a runt was never simulated. At the typical corner only one of twelve phases had landed in that window.

## 2. Fix

The window is only 19 ps wide at ff and 33 ps wide at ss, just before a clk edge at the divider pin. The testbench now takes the clock phase from the first sweep and places eight releases 25 ps apart from 170 ps before a clk edge to 5 ps after it. When none of them lands in the window, as at ff, thirteen releases 5 ps apart span 30 ps either side of the edge. The boundary between a first count of 2 and 3 is then closed in on twice with four releases each. The last releases lie within 1 ps of the sampling instant at ss and 0.2 ps at ff, and every one gave a clean first pulse.
