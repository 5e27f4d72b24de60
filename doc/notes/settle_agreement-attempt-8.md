# Settling agreement, attempt 8

## 1. Change

- The settling run lasts the longer of 1.5 times the model's settling time
  and the model's slip plus two of its slow modes, not three
  (benches/step.py, TAIL_TAUS). Three slow modes took the loop bench to
  about 76 review minutes at the three corners in attempt 7, against its
  share of 54, and near the whole run's cap of 150. The change was made for
  CPU, before its figures were known.
- The probe may take seven tries, not five, because five left ss 1.19 ps a
  cycle off its null while its tries still closed in.

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C --out /work/runs/loop_C_a8`
at commit 3ae138e, extracted ring, the three corners at once (fit jobs 6 at
ss, 2 at tt and ff), beside the crossings run.

| Figure                                | tt                 | ss                 | ff                 |
|---------------------------------------|--------------------|--------------------|--------------------|
| probes, pump drift at the start (ps a cycle) | 3, -0.230   | 6, 0.262           | 2, -0.233          |
| settling run (reference cycles)       | 601                | 883                | 391                |
| model settling time (us)              | 2.240              | 2.760              | 1.620              |
| run settling time (us)                | 1.100              | 4.010              | 1.600              |
| settle_error_pct                      | 103.64             | 31.17              | 1.25               |
| pre-step error, run (ps)              | 1.20               | -1.38              | -7.04              |
| fitted final value, run and model (ps)| 4.83, 0.75         | -3.88, -1.87       | -4.33, -7.86       |
| slow mode, run, model, hand (us)      | 1.324, 2.784, 2.921| 4.089, 4.183, 4.208| 1.677, 1.747, 1.761|
| slip, run and model (us)              | 0.130, 0.110       | 0.160, 0.130       | 0.090, 0.080       |
| cpu_settle_s, cpu_s                   | 1948.4, 3768.2     | 2529.8, 4214.7     | 1479.4, 3311.8     |

The CPU figures are of this machine (reference deck 70.6 s against 26.1 s
on the review machine), about 70 review minutes for the three corners.

## 3. Result

Missed at tt (103.64 %) and ss (31.17 %), met at ff (1.25 %). The ss run
now starts at its null, and its slow mode lies within 2 % of the model's
and the hand figure's; the settling times still differ by 31 %, because
the run's fitted final value lies 2.0 ps from the model's and 2.5 ps from
its own pre-step error, and the time to enter a 10 ps band about it moves
with that value. The figure at ff is not an agreement of the two tails: the
same run carried to three slow modes (attempt 7) gave 23.58 %, with the
run's final value at -6.91 ps against -4.33 ps here, and its slow mode at
2.173 against 1.677 us. The run's tail carries a drift slower than its slow
mode (attempt 7, Section 3), so its fitted final value, and with it the
settling time, depends on where the run ends. At tt the run settles twice
as fast as the model, with a slow mode half the model's and a final value
3.6 ps above its pre-step error.

This is the fourth recorded attempt on the mended comparison (attempts 5
to 8). settle_agreement stays pending with these figures. What is left is
the run's slow drift and its final value, which the fitted table and the
model do not carry: the pump's charge per picosecond in the run differs
from the fit's pump table at tt and ff (attempt 7, Section 3), and the run
ends at a different equilibrium than it started from.
