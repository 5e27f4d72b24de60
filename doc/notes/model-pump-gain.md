# Pump gain near the null

## 1. Failure

The phase-domain model charged the filter with the pump's static current
over the error's distance from the null, so its loop gain near lock was
Icp. The fit's own pump transient (PFD and charge_pump at the locked vctrl,
one error a reference cycle) shows more charge per picosecond than that. The
table below gives the slope of the net charge per comparison against the
error at the PFD pins, from the loop benches' fits of run a2 (schematic).

| Corner | Static Icp (uA) | Line through six cycles (uA) | Between the two cycles around the null (uA) |
|--------|-----------------|------------------------------|---------------------------------------------|
| tt     | 39.8            | 49.7                         | 67.2                                        |
| ss     | 39.8            | 51.2                         | 64.8                                        |
| ff     | 39.9            | 47.1                         | 57.9                                        |

After the 45 degree step the error returns to the null along a tail that
the pump sets, and the model's tail was slower than the settling run's
(time constant about 3.1 us in the model and 1.7 us in the settling run at
tt, run a2). The null read from a straight line through the six cycles also
lay 1 to 3 ps below the zero of the charge itself.

## 2. Fix

The fit keeps the six cycles as a table (pump_error_s, pump_charge_c), and
the null is the zero of the charge between the two cycles that bracket it.
Each comparison of the model adds the table's charge beyond the static
current's to C2 (Parameters.pump_excess), and the small-signal analyses
(phase margin and the jitter estimate's loop) take the line's slope as the
pump gain. With the gain 1.18 to 1.29 times Icp, the phase margin fell by
2.1 degrees at tt and 3.5 degrees at ss. The local slope around the null, if it
held over the whole small-signal range, would give 54.4, 51.7 and 58.9
degrees at tt, ss and ff (the tests' parameter sets of the same fit), so the
pump's linearity near the null is listed with the pump offset in the
pending list. In the sign-off run of 7f1b397 the phase margin read 58.84,
55.92 and 59.60 degrees with the line's slope.

## 3. Status

The settling deck of the loop bench's run a3_tt, held by hand at three
injection offsets for 16 cycles, put 55 to 57 uA (1.4 times Icp) of charge
per picosecond of error into the filter around its null, so the closed loop
sees the pump's gain peaking as the pump bench does. The model's tail after
the 45 degree step is still faster than the settling run's (note "Settling
agreement, attempt 3").
