# Settling agreement, attempt 3

## 1. Change

Attempt 2 left two causes in the pump near its null. This attempt took up
both.

- The model charges C2 at each comparison with the net pump charge that
  the fit's pump transient measured, beyond the static current (note "Pump
  gain near the null"). The model's settling time fell from 3.36, 4.09 and
  4.56 us to 2.02, 2.83 and 3.27 us at tt, ss and ff.
- The settling run reads the pump null again from the state that the model
  gives it, and starts from a new state until the pump's charge a cycle is
  within 2 ps of phase error at the start (one or two more probes).
- The run lasts 1.25 times the model's settling time after the step, the
  shortest that tells a miss of 20 %, and the step window opens 0.4 ns
  before the reference edge outside the slip.

## 2. Runs

Runs: `signoff sim signoff/injclock.toml loop --corner tt --out
build/work/loop/a3_tt`, and the same at ss (a3_ss) and ff (a3_ff),
schematic. No divided edge left its window.

| Corner | Model (us), model | Settling run (us), behavioural run | Error (%)   |
|--------|-------------------|------------------------------------|-------------|
| tt     | 2.02              | not settled, above 2.54            | above 20.47 |
| ss     | 2.83              | not settled, above 3.55            | above 20.28 |
| ff     | 3.27              | not settled, above 4.10            | above 20.24 |

## 3. Result

Missed at every corner, each by a run that had not settled when it ended.
The starts were closer to the null than in attempt 2 (charge of 1.0 to
1.8 ps a cycle before the step), and every run returned toward its
pre-step error along a tail with a time constant of about 2 us, where the
model's tail is now shorter. The pump's gain does not explain the
difference. The settling deck of a3_tt, run by hand for 16 cycles with the
stand-in's stable point moved by -15, 0 and +15 ps, held errors of 2.1,
-10.1 and -22.2 ps and put 0.594, -0.081 and -0.772 fC a cycle into the
filter, 55 to 57 uA (1.4 times Icp) around a null of -8.6 ps. That is close
to the pump bench's 1.45 to 1.7 times, and above the 1.25 times that the
model's small-signal gain takes, so the model's faster tail comes from
elsewhere (the injection's hold near the null is the next candidate). The
row stays pending with the sign-off run's figure.
