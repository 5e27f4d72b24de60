# CPU time by run

## 1. Sign-off run

The table below gives the CPU time of every run that CI makes, from two runs
of `.ci/run` on clean clones with an empty HOME (six runs at once on eight
cores): commit 9d73d88 (the sign-off run) and commit 7f1b397, whose benches
are the same. Each bench prints its own CPU time (`cpu_s`, the user time of
its ngspice and simulator children), and the figures are the sums of those
prints over the bench's corners and samples. The user time of the whole
`.ci/run` was 10710 s (178.5 minutes) in the sign-off run, with 54.2 minutes
of wall time, and 11892 s (198.2 minutes) in the run of 7f1b397. The budget
is the one of the architecture, Section 6, and the last column gives the run
of commit 83b47e8 before this session's changes.

| Run in CI                              | Corners or samples | 9d73d88 (min) | 7f1b397 (min) | Budget (min) | 83b47e8 (min) |
|----------------------------------------|--------------------|---------------|---------------|--------------|---------------|
| ring                                   | 3                  | 11.2          | 10.8          | 10           | 10.1          |
| ring_inj                               | 20 samples at tt   | 26.8          | 32.7          | 20           | 26.9          |
| pfd and pulse_gen                      | 3 each             | 4.0           | 4.0           | 5            | 3.4           |
| model                                  | 3                  | 10.3          | 11.0          | 12           | 9.2           |
| loop                                   | 3                  | 108.9         | 121.5         | 60           | 121.8         |
| logic                                  | 1                  | 1.4           | 1.3           | 2            | 1.1           |
| faults (filter slip through the model) | 3                  | 10.3          | 11.3          |              | 8.3           |
| faults (lead swapped, pfd bench)       | 3                  | 2.3           | 2.3           |              | 1.7           |
| faults (logic slip)                    | 1                  | 1.5           | 1.5           |              | 0.1           |
| faults in all                          |                    | 14.1          | 15.1          | 20           | 10.1          |
| netlists and pytest                    |                    | about 2       | about 2       |              | about 1       |
| sum                                    |                    | 178.5         | 198.2         | 142 (cap 150)| 184           |

The same benches took 1.11 times as long in the run of 7f1b397 as in the
sign-off run, so the machine's speed alone moves the sum by some 20 minutes.
ring_inj, whose decks changed only by one tuning transient fewer, took 26.8
minutes in the sign-off run against 26.9 before this session's changes.

## 2. The loop bench

The loop bench is still 1.8 times its budget, and it alone takes the sum past
the cap. Its runs at each corner are given below, from the bench's own
prints in the sign-off run of 9d73d88.

| Run                                        | tt (s) | ss (s) | ff (s) |
|--------------------------------------------|--------|--------|--------|
| fit of the block simulations               | 146    | 150    | 196    |
| settling run with its probes               | 444    | 636    | 789    |
| locked run, whole clock, 30 cycles         | 793    | 715    | 809    |
| step run, whole clock, 10 cycles           | 234    | 226    | 283    |
| trims and capture decks                    | 435    | 329    | 351    |
| whole bench                                | 2052   | 2056   | 2428   |

Three changes were measured side by side on the same deck, each with the
same waveforms or figures. KLU took 14 % off a 25 ns deck of the whole
clock (edges within 1e-7 ps), saving only the written vectors 9 to 11 %,
and the locked run lost six cycles (cp_en at cycle 3 and the 0.1 ns step at
cycle 5, 24 and 23 cycles held against the 21 needed). The capture decks
run at 100 steps a ring cycle, about half their cost, because the code trim
after them runs at the locked run's step. The settling run became shorter
with the model's shorter settling time and longer with its wider step
window (note "Settling run held at the other crossing"). The locked and
step runs at 100 steps a ring cycle would cost 0.4 times as much, but moved
the lock error by 9 ps (note "CPU of the sign-off run, attempt 3"). The
locked, step and settling runs alone took 82 to 91 minutes for three
corners in the three runs, against 60 for the whole bench, so
the loop's budget can't be met with the whole clock at 200 steps a ring
cycle and the settling run that the specification's fallback asks for.
