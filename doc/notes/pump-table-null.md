# Pump table near its null

## 1. Failure

The fit reads the pump's net charge per comparison from one transient of
the PFD driving the charge pump, one phase error a reference cycle, and the
model adds that table's charge beyond the static current to C2 at every
comparison (note "Pump gain near the null"). That transient ran with a
50 ps step limit. The same deck at tt (fit run of ae56c65, `signoff sim
signoff/injclock.toml fit --corner tt`), run again by hand at other step
limits with the truncation error unchanged, gave the charges below, in fC.

| Error at the pins (ps) | 50 ps limit | 20 ps | 10 ps  | 5 ps   | 2.5 ps |
|------------------------|-------------|-------|--------|--------|--------|
| about -40              | -0.925      | -0.970| -0.920 | -0.914 | -0.912 |
| about -10              | -0.059      | 0.033 | 0.052  | 0.066  | 0.068  |
| about +10              | 0.851       | 0.744 | 0.800  | 0.815  | 0.818  |
| about +30              | 1.450       | 1.415 | 1.499  | 1.512  | 1.517  |
| about +50              | 2.042       | 2.127 | 2.119  | 2.126  | 2.128  |
| about +80              | 2.870       | 2.748 | 2.875  | 2.885  | 2.887  |

At 50 ps the cycle next to the null was 0.13 fC off, so the null lay 2.9 ps
late (-8.75 ps against -11.65 ps at 2.5 ps) and the charge per picosecond
across it read 1.71 times Icp against 1.41. The model therefore returned to
the null faster than the transistors after the 45 degree step. From the
tails of the settling runs in the run of ae56c65 and of the model on the
same fits, the slow mode's time constant was 3.22 us in the run against
2.21 us in the model at tt, and 4.74 against 4.01 us at ss.

## 2. Fix

The fit's pump transient runs with a 10 ps step limit, which reads every
charge within 0.02 fC of the run at 2.5 ps. It costs 1.9 times the CPU time
of the 50 ps run (100 s against 54 s with the machine loaded by other
runs), about 40 s more in each fit. With the tables refitted (`make
parameters`, tests/cases), the model's slow mode at tt lengthened from 2.21
to 2.68 us and its settling time from 2.27 to 2.83 us. At ss the settling
time went from 2.26 to 2.59 us, and the null moved from -11.72 to -13.08
ps. The model's phase margin, lock and relock times moved by at most 0.3
degrees and 0.01 us. The result on the settling runs is in the record
"Settling agreement, attempt 4".
