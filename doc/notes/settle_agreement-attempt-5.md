# Settling agreement, attempt 5

## 1. Change

The comparison was mended at its three causes (design review R26 to R28).

- The model's settling, its slow mode and the hand figure are computed from
  the parameters with which the settling run starts: the fit's set with the
  pulse delay, reference delay, divider lag and pump null that the run's
  probe measured, and the stand-in's injection (benches/step.py
  run_parameters, model.analysis.settle_time on that set).
- Settling is read against the final value of an exponential fitted to the
  tail after the slip (model.analysis.settling), not against the mean of
  four comparisons before the step.
- The probe must leave the run within 0.3 ps of its pump null, or the bench
  fails. The fit's pump table reaches -100 ps, and a read outside any table
  of the model is an error.
- The settling run lasts 1.5 times the model's settling time and runs beside
  the locked deck.

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C --out /work/runs/loop_C_a5`
at commit 7199131, extracted ring, the three corners at once.

| Figure                                | tt        | ss                 | ff     |
|---------------------------------------|-----------|--------------------|--------|
| pump drift at the start (ps a cycle)  | -1.30     | -0.155             | -0.229 |
| model settling time (us)              |           | 2.71               | 1.76   |
| run settling time (us)                |           | not settled at 4.08| 1.11   |
| disagreement (%)                      | no figure | above 33.58        | 58.56  |
| pre-step error, run (ps)              |           | -1.07              | -8.34  |
| fitted final value, run (ps)          |           | -7.04              | -1.83  |
| slow mode, run, model, hand (us)      |           | 5.09, 4.08, 4.12   | 1.25, 1.87, 1.80 |
| slip, run and model (us)              |           | 0.16, 0.13         | 0.09, 0.08 |

At tt the bench stopped before its settling run: after four probes the pump
still drifted 1.30 ps a cycle. The probe read the drift from the filter's
charge at five moments, whose steps scattered by about 0.05 fC, the size of
1 to 2 ps of error.

## 3. Result

On the run's own parameters the model settles in 2.71 us at ss and 1.76 us
at ff, against 5.98 and 2.00 us from the raw fit, and its slow mode lies
within 2 to 4 % of the hand figure. The run's fitted final value lay 6 ps
from its pre-step error at both corners. At ff the run's error still fell by
0.35 ps every 90 ns when the run ended 2.8 us after the step, so a tail cut
after about one slow mode left the final value, and with it the settling
time, undecided: with the final value at -4 ps the same tail gives a slow
mode of 1.7 us, close to the model's. The run must therefore last several
slow modes, and the probe must read the drift over more cycles (attempt 6).
