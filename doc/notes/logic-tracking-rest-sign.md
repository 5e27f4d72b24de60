# Tracking: a step toward lead's rest value

## 1. Failure

A tracking window must open only where c(e* + D) > 1.5 D on the fitted
injection table (the architecture, Section 4, step 5). The logic bench case
step_during_tracking steps the ring supply by 0.9 of the injection's lock
range, 60 cycles before a window is due, and holds the step for 3000 cycles.
In the logic bench at 18d7ac2 (`signoff sim signoff/injclock.toml logic`) the
step toward lead's rest value failed that check at tt and ss. The table below
gives the drift that the window met and the margin there.

| Corner | Step         | Window after its due cycle | Drift a period (ps) | c(e* + D) / D |
|--------|--------------|----------------------------|---------------------|---------------|
| tt     | toward rest  | on time                    | -60.2               | 1.27          |
| ss     | toward rest  | on time                    | -53.4               | 1.40          |
| ff     | toward rest  | on time                    | 46.0                | 1.64          |
| tt     | against rest | 1033 cycles                | -6.2                | 1.79          |
| ss     | against rest | 1215 cycles                | 0.7                 | 1.68          |
| ff     | against rest | 332 cycles                 | -17.1               | 1.58          |

The ring returned after every skipped pulse, because c(e* + D) still exceeded
D, so no phase moved.

## 2. Cause

In lock the pump holds the comparison on its null, and the arbiter's balance
lies a few picoseconds away (1.9 ps at tt, 1.5 ps at ss and 8.2 ps at ff in
the fitted tables), so lead keeps one value at rest and never toggles in the
model. A pull-in after a step moves the comparison by about the drift, to
one side of the null. Against the rest value lead changes and the window
waits. Toward it lead reads exactly as at rest, so the logic receives the
same inputs as in steady lock and can't tell the two apart. A rule that
held the window off whenever lead kept one value would stop tracking for
good.

## 3. Fix

None in the logic yet. The case stays in the bench as a miss. A step toward
the rest value can be seen only with a second reading of the comparison, for
example the pump null placed on the arbiter's balance so that lead toggles at
rest, or a comparator offset that the logic can move. Either is a change to
the pfd or charge_pump, not to the logic.
