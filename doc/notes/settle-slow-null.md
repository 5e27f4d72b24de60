# Settling run ended outside the band of its pre-step error

## 1. Failure

In the final settling runs (`signoff sim signoff/injclock.toml loop --corner
tt` and `--corner ss`, schematic, stand-in ring and divider, runs final_tt
and final_ss), the error after the 45 degree step came back to within a few
picoseconds of its pre-step value and then stopped short of the 10 ps band.
The table below gives the error at the PFD and the pump's net charge per
cycle (read from the charge on C1 and C2 2 ns before each edge, over Icp).

| Corner | Pre-step error (ps) | Charge before the step (ps) | Error at the end (ps) | Charge at the end (ps) | Run after the step (us) |
|--------|--------------------|-----------------------------|-----------------------|------------------------|-------------------------|
| tt     | -8.1               | -2.2 to -4.0                | 2.1 to 2.7            | 9.6 to 11.5            | 4.57                    |
| ss     | -8.3               | 2.3 to 3.2                  | 14.0 to 14.3          | 13.8 to 15.8           | 5.52                    |

The loop was at its pump null neither before the step nor at the end of the
run. The probe that sets the start reads the null over three cycles right
after the pump is enabled, and it missed the null of the settling deck by
several picoseconds. With the ring held by the injection, an error of a few
picoseconds off the null moves vctrl by only about 15 uV a cycle, so the
error relaxes toward the null with a time constant of microseconds, the
same slow mode that sets the settling time itself. A pre-step error a few
picoseconds off the null then leaves the settled error on the far side of
the 10 ps band for as long as the run lasts.

## 2. Status

Not fixed. The next step is to read the null over more cycles of the probe,
after the pump's first cycles, or to take the pre-step error of a run long
enough for the null-seeking mode to decay, which the CPU budget does not
allow. Until then the bench prints settle_error_pct as a lower bound,
computed from the run's length after the step, and says so in its output.
