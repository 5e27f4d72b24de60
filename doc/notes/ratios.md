# Loop at the three divide ratios

## 1. Design of the runs

The loop bench and every CI row run the clock at N = 8 (800 MHz). The ratios
bench (`benches/ratios.py`) runs the same fit, model and locked run at
N = 6, 7 or 8, read from `INJCLOCK_RATIO`, which defaults to 8. `make -k -j2
ratios` runs it at every ratio and corner, two runs at once, outside CI.

At ratio N the fit searches the band and sets vctrl for N times 100 MHz. Its
supply decks run the ring there, and its injection run detunes that band by
4 % with the divider at the same nsel, so the injection table is read in
the period of N times 100 MHz. The model then starts up at N and gives the
phase margin (injection off), the lock time from reset and the relock after
the 90 mV, 1 us supply step. At tt and N = 6 or 7 the whole clock then runs
on transistors with the extracted ring, from the model's band, code and
vctrl and the loop bench's start and tuning. The deck holds the 0.1 ns
reference step, and the nsel pins are set to N. The 45 degree step run and
the settling run are left out, because the settling row is judged at N = 8.
N = 8's locked run is the loop bench's own.

Note that the pump's dynamic deck in the fit (null, arbiter balance and
charge table) still runs at N = 8's pump current, and the model scales the
table's slope by the ratio's current. The locked run on transistors uses
the ratio's own current.

## 2. Runs

Every run below is one `signoff sim` of the ratios bench, started by its
make target (`make ratio-N-CORNER`). The runs at tt for N = 6 and 7 ran two
at once, and the seven model runs after them two at once.

| Run                           | Command                                                                 | Commit  | Source                    |
|-------------------------------|-------------------------------------------------------------------------|---------|---------------------------|
| N = 6, tt                     | `INJCLOCK_RATIO=6 signoff sim signoff/injclock.toml ratios --corner tt` | cb66742 | extracted ring, and model |
| N = 7, tt                     | `INJCLOCK_RATIO=7 signoff sim signoff/injclock.toml ratios --corner tt` | cb66742 | extracted ring, and model |
| N = 8, tt                     | `INJCLOCK_RATIO=8 signoff sim signoff/injclock.toml ratios --corner tt` | 15163ac | model                     |
| N = 6, 7, 8, ss               | `INJCLOCK_RATIO=N signoff sim signoff/injclock.toml ratios --corner ss` | 15163ac | model                     |
| N = 6, 7, 8, ff               | `INJCLOCK_RATIO=N signoff sim signoff/injclock.toml ratios --corner ff` | 15163ac | model                     |
| N = 8, tt, ss, ff, locked run | `.ci/run` (loop bench), the sign-off run                                | 57e7ce5 | extracted ring            |

Each run wrote into `build/ratios/N-CORNER`. The model's figures come from
the phase-domain model fitted to block simulations at that corner, with the
ring extracted and the other blocks from their schematics.

## 3. Results

The table below gives the figures of every run. Lock error, spur and power
come from the locked run on transistors (extracted ring), and phase margin,
lock time and relock from the model. N = 8's transistor figures are those of
the sign-off run of 57e7ce5.

| N | Corner | Lock error (ps) | Spur (dBc) | Power (mW) | Phase margin (deg) | Lock time (us) | Relock (us) |
|---|--------|-----------------|------------|------------|--------------------|----------------|-------------|
| 6 | tt     | 18.65           | -50.76     | 4.438      | 68.46              | 9.38           | 7.04        |
| 7 | tt     | 17.16           | -47.68     | 4.633      | 67.89              | 9.72           | 6.88        |
| 8 | tt     | 17.09           | -47.41     | 4.896      | 67.04              | 9.62           | 6.87        |
| 6 | ss     |                 |            |            | 68.10              | 10.24          | 7.39        |
| 7 | ss     |                 |            |            | 67.21              | 8.78           | 7.52        |
| 8 | ss     | 19.26           | -44.62     |            | 65.21              | 10.26          | 7.20        |
| 6 | ff     |                 |            |            | 67.31              | 9.62           | 6.61        |
| 7 | ff     |                 |            |            | 65.86              | 8.77           | 6.57        |
| 8 | ff     | 11.54           | -51.54     |            | 67.38              | 9.63           | 6.58        |

The limits are a lock error of at most 25 ps, a spur of at most -30 dBc,
6 mW at 800 MHz, a phase margin of at least 55 degrees and a relock within
8 us. Every figure above meets them. At N = 8 the model's relock equals
that of the sign-off run's model bench at every corner (6.87, 7.20 and
6.58 us), and so does its phase margin at tt and ss (67.04 and 65.21
degrees), where N = 8 gave that bench's worst margin. The ratios bench's
fit at 800 MHz is therefore the fit of CI. That bench runs the model at
N = 6 and 7 on the fit at 800 MHz, and the margins here, on the fit at the
ratio's own frequency, differ from its figures.

The locked runs at N = 6 and 7 held at the model's start with no tuning
deck. The following table gives their start and equilibrium.

| N | Band | Code (model, run) | vctrl (V) | Final error (ps) | Settled cycles | Pump drift (ps) | Locked (MHz) |
|---|------|-------------------|-----------|------------------|----------------|-----------------|--------------|
| 6 | 14   | 81, 82            | 0.8625    | -18.60           | 16             | 4.16            | 599.98       |
| 7 | 9    | 49, 49            | 0.8272    | -17.08           | 17             | 6.47            | 699.99       |

The lock error is the largest error in the 16-cycle window, and it lies
within 0.1 ps of the window's median, so the error is steady and the figure
is its offset, as at N = 8. At N = 6 the error settled exactly 16 cycles
before the window's end, the least that the loop bench accepts. The
divider's delay from the fit's injection run rose with the count, from
339.6 ps at N = 8 to 345.8 and 350.9 ps at N = 7 and 6 (tt).

## 4. CPU time

The table below gives the CPU time of each run, from the bench's own
prints (user time of its ngspice children, and at 15163ac the model's
Python as well, 1.8 to 2.7 s).

| Run       | Fit (s) | Locked deck (s) | Transistor part in all (s) | Whole run (s) |
|-----------|---------|-----------------|----------------------------|---------------|
| N = 6, tt | 328.6   | 545.7           | 603.2                      | 931.9         |
| N = 7, tt | 337.2   | 616.4           | 680.2                      | 1017.4        |
| N = 8, tt | 322.4   |                 |                            | 326.4         |
| N = 6, ss | 324.2   |                 |                            | 328.0         |
| N = 7, ss | 325.4   |                 |                            | 329.9         |
| N = 8, ss | 318.1   |                 |                            | 322.3         |
| N = 6, ff | 342.1   |                 |                            | 345.6         |
| N = 7, ff | 371.3   |                 |                            | 375.3         |
| N = 8, ff | 346.2   |                 |                            | 350.2         |

The transistor part holds the settled deck of the free ring (40 ns) and
the locked deck. The two runs at tt took about 21 minutes of wall time
each, and the model runs about 6 minutes each.
