# Settling agreement, attempt 2

## 1. Change

The settling run of the first attempt was read again on short decks of the
same circuit (note "Settling run held at the other crossing"). Its outcome
had been set by the step control, and the stand-in held the other ring
crossing after the first slip more strongly than the ring does. This
attempt changed the settling run alone.

- The stand-in's pull is a short Fourier series fitted to the ring's whole
  measured correction table (4.0, 3.5 and 7.5 ps rms misfit at tt, ss and
  ff), in place of one sine term fitted near the stable point.
- The step is held near 25 ps in one window a cycle, from before the
  reference edge to the end of the pulse, so the pulse generator sees the
  same steps in every cycle. The window opens 1.4 ns early for 40 cycles
  after the step and 0.7 ns early otherwise, and the bench fails a run in
  which a divided edge arrives before its window.

The model was not changed.

## 2. Runs

Runs: `signoff sim signoff/injclock.toml loop --corner tt --out
build/work/loop/a2_tt`, and the same at ss (a2_ss) and ff (a2_ff), schematic.
No divided edge left its window in any of them.

| Corner | Model (us), model | Settling run (us), behavioural run | Error (%)  |
|--------|-------------------|------------------------------------|------------|
| tt     | 3.36              | 2.53                               | 32.81      |
| ss     | 4.09              | not settled, above 5.33            | above 23.26 |
| ff     | 4.56              | 1.62                               | 181.48     |

## 3. Result

Missed at every corner. At tt the settling run now settles, and faster than
the model, because its tail back to the null decays with a time constant of
about 1.7 us against the model's 3.1 us. At ff the run started about 13 ps
off its own pump null (the pump put 16 ps of charge a cycle over Icp into
the filter before the step), so the error crossed into the band of its
pre-step value on its way to another final value. At ss the tail had not
reached the band by the end of the run. Both remaining causes lie in the
pump near its null, which attempt 3 takes up.
