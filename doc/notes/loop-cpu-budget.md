# CPU time of the loop bench by run

## 1. Runs

The loop bench fits the model at its corner, starts the transistor loop from
the model's band, code and vctrl, and runs the settling run and the step run
of the 45 degree step. The table below gives the time of each run in the
final runs `signoff sim signoff/injclock.toml loop --corner tt` (final_tt)
and `--corner ss` (final_ss), schematic, with seven other simulations
sharing the machine's eight cores. The locked and step runs are ngspice's own
analysis time, split where the deck pauses before the step. The other rows
are the wall time of each deck (ngspice runs single-threaded), because the
bench's CPU print failed in these runs (section 3).

| Run                                              | Cycles | tt (s) | ss (s) |
|--------------------------------------------------|--------|--------|--------|
| fit of the block benches                         |        | 151    | 158    |
| settling run with its probe, behavioural ring    | 469 / 564 | 689 | 808    |
| vctrl trim, two free-running decks               |        | 58     | 46     |
| capture decks, injection alone                   | 6 each | 358 (two) | 130 (one) |
| code trim, pump running                          | 8      | 205    | 220    |
| locked run, whole clock                          | 36     | 886    | 923    |
| step run, whole clock, appended to the locked run | 10    | 204    | 224    |
| whole bench                                      |        | about 2550 | about 2510 |

The settling run costs 1.2 to 1.4 s a reference cycle (tt, 618 s of CPU for
469 cycles in a scratch run alone), against about 25 s a cycle for the whole
clock on transistors.

## 2. Budget

The plan gives the loop bench 60 minutes of CPU for three corners, 20 a
corner. The bench as it stands takes about 42 minutes a corner on a fully
loaded machine, of which the settling run is 11 to 14 and the locked and
step runs 18 to 19. The sign-off run of the locked deck took 569 s at tt on
a quieter machine against 886 s here, so the load accounts for part of the
figures. Even at that rate the settling run (6 to 7
minutes) and the step run (2 to 3 minutes) do not fit beside the locked run
in 20 minutes a corner. The settling run is 1.3 times the model's settling
time long and scales with it.

## 3. Open points

The bench's CPU print failed at the end of both final runs, because the fit
now returns its CPU time by block as a table. The bench sums that table
since, and the figures above were read from the decks' logs instead.
