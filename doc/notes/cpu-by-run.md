# CPU time by run

## 1. Sign-off run

The table below gives the CPU time of every run that CI makes, from one run
of `.ci/run` on a clean clone with an empty HOME (commit 83b47e8, six runs at
once on eight cores). Each bench prints its own CPU time (`cpu_s`, the user
time of its ngspice and simulator children), and the figures are the sums of
those prints over the bench's corners and samples. The user time of the whole
`.ci/run` was 11048 s (184.1 minutes), and its wall time 56.5 minutes. The
budget is the one of the architecture, Section 6.

| Run in CI                              | Corners or samples | CPU (min) | Budget (min) |
|----------------------------------------|--------------------|-----------|--------------|
| ring                                   | 3                  | 10.1      | 10           |
| ring_inj                               | 20 samples at tt   | 26.9      | 20           |
| pfd and pulse_gen                      | 3 each             | 3.4       | 5            |
| model                                  | 3                  | 9.2       | 12           |
| loop                                   | 3                  | 121.8     | 60           |
| logic                                  | 1                  | 1.1       | 2            |
| faults (filter slip through the model) | 3                  | 8.3       |              |
| faults (lead swapped, pfd bench)       | 3                  | 1.7       |              |
| faults (logic slip)                    | 1                  | 0.1       |              |
| faults in all                          |                    | 10.1      | 20           |
| netlists and pytest                    |                    | about 1   |              |
| sum                                    |                    | 184       | 142 (cap 150)|

The logic slip's run took 0.1 minutes because its bench failed to start in
the copy (see section 3); a caught run costs about 1.1 minutes, as the logic
bench does.

## 2. The loop bench

The loop bench is over its budget by a factor of two, and it alone takes the
sum past the cap of 150 minutes. Its runs at each corner are given below, from
the bench's own prints in the same sign-off run.

| Run                                        | tt (s) | ss (s) | ff (s) |
|--------------------------------------------|--------|--------|--------|
| fit of the block simulations               | 160    | 152    | 182    |
| settling run with its probe                | 586    | 655    | 948    |
| locked run, whole clock, 36 cycles         | 859    | 830    | 923    |
| step run, whole clock, 10 cycles           | 213    | 233    | 209    |
| trims and capture decks                    | 554    | 380    | 426    |
| whole bench                                | 2372   | 2250   | 2688   |

The whole clock on transistors costs 2300 to 2560 s of CPU per simulated
microsecond in this run. The locked and step runs are fixed by the
specification's run (36 cycles and ten cycles), and the settling run must
last at least 1.25 times the model's settling time to tell a miss of the 20 %
limit. What can still shrink is the pair of trim and capture decks, which
exist because the whole clock's pump null lies about 13 ps from the fitted
one, and the fit, which the model bench repeats. Until then the CPU sum
stands in the pending list (budget_cpu).

## 3. Logic slip in the first run

In this sign-off run the planted logic slip was not caught: the logic bench
exited before its first case in the fault's copy, because the copy's root
was already on Python's path behind the benches folder, whose model.py then
shadowed the model package in the simulator's Python. The bench now puts the
root and tb in front and leaves the benches folder out. With that change the
logic bench, run by `signoff sim signoff/injclock.toml logic` with the root
on PYTHONPATH as in the fault's copy, gave 0 failures on a clean clone and
32 failures of 34 cases on a clean clone with the slip applied. The whole
sign-off was not run again after the change.
