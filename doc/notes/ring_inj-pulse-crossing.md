# Phase spacing read on the loop's other crossing

## 1. Failure

The injection pulse can hold either crossing of p0 and n0, half a ring
period apart (note "CPU time of the phase spacing bench"), and the bench's
start picks one of them for every seed at once, because every seed starts
from the same state and is trimmed to the same frequency. The row takes
each phase against phase 0, so the two crossings read differently. On the
crossing behind clk0's rising edge the pulse moves clk0 itself, and its
shift enters the offset of every other phase. On the opposite crossing it
moves clk4 alone. Seed 1 of the 20-seed run at tt read 2.255 degrees on the
crossing behind clk4 and 5.531 degrees on the one behind clk0, with the same
static offsets to 0.1 ps. The benches up to attempt 4 caught the crossing
behind clk0 (seed 1 of the sign-off run of 57e7ce5 moved clk0 by -20.0 ps at
the pulse).

The loop holds one crossing only. Its calibration at tt (code 83, band 6)
puts the pulse 4.00 half periods ahead of the crossing behind a rising tap0
edge (pulse delay, injection centre and divider delay less the reference
buffer's, against the pump null, from the fitted parameters of the model),
and the tap is a single inverter on p0, so the pulse meets the crossing
behind clk4's rising edge.

## 2. Fix

The first reference edge of the bench moved from 16 to 13 ns, and every
seed of the 20-seed run at tt then caught the crossing behind clk4. The
bench prints pulsed_phase, the phase (0 or 4) whose rising edge first
follows each pulse, and fails a seed on which it is not the loop's.

## 3. Both crossings on 20 seeds

The same 20 seeds were run with the reference moved by half a ring period
(first edge at 13.625 ns), which puts every pulse on the crossing behind
clk0. That run used the bench of commit 35e4e3d with START overridden,
outside signoff, on each seed's header and netlist from the signoff run of
the same commit. The table compares the two.

| Crossing held            | Worst (deg) | Seed | Seeds over 5 degrees |
|--------------------------|-------------|------|----------------------|
| behind clk4, as the loop | 5.756       | 7    | 1                    |
| behind clk0              | 6.143       | 14   | 6                    |

Neither crossing is better on every seed (seed 3 read 3.935 and 2.308
degrees, seed 14 read 2.476 and 6.143). The crossing that the loop holds at
ss and ff has not been worked out, because its code differs by up to 39
LSB from the one at tt.
