# Lock at every corner, attempt 1

## 1. Change

The first run of the loop bench with one locked deck at the calibration's
code (b762086) missed lock_tt and lock_corners at tt with 31.78 ps against
25 ps, at code 81, where the divided edge settled 22 ps below the fit's
pump null. The fit's injection deck now runs at the locked deck's step of
8.33 ps and its pump deck reads the null between cycles 10 ps apart (note
"Pump equilibrium, attempt 1" gives the runs and the cause).

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C` at tt, ss and ff, 39f21bd,
extracted ring.

| Corner | Code  | Lock error (ps) | Final error (ps) | Pump drift (ps) |
|--------|-------|-----------------|------------------|-----------------|
| tt     | 83    | 13.10           | -13.07           | 2.24            |
| ss     | 43    | 20.66           | -20.63           | 2.64            |
| ff     | 57    | 20.43           | -20.24           | 10.22           |

## 3. Result

The calibration on the refitted model moved from code 81 to 83 at tt, and
lock_tt and lock_corners hold at every corner. The same deck at ff misses
pump_equilibrium by 0.22 ps, which stays pending.
