# Fit: injection deck at the loop's step

## 1. Failure

The loop bench runs one locked deck at the code that the logic's
calibration finds on the fitted model. In the run of b762086 (`signoff sim
signoff/injclock.toml loop --corner C`, extracted ring) the divided edge of
that deck settled earlier than the model put it at every corner, measured
from the fit's pump null.

| Corner | Code | Model (ps) | Locked deck (ps) | Transistors less model (ps) |
|--------|------|------------|------------------|-----------------------------|
| tt     | 81   | -13.07     | -21.98           | -8.9                        |
| ss     | 43   | +2.63      | -1.30            | -3.9                        |
| ff     | 57   | +6.83      | -3.19            | -10.0                       |

The model places the divided edge from four figures of the fit's injection
deck: the pulse delay of the code, the injection's stable point, the
divider's delay and the reference buffer's delay. That deck ran with a
25 ps step limit, while the locked deck runs at 8.33 ps (150 steps a ring
cycle). The delays of the pulse generator, divider and reference buffer
all move with the step limit, so the edge that the model builds from them
is not the edge of the loop's deck.

## 2. Runs

The fit's injection deck of the same run was run again by hand at 10 and
8.33 ps (`ngspice -b` on a copy of its fit_injection.spice, build/scratch),
and its figures were read with the fit's own functions. The table gives
each figure at 8.33 ps less the figure at 25 ps.

| Figure (ps)                          | tt            | ss            | ff            |
|--------------------------------------|---------------|---------------|---------------|
| pulse delay, mean over the codes     | -4.55         | +1.47         | -5.17         |
| pulse delay, range over the codes    | -7.20 to -1.89| -1.07 to +4.01| -7.57 to -2.76|
| stable point                         | +0.73         | +1.82         | +2.03         |
| divider delay                        | -3.07         | -3.00         | -2.30         |
| reference delay                      | -1.84         | -0.37         | -0.21         |
| divided edge, all four together      | -5.06         | +0.66         | -5.22         |

At 10 ps the divided edge moved by -4.52, +1.84 and -4.66 ps. The deck took
48.7 s of CPU at 25 ps, 99.2 s at 10 ps and 112.0 s at 8.33 ps at tt, with
two other simulations on the machine. With the figures at 8.33 ps put into
the fitted parameters of the same run, the model's calibration moved from
code 81 to 83 at tt and kept 43 at ss and 57 at ff.

## 3. Fix

The injection deck runs at the locked deck's step (fit.INJ_STEP equals
loop.TIME_STEP, held by a test). About 4 to 5 ps of the disagreement at the
three corners is left after the change. The fit grows by about 63 s of CPU
a corner on this machine. The result on the locked deck is recorded in
"Pump equilibrium, attempt 1".
