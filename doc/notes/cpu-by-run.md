# CPU time by run

## 1. Sign-off run

The table below gives the CPU time of every run that CI makes, from the run
of `.ci/run` on a clean clone of commit 57e7ce5 with an empty HOME (at most
four sign-off runs at once on eight cores), against the run of f4e4b64
(at most six at once, with other simulations beside it for its first 40
minutes). Each bench prints its own CPU time (`cpu_s`, the user time of its
ngspice and simulator children), and the figures are the sums of those
prints over the bench's corners and samples; the faults' figures are the
sums over the benches that each fault's copy ran. The user time of the
whole `.ci/run` was 19214.7 s (320.2 minutes) with 115.1 minutes of wall
time, against 291.8 minutes and 98.7 minutes for f4e4b64. The budget is the
one of the architecture, Section 6.

| Run in CI                                 | Corners or samples | 57e7ce5 (min) | f4e4b64 (min) | Budget (min) |
|-------------------------------------------|--------------------|---------------|---------------|--------------|
| ring                                      | 3                  | 23.9          | 17.8          | 9            |
| ring_inj                                  | 20 samples at tt   | 70.6          | 58.4          | 20           |
| pfd and pulse_gen                         | 3 each             | 10.0          | 7.4           | 4            |
| model (its own fit, noise decks at tt)    | 3                  | 22.8          | 14.3          | 10           |
| loop                                      | 3                  | 162.6         | 168.8         | 62           |
| logic                                     | 1                  | 2.3           | 1.6           | 2            |
| faults (filter slip through the model)    | 3                  | 18.4          |               |              |
| faults (lead swapped, pfd bench)          | 3                  | 3.8           |               |              |
| faults (logic slip)                       | 1                  | 2.2           |               |              |
| faults in all                             |                    | 24.4          | not summed    | 15           |
| ring.toml (DRC, LVS, extraction, one deck)| 3                  | 0.3           | not summed    | 5            |
| netlists, layout, pytest and the benches' Python |             | about 3.3     |               | 5            |
| sum                                       |                    | 320.2         | 291.8         | 140 (cap 150)|

The machine ran slower in this run than in that of f4e4b64. The ring,
ring_inj, model, pfd, pulse_gen and logic benches, whose decks did not
change, took 1.34, 1.21, 1.59, 1.35 and 1.44 times their earlier time. One
oscillator deck of 14 ns, run by hand beside the sign-off's four runs, took
14.0 s of CPU at 12:53 (alone), 19.6 s at 13:48, 13.8 s at 14:18 and 20.2 s
at 14:28, so the machine's speed moved by half again within the run. At
the state of f4e4b64's run, about 1.35 times faster, the sum would be about
237 minutes. Either way it is far over the cap of 150, and on two cores it
would not land.

## 2. The loop bench

Its runs at each corner, from the bench's own prints in the sign-off run of
57e7ce5, in seconds.

| Run                                        | tt     | ss     | ff     |
|--------------------------------------------|--------|--------|--------|
| fit of the block simulations (run here)    | 333.5  | 333.5  | 396.6  |
| settled deck of the free ring, 40 ns       | 47.5   | 48.7   | 50.9   |
| settling run with its probes               | 1395.0 | 1318.0 | 1539.4 |
| locked run, whole clock, 22 cycles         | 741.4  | 709.9  | 756.1  |
| step run, whole clock, 10 cycles           | 336.9  | 327.8  | 310.4  |
| further locked deck (ff: code moved by two)| 0      | 0      | 1111.9 |
| whole bench                                | 2854.3 | 2737.9 | 4165.3 |

The settled deck's time is the whole bench less the other prints. The
further locked decks after a missed pump_equilibrium took 61 minutes in the
run of f4e4b64 and 18.5 minutes here, at ff alone (note "Ring read before
its bias settled"). The settling run, which lasts 1.25 times the model's
settling time and had not settled by then at tt and ss, is now the largest
part of the bench, 70.9 of its 162.6 minutes, and the whole-clock locked
and step runs take 53.0.
