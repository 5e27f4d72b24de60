# CPU time by run

## 1. Sign-off run

The table below gives the CPU time of every run that CI makes, from the run
of `.ci/run` on a clean clone of commit 4d6ceea with an empty HOME (six
benches at once on eight cores), against the run of 9d73d88 before the
changes of the note "CPU of the sign-off run, attempt 4". Each bench prints
its own CPU time (`cpu_s`, the user time of its ngspice and simulator
children), and the figures are the sums of those prints over the bench's
corners and samples. The user time of the whole `.ci/run` was 7046 s (117.4
minutes) with 36.3 minutes of wall time, against 10710 s (178.5 minutes)
and 54.2 minutes for 9d73d88. The budget is the one of the architecture,
Section 6.

| Run in CI                              | Corners or samples | 4d6ceea (min) | 9d73d88 (min) | Budget (min) |
|----------------------------------------|--------------------|---------------|---------------|--------------|
| ring                                   | 3                  | 8.3           | 11.2          | 10           |
| ring_inj                               | 20 samples at tt   | 21.9          | 26.8          | 20           |
| pfd and pulse_gen                      | 3 each             | 3.2           | 4.0           | 5            |
| model                                  | 3                  | 1.2           | 10.3          | 12           |
| loop                                   | 3                  | 76.9          | 108.9         | 60           |
| logic                                  | 1                  | 1.0           | 1.4           | 2            |
| faults (filter slip through the model) | 3                  | 0.0           | 10.3          |              |
| faults (lead swapped, pfd bench)       | 3                  | 2.0           | 2.3           |              |
| faults (logic slip)                    | 1                  | 1.3           | 1.5           |              |
| faults in all                          |                    | 3.3           | 14.1          | 20           |
| netlists, pytest and the benches' Python |                  | about 1.6     | about 2       |              |
| sum                                    |                    | 117.4         | 178.5         | 142 (cap 150)|

In this run of 4d6ceea the fit's decks ran once a corner, in whichever of
the model and loop benches reached them first, and the other bench read
them back from a run cache. The loop bench ran all of them at ss and ff and
three of six at tt, where the model bench ran the other three at the same
time, so 6.3 of the loop's 76.9 minutes are the fit of both benches. The
model bench and its fit together took 7.5 minutes against 12, and the loop
bench without the fit 70.6 against 60. The planted loop filter slip reran
only the .ac of the loop filter and read the other fit decks back from the
copy of the build that signoff gives each fault. The cache has since been
removed, so that every bench and every fault's copy runs its own decks
(note "CPU of the sign-off run, attempt 5"), and the model and fault rows
of this table understate what those runs now take.

The machine ran faster in this run than in that of 9d73d88. The ring,
ring_inj, pfd and pulse_gen benches, whose decks did not change, took 0.74,
0.82 and 0.80 of their earlier time. At the earlier machine state the sum
would be about 117.4 / 0.78 = 150 minutes, at the cap. The run of 7f1b397
had been 1.11 times slower again, so this margin does not yet hold the
drawn ring's configuration and the flow (5 and 8 minutes in the budget).

## 2. The loop bench

Its runs at each corner, from the bench's own prints in the sign-off run of
4d6ceea.

| Run                                        | tt (s) | ss (s) | ff (s) |
|--------------------------------------------|--------|--------|--------|
| fit of the block simulations (run here)    | 113    | 124    | 144    |
| settling run with its probes               | 396    | 545    | 770    |
| locked run, whole clock, 30 cycles         | 409    | 382    | 441    |
| step run, whole clock, 10 cycles           | 148    | 135    | 179    |
| vctrl trims, capture decks and code trim   | 366    | 262    | 202    |
| whole bench                                | 1430   | 1448   | 1737   |

Every deck but the capture decks runs at 150 steps a ring cycle, 0.75 times
the time points at 200 (note "CPU of the sign-off run, attempt 4"). The
settling run is now the largest part of the bench, 28.5 of its 76.9
minutes, and it lasts 1.25 times the model's settling time (note "Settling
run held at the other crossing"). At tt the capture took two decks, because
the first pulse caught the other ring crossing (capture 0 of the bench's
print), and one deck at ss and ff.
