# CPU of the sign-off run, attempt 3

## 1. Change

The locked run and the step run of the loop bench take most of its CPU, at
200 time steps a ring cycle (6.25 ps). This attempt ran the same deck at 100
steps a ring cycle (12.5 ps), which the plan allows where the figure holds.

## 2. Run

The locked deck of run a2_tt (`signoff sim signoff/injclock.toml loop
--corner tt --out build/work/loop/a2_tt`, schematic, band 6, code 84) was
run again by hand with a 12.5 ps step limit and only the written vectors
saved, and its window was read with the loop bench's own code.

| Figure                    | 6.25 ps (a2_tt) | 12.5 ps |
|---------------------------|-----------------|---------|
| lock error (ps)           | 12.17           | 3.70    |
| final error (ps)          | -12.13          | -3.44   |
| pump drift (ps)           | 1.82            | 13.10   |
| power (mW)                | 4.1046          | 4.1045  |
| spur (dBc)                | -42.66          | -41.49  |
| CPU, locked and step (s)  | 931             | 377     |

## 3. Result

Not taken. The coarse step moved the pulse generator's delay, so the locked
error moved by 9 ps and the pump, trimmed at 6.25 ps, drifted by 13 ps a
cycle, over the 10 ps of the equilibrium row. The figure does not allow the
coarser step, and the locked and step runs stay at 200 steps a ring cycle.
