# Settling agreement, attempt 4

## 1. Change

The three earlier attempts left the settling runs on a slow tail that the
model did not reproduce. This attempt measured the factors of the slow mode
one by one.

- The model already samples the ring at the divided edge: its divider
  counts the ring's phase, and the comparison takes the counted crossing
  plus the divider's delay, after the pulse of the same cycle has moved
  the phase. Read from the model's own trace at tt, the error at the PFD
  was 0.98 to 1.02 times the drift of a reference period in the tail,
  against 0.95 from the hand figure's 1/beta - (t_lat + t_pg)/T.
- The pump's charge per unit error near the null was the factor that
  separated the model from the run. The fit's pump transient ran with a
  50 ps step limit, which read 1.71 times Icp across the null at tt where a
  run at 2.5 ps reads 1.41 (note "Pump table near its null"). The fit now
  runs it at 10 ps, and the parameter sets were refitted.
- The model and the loop bench report the slip's duration and the slow
  mode's time constant from the tail of each settling (model.analysis.tail),
  and the loop bench prints the hand figure from the fitted parameters
  (model.analysis.hand_tau). tests/test_analysis.py holds the formula to a
  discrete phase model with a known sampling offset, within 1 %.

## 2. Runs

The run at tt was `signoff sim signoff/injclock.toml loop --corner tt --out
build/work/loop7_tt` with the fit, model and loop bench of commit f205977
(extracted ring), with other runs of the machine beside it. The earlier figures are those of the
run of ae56c65 on a clean clone (`.ci/run`), whose settling runs were read
again with the same tail fit.

| Figure at tt                         | ae56c65      | attempt 4 |
|--------------------------------------|--------------|-----------|
| model settling time (us)             | 2.27         | 2.83      |
| run settling time (us)               | not settled at 3.04 | 2.46 |
| disagreement (%)                     | above 20     | 15.0      |
| slow mode of the model (us)          | 2.21         | 2.68      |
| slow mode of the run (us)            | 3.22         | 3.38      |
| hand figure (us)                     | 2.86         | 3.04      |
| slip, run and model (us)             | 0.14, 0.14   | 0.13, 0.15|

## 3. Result

At tt the model and the run agree within 15.0 %, inside the 20 % of the
row. The slow modes still differ (2.68 us against 3.38 us), and the two
settle alike because the run leaves its slip with less error (22.5 ps at
0.3 us against 25 ps in the model). The model's tail sits 12 % under the
hand figure, which adds R C1 in full, and the run's tail 11 % over it. The result at ss
and ff comes from the sign-off run and is given in the pending list; the
refitted tables put the model's settling at 2.59 and 2.72 us there, where
the run of ae56c65 settled in 2.09 us at ff and, at ss, had not settled
when it ended at 3.03 us (its tail reaches 10 ps near 3.6 us), so both
would still miss.
