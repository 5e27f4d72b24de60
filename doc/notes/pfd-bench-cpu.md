# PFD testbench: CPU time over its share

## 1. Failure

The pfd testbench and the pulse_gen testbench share 5 minutes of CPU for the
three corners in CI, about 50 s a corner for the pfd testbench. With a 5 ps
step limit, its two decks (2 and 16 reference cycles) took 137 s of CPU at
the typical corner (`signoff sim signoff/injclock.toml pfd --corner tt`,
schematic).

## 2. Fix

The step limit is now 20 ps. Quiet parts of each 10 ns cycle take fewer
points, while the simulator's own error control still shortens the step at
every edge. The table below compares the three limits at the typical corner
on the schematic.

| Step limit (ps) | CPU (s) | reset_ps | Charge at -10 ps (fC) | lead_ok | wide_ok |
|-----------------|---------|----------|-----------------------|---------|---------|
| 5               | 137.3   | 209.1    | -0.217                | 1       | 1       |
| 10              | 80.2    | 209.2    | -0.217                | 1       | 1       |
| 20              | 40.3    | 208.0    | -0.303                | 1       | 1       |
| 50              | 15.4    | 222.2    |                       | 1       | 1       |

At 20 ps the held lead and wide are unchanged and the reset pulse moves by
1.1 ps. The printed cycle charges move by up to 0.2 fC, so the charge pump
testbench, which fits the pump's null to them, keeps the 5 ps limit.
