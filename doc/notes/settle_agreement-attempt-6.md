# Settling agreement, attempt 6

## 1. Change

After attempt 5 the settling run was too short for its tail and the probe
read its drift from too few cycles.

- The settling run lasts the longer of 1.5 times the model's settling time
  and the model's slip plus three of its slow modes (benches/loop.py,
  TAIL_TAUS), so the fitted tail spans several slow modes at every corner.
- The tail is fitted from 0.4 us after the slip (TAIL_SKIP_S), past the
  fast modes of the loop.
- The probe reads the pump's drift over 17 quiet cycles, with the pump set
  to its gain across the null, and the fit prints the standard error of its
  final value.

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C --out /work/runs/loop_C_a6`
at commit beba315, extracted ring, the three corners at once on the eight
cores of the development machine.

| Figure                                | tt            | ss              | ff                 |
|---------------------------------------|---------------|-----------------|--------------------|
| pump drift at the start (ps a cycle)  |               | 1.15            | -0.259             |
| model settling time (us)              |               |                 | 1.74               |
| run settling time (us)                |               |                 | 2.13               |
| disagreement (%)                      | no figure     | no figure       | 18.31              |
| pre-step error, run (ps)              |               |                 | -6.88              |
| fitted final value, run (ps)          |               |                 | -6.85              |
| slow mode, run, model, hand (us)      |               |                 | 2.169, 1.910, 1.799|
| slip, run and model (us)              |               |                 | 0.09, 0.08         |

At ff the run settled and the fitted final value lay 0.03 ps from the
pre-step error, so the measure no longer leans on where the band is
centred; the row is met there, 18.31 % against 20 %.

At ss the bench stopped before its settling run: after four probes the pump
still drifted 1.15 ps a cycle. Each probe moved the null by the probe's own
reading, and the readings swung about the null by about 1 ps: the model's
steady state and the deck's differ by a few picoseconds of injection
offset, so the probe's reading, taken in the model, overshoots. At tt the
settling run of 882 reference cycles was still running when the
development machine was shut down, so no figure stands.

## 3. Result

Met at ff, no figure at tt and ss. The probe now moves its assumed null by
a secant through its last two tries, at most 5 ps a try, over five tries;
and a run that still starts off its null runs to the end with its
disagreement printed beside the row, not in its place (attempt 7).
