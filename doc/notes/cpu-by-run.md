# CPU time by run

## 0. Sign-off run of 14efcd1, in review minutes

The table below gives the CPU time of every run that CI makes, from the
run of `.ci/run` on a clean clone of commit 14efcd1 with an empty HOME and
the shared documents beside it (at most six sign-off runs at once on eight
cores, nothing else on the machine), against the run of be12f8a (Section
0a). The figures are the sums of the benches' own `cpu_s` prints. The run
timed the reference deck alone at 31.4 s at its start and 35.0 s at its end
(mean 33.2 s), so a review minute is 1.272 minutes of CPU on this machine.
The whole run's user time was 155.6 minutes with 34.9 minutes of wall time,
which `.ci/run` printed as 122.4 review minutes against the cap of 150.

| Run in CI                                 | Corners or samples | 14efcd1 CPU (min) | 14efcd1 review (min) | be12f8a review (min) | Budget (review min) |
|-------------------------------------------|--------------------|-------------------|----------------------|----------------------|---------------------|
| ring                                      | 3                  | 6.9               | 5.4                  | 10.4                 | 9                   |
| ring_inj                                  | 20 samples at tt   | 27.6              | 21.7                 | 49.1                 | 28                  |
| pfd and pulse_gen                         | 3 each             | 3.5               | 2.8                  | 5.5                  | 4                   |
| model (its own fit, noise decks at tt)    | 3                  | 18.4              | 14.5                 | 34.9                 | 10                  |
| loop                                      | 3                  | 68.2              | 53.6                 | 118.7                | 54                  |
| logic                                     | 1                  | 1.1               | 0.9                  | 1.6                  | 2                   |
| flow                                      | 1                  | 5.0               | 3.9                  | 7.0                  | 8                   |
| faults (filter slip, lead swapped, logic slip) | 3, 3, 1       | 21.5              | 16.9                 | 23.3                 | 15                  |
| ring.toml                                 | 3                  | 0.2               | 0.1                  | 0.1                  | 5                   |
| benches in all                            |                    | 152.5             | 119.9                | 250.7                |                     |
| whole `.ci/run`                           |                    | 155.6             | 122.4                | 253.4                | 140 (cap 150)       |

The loop took 1331.6, 1600.6 and 1161.3 s at tt, ss and ff: the fits
341.0, 343.7 and 362.1 s, the locked decks 257.6, 228.6 and 234.7 s, the
step runs 93.9, 85.3 and 84.0 s, and the settling chains 624.8, 930.0 and
463.5 s. The faults took 1112.5 s for the filter slip (three model runs),
100.0 s for the lead swap and 78.9 s for the logic slip.

The decks are those of be12f8a (only the code that starts the loop's and
the fit's decks side by side changed since), and the six rows that miss
printed the same figures as in that run. The loop still took 2.9 times less CPU here, while the
reference deck took 1.3 times less, so the shares met in this run (loop
and ring_inj) are not shown to hold on another machine. A run of `.ci/run`
on a clean clone of 2fea132 earlier the same day on this machine (decks
unchanged, reference deck 35.4 and 37.3 s) counted 134.5 review minutes,
the loop 59.9 against its share of 54, with 40.1 minutes of wall time. The
model and the faults stay over their shares in both runs, so the budget
stays missed (budget_cpu pending). The wall time is under the 60 minutes of
the architecture, Section 6, on eight cores, but 155.6 minutes of CPU take
at least 78 minutes on a two-core machine (ci_wall_time pending).

## 0a. Sign-off run of be12f8a, in review minutes

The table below gives the CPU time of every run that CI makes, from the
run of `.ci/run` on a clean clone of commit be12f8a with an empty HOME (at
most six sign-off runs at once on eight cores, nothing else on the
machine), against the run of d879e3f (Section 0b). The figures are the sums
of the benches' own `cpu_s` prints. The run timed the reference deck alone
at 44.5 s at its start and 41.8 s at its end (mean 43.15 s), so a review
minute is 1.653 minutes of CPU on this machine. The whole run's user time
was 419.0 minutes with 84.2 minutes of wall time, which `.ci/run` printed
as 253.4 review minutes against the cap of 150.

| Run in CI                                 | Corners or samples | be12f8a CPU (min) | be12f8a review (min) | d879e3f review (min) | Budget (review min) |
|-------------------------------------------|--------------------|-------------------|----------------------|----------------------|---------------------|
| ring                                      | 3                  | 17.2              | 10.4                 | 5.4                  | 9                   |
| ring_inj                                  | 20 samples at tt   | 81.2              | 49.1                 | 24.5                 | 28                  |
| pfd and pulse_gen                         | 3 each             | 9.2               | 5.5                  | 2.6                  | 4                   |
| model (its own fit, noise decks at tt)    | 3                  | 57.7              | 34.9                 | 13.1                 | 10                  |
| loop                                      | 3                  | 196.2             | 118.7                | 50.6                 | 54                  |
| logic                                     | 1                  | 2.7               | 1.6                  | 0.9                  | 2                   |
| flow                                      | 1                  | 11.6              | 7.0                  | 4.0                  | 8                   |
| faults (filter slip, lead swapped, logic slip) | 3, 3, 1       | 38.5              | 23.3                 | 17.9                 | 15                  |
| ring.toml                                 | 3                  | 0.2               | 0.1                  |                      | 5                   |
| benches in all                            |                    | 414.4             | 250.7                | 118.8                |                     |
| whole `.ci/run`                           |                    | 419.0             | 253.4                | 121.3                | 140 (cap 150)       |

The loop took 3911.6, 4322.0 and 3536.1 s at tt, ss and ff: the fits
1103.7, 1083.1 and 1123.8 s, the locked decks 617.9, 602.5 and 651.7 s,
the step runs 271.5, 254.2 and 262.2 s, and the settling chains (probes
and the settling run of the model's slip plus two slow modes, 601, 883
and 391 reference cycles) 1871.8, 2331.6 and 1450.7 s.

The review minutes judge this machine as much as the benches. The benches
whose decks did not change since d879e3f (ring_inj, ring, pfd, pulse_gen,
logic, flow) took 2.7 to 3.3 times their CPU of that run (ring_inj 243 s a
sample against 79 s), while the reference deck took 1.54 times (43.15
against 28.05 s), so on this machine each of those benches counts about
twice its review minutes of d879e3f. Eight copies of the reference deck
run at once took 49.5 to 65.9 s (mean 54.4 s) against 42.2 s alone, so
the load of a full machine explains a third of that at most; the rest
lies in how this machine runs the large decks against the small one. On
the ratio of those unchanged benches the run would have counted about 127
review minutes, an estimate and not a measured figure. The changes of the
same commits cost CPU as well: the settling run now lasts the model's slip
and two of its slow modes (601 to 883 reference cycles, where it lasted
1.25 times the model's settling time before) with up to seven probes, and the fit's pump table reaches -80 and
+90 ps. The cap stays missed (budget_cpu pending), and the wall time of
84.2 minutes on eight cores lies over the 60 minutes of the architecture,
Section 6 (ci_wall_time pending).

## 0b. Sign-off run of d879e3f, in review minutes

The table below gives the CPU time of every run that CI makes, from the
run of `.ci/run` on a clean clone of commit d879e3f with an empty HOME (at
most six sign-off runs at once on eight cores, nothing else on the
machine), against the run of b453c6a. The figures are the sums of the
benches' own `cpu_s` prints. The run timed the reference deck alone at
27.9 s at its start and 28.2 s at its end, so a review minute is 0.9305
minutes of CPU on that machine. The whole run's user time was 130.4
minutes (38.8 minutes of wall time), which `.ci/run` printed as 121.3
review minutes against the cap of 150. The run of b453c6a did not yet time
the deck, and its review minutes come from the deck timed alone on the same
machine afterwards, 58.0 and 52.9 s (mean 55.45 s).

| Run in CI                                 | Corners or samples | d879e3f CPU (min) | d879e3f review (min) | b453c6a review (min) | Budget (review min) |
|-------------------------------------------|--------------------|-------------------|----------------------|----------------------|---------------------|
| ring                                      | 3                  | 5.8               | 5.4                  | 6.0                  | 9                   |
| ring_inj                                  | 20 samples at tt   | 26.3              | 24.5                 | 35.6                 | 28                  |
| pfd and pulse_gen                         | 3 each             | 2.8               | 2.6                  | 2.4                  | 4                   |
| model (its own fit, noise decks at tt)    | 3                  | 14.0              | 13.1                 | 7.5                  | 10                  |
| loop                                      | 3                  | 54.4              | 50.6                 | 53.6                 | 54                  |
| logic                                     | 1                  | 0.9               | 0.9                  | 0.7                  | 2                   |
| flow                                      | 1                  | 4.3               | 4.0                  | 4.6                  | 8                   |
| faults (filter slip, lead swapped, logic slip) | 3, 3, 1       | 19.2              | 17.9                 | 9.5                  | 15                  |
| benches in all                            |                    | 127.7             | 118.8                | 120.0                |                     |
| whole `.ci/run`                           |                    | 130.4             | 121.3                | 121.3                | 140 (cap 150)       |

The model bench and the filter slip, which reruns it at every corner, are
over their shares because the fit grew from about 2 to 4.1 to 4.4 minutes
of CPU a corner: its injection deck now runs at the loop deck's step of
8.33 ps (note "Fit: injection deck at the loop's step"), its pump decks
drive div from the divider and take their bias from the bias cell (notes
"Pump equilibrium, attempt 2" and "attempt 3"), and it runs the vtoi's
step deck (about 30 s a corner). The loop runs one locked deck at every
corner and no second one. Its runs at tt, ss and ff took 1034.4, 1286.8 and
943.3 s, of which the fits 261.7, 244.2 and 266.3 s, the step runs 99.6,
107.6 and 112.8 s and the settling runs 413.3, 726.4 and 280.5 s.

## 1. Sign-off run

The table below gives the CPU time of every run that CI makes, from the run
of `.ci/run` on a clean clone of commit 61a9250 with an empty HOME (at most
six sign-off runs at once on eight cores, with two other simulations
beside it for its first 35 minutes), against the run of 57e7ce5 (at most
four at once).
Each bench prints its own CPU time (`cpu_s`, the user time of its ngspice,
flow and simulator children), and the figures are the sums of those prints
over the bench's corners and samples; the faults' figures are the sums over
the benches that each fault's copy ran. The user time of the whole
`.ci/run` was 17747.2 s (295.8 minutes) with 84.1 minutes of wall time,
against 320.2 and 115.1 minutes for 57e7ce5. The budget is the one of the
architecture, Section 6.

| Run in CI                                 | Corners or samples | 61a9250 (min) | 57e7ce5 (min) | Budget (min) |
|-------------------------------------------|--------------------|---------------|---------------|--------------|
| ring                                      | 3                  | 19.4          | 23.9          | 9            |
| ring_inj                                  | 20 samples at tt   | 63.6          | 70.6          | 20           |
| pfd and pulse_gen                         | 3 each             | 7.8           | 10.0          | 4            |
| model (its own fit, noise decks at tt)    | 3                  | 23.2          | 22.8          | 10           |
| loop                                      | 3                  | 141.4         | 162.6         | 62           |
| logic                                     | 1                  | 1.9           | 2.3           | 2            |
| flow                                      | 1                  | 13.0          | not built     | 8            |
| faults (filter slip through the model)    | 3                  | 16.4          | 18.4          |              |
| faults (lead swapped, pfd bench)          | 3                  | 3.7           | 3.8           |              |
| faults (logic slip)                       | 1                  | 2.0           | 2.2           |              |
| faults in all                             |                    | 22.1          | 24.4          | 15           |
| ring.toml (DRC, LVS, extraction, one deck)| 3                  | 0.3           | 0.3           | 5            |
| netlists, layout, pytest and the benches' Python |             | about 3.2     | about 3.3     | 5            |
| sum                                       |                    | 295.8         | 320.2         | 140 (cap 150)|

The ring_inj, pfd, pulse_gen and logic benches, whose decks did not
change, took 0.78 to 0.90 times their time in the run of 57e7ce5, so the
machine ran faster than in that run. The ring bench also ran shorter decks
at tt and ff. The fit, which both
the model and the loop bench run, grew by about 40 s a corner with its pump
transient at a 10 ps step limit (note "Pump table near its null"), and the
loop's settling runs lasted longer with the model's longer settling time.
The flow bench is new. The sum stays about twice the cap.

A second run of `.ci/run` on a clean clone of ee890a4, whose benches are
those of 61a9250 (later commits changed documents, added the injection
sweep's script and gave the layout script an override of the switch's
width), took 253.1 minutes of CPU and 70.9 minutes of wall time, with two
loop benches running beside it for most of its time. Its benches printed
122.6 minutes for loop, 52.9 for ring_inj, 18.4 for model, 15.5 for ring,
13.0 for flow, 7.9 for pfd and pulse_gen, 1.9 for logic and 17.8 for the
faults, and gave the same figures. The same work thus took 14 % less CPU
than in the run of 61a9250, which is how far the machine's speed moved
the sum between two runs of one evening.

## 2. The loop bench

Its runs at each corner, from the bench's own prints in the run of
61a9250, in seconds.

| Run                                        | tt     | ss     | ff     |
|--------------------------------------------|--------|--------|--------|
| fit of the block simulations (run here)    | 381.7  | 387.4  | 443.6  |
| settling run with its probes               | 1221.6 | 1100.3 | 1229.3 |
| locked run, whole clock, 22 cycles         | 644.0  | 595.4  | 576.4  |
| step run, whole clock, 10 cycles           | 290.2  | 273.8  | 267.3  |
| further locked deck (ff: code moved by two)| 0      | 0      | 945.4  |
| whole bench                                | 2581.7 | 2395.8 | 3507.0 |

The settled deck of the free ring (39 to 45 s a corner) is the whole bench
less the other prints. The settling runs lasted 1.25 times the model's
settling time of 2.83, 2.59 and 2.72 us (2.27 to 2.37 us before the pump
table was refitted), and they are the largest part of the bench, 59.2 of
its 141.4 minutes. At ff the first locked deck again missed
pump_equilibrium at code 57 (-19.23 ps) and a second deck ran at code 59,
as in the run of 57e7ce5.
