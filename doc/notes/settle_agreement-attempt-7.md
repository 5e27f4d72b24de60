# Settling agreement, attempt 7

## 1. Change

At ss in attempt 6 the probe stopped 1.15 ps a cycle off its null, because
each try moved the assumed null by the probe's own reading, and the
readings swung about the null. In this attempt:

- the first try moves the assumed null by the probe's reading, and later
  tries follow a secant through the last two tries, at most 5 ps a try, up
  to five tries (benches/step.py, start_at_null);
- the probe reads the drift from 16 reference edges, from the sixth after
  the pump is enabled;
- a run that still starts off its null runs to its end, and its
  disagreement is printed as a comment beside the row, not as the row's
  figure.

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C --out /work/runs/loop_C_a7`
at commit b2febb8, extracted ring, the three corners at once with
INJCLOCK_FIT_JOBS=2, beside the crossings run. The run length was the
model's slip plus three of its slow modes.

| Figure                                | tt                 | ss                       | ff                 |
|---------------------------------------|--------------------|--------------------------|--------------------|
| probes, pump drift at the start (ps a cycle) | 3, -0.230   | 5, -1.189                | 2, -0.233          |
| model settling time (us)              | 2.240              | 2.800                    | 1.620              |
| run settling time (us)                | 1.160              | 3.350                    | 2.120              |
| settle_error_pct                      | 93.10              | not given (16.42 beside) | 23.58              |
| pre-step error, run (ps)              | 1.20               | -1.81                    | -7.04              |
| fitted final value, run and model (ps)| 4.42, 0.75         | -2.20, -2.67             | -6.91, -7.86       |
| slow mode, run, model, hand (us)      | 1.443, 2.784, 2.921| 3.452, 4.192, 4.208      | 2.173, 1.747, 1.761|
| slip, run and model (us)              | 0.130, 0.110       | 0.160, 0.130             | 0.090, 0.080       |
| cpu_settle_s, cpu_s                   | 2384.2, 4015.0     | 3371.1, 4966.8           | 1838.6, 3422.2     |

The CPU figures are of this machine, on which the reference deck of the
tool notes, Section 6, took 70.6 s of user time (against 26.1 s on the
review machine), timed once during these runs with two other simulations
beside it. In review minutes the three corners took about 76, against the
loop's share of 54.

## 3. Studies on the saved runs

Two studies read the runs' saved waveforms again (scripts outside the
project, no new simulation); their figures are not row figures.

The pump's charge a cycle in the run, c1 v(zero) + c2 v(vctrl) from one
reference edge to the next, against the comparison's error over the tail:

| Corner | run, least squares over the tail (uA) | fit's pump table over the same errors (uA) | static Icp (uA) |
|--------|---------------------------------------|--------------------------------------------|-----------------|
| tt     | 71.1 (about 40 at 12 to 24 ps, 55 to 98 below 12 ps) | 37.0                        | 27.1            |
| ss     | 28.1                                  | 28.4                                       |                 |
| ff     | 38.2                                  | 50.4                                       | 33.7            |

At ss the run's pump follows the fit's table, and the slow modes still
differ by 18 %, so the difference there lies in the injection's factor or
the divided edge's latency, not in the pump. At tt the run's charge per
picosecond grows as the error nears its final value, and the error at which
the pump is quiet moved from 1.20 ps before the step to 4.42 ps after it,
while vctrl ended 0.83 mV below its pre-step value; the model's moved by
-0.45 ps. At ff the run's pump delivers three quarters of the table's
charge per picosecond.

The same tails cut at the model's slip plus 3, 2.5, 2 and 1.5 slow modes:

| Corner | 3          | 2.5        | 2          | 1.5        |
|--------|------------|------------|------------|------------|
| tt, settling (us), final (ps) | 1.160, 4.43 | 1.150, 4.57 | 1.100, 4.90 | 1.030, 5.68 |
| ss     | 3.420, -1.73 | 3.590, -2.19 | 4.070, -3.55 | 5.840, -7.39 |
| ff     | 2.120, -7.94 | 1.830, -6.50 | 1.500, -4.82 | 1.090, -2.39 |

(The study recomputes the error from the saved edges, and its uncut ss and
ff settling, 3.420 and 2.200 us, differ from the bench's printed 3.350 and
2.120 us by a few reference cycles; the bench's figures stand.) The fitted
final value keeps moving between 2.5 and 3 slow modes at ss and ff, so the
run carries a drift slower than its slow mode, and one exponential does not
fix its final value within 10 % of the settling time.

## 4. Result

Missed at tt (93.10 %) and ff (23.58 %), and no figure at ss, where five
probes left the run 1.19 ps a cycle off its null. This is the third
recorded attempt on the mended comparison (attempts 5, 6 and 7), and the
row stays pending with its best figures. The run and the model differ in
opposite directions at tt and ff while the model's slow mode stays within
1 to 5 % of the hand figure at every corner, so the disagreement lies
between the fitted parameters and the run's own pump and injection, not in
the model's arithmetic.
