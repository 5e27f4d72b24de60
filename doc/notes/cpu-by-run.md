# CPU time by run

## 1. Sign-off run

The table below gives the CPU time of every run that CI makes, from one run
of `.ci/run` on a clean clone with an empty HOME (commit 7f1b397, six runs at
once on eight cores). Each bench prints its own CPU time (`cpu_s`, the user
time of its ngspice and simulator children), and the figures are the sums of
those prints over the bench's corners and samples. The user time of the whole
`.ci/run` was 11892 s (198.2 minutes), and its wall time 59.7 minutes. The
budget is the one of the architecture, Section 6. The last column gives the
same bench in the run of commit 83b47e8.

| Run in CI                              | Corners or samples | CPU (min) | Budget (min) | 83b47e8 (min) |
|----------------------------------------|--------------------|-----------|--------------|---------------|
| ring                                   | 3                  | 10.8      | 10           | 10.1          |
| ring_inj                               | 20 samples at tt   | 32.7      | 20           | 26.9          |
| pfd and pulse_gen                      | 3 each             | 4.0       | 5            | 3.4           |
| model                                  | 3                  | 11.0      | 12           | 9.2           |
| loop                                   | 3                  | 121.5     | 60           | 121.8         |
| logic                                  | 1                  | 1.3       | 2            | 1.1           |
| faults (filter slip through the model) | 3                  | 11.3      |              | 8.3           |
| faults (lead swapped, pfd bench)       | 3                  | 2.3       |              | 1.7           |
| faults (logic slip)                    | 1                  | 1.5       |              | 0.1           |
| faults in all                          |                    | 15.1      | 20           | 10.1          |
| netlists and pytest                    |                    | about 2   |              | about 1       |
| sum                                    |                    | 198       | 142 (cap 150)| 184           |

The machine was slower in this run than in the run of 83b47e8. ring_inj's
decks changed only by one tuning transient fewer (2 % of its Newton
iterations), and it took 1.24 times as long. The whole clock's locked run
took 2924 s of CPU per simulated microsecond at tt, against 2385 s for a
deck that costs about 1.3 times as much when the two run side by side (KLU
and the saved vectors, section 2). The figures of the two runs therefore
compare only within a factor of about 1.2 to 1.6.

## 2. The loop bench

The loop bench is still twice its budget, and it alone takes the sum past
the cap. Its runs at each corner are given below, from the bench's own
prints in the same sign-off run.

| Run                                        | tt (s) | ss (s) | ff (s) |
|--------------------------------------------|--------|--------|--------|
| fit of the block simulations               | 186    | 168    | 209    |
| settling run with its probes               | 482    | 674    | 835    |
| locked run, whole clock, 30 cycles         | 878    | 831    | 933    |
| step run, whole clock, 10 cycles           | 267    | 249    | 269    |
| trims and capture decks                    | 511    | 387    | 413    |
| whole bench                                | 2324   | 2307   | 2659   |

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
locked, step and settling runs alone took about 90 minutes for three
corners in each of the two runs, against 60 for the whole bench, so
the loop's budget can't be met with the whole clock at 200 steps a ring
cycle and the settling run that the specification's fallback asks for.
