# Settling agreement lost at tt and ff with the low-threshold switch

## 1. Failure

With the injection switch and its dummies on the low-threshold nfet (3 um,
three 1 um fingers, the earlier pulse), the settling run after the
45-degree step settled faster than the phase-domain model at tt and ff:
1.41 against 2.44 us at tt (73.05 %) and 1.97 against 3.65 us at ff
(85.28 %), where the standard switch had held 15.04 and 14.77 % (sign-off
run of 61a9250). At ss the row now holds, 4.77 against 4.33 us (9.22 %).
Loop bench, extracted ring, sign-off runs of 7410569 and b453c6a (equal
figures).

## 2. Cause

Not found. The slow modes read from the tails of run and model are 2.40
and 2.74 us at tt and 1.85 and 2.39 us at ff, so the model's slow mode is
at most 30 % longer, which does not explain a model settling 1.7 to 1.9
times longer than the run. The run's stand-in ring and the model both take
the fit's injection table, which was read with 20 ps between points; the
stronger switch steepens that table near its stable point, where the table
does not resolve it (architecture, Section 6). That is the first place to
look, with the injection table at 5 to 20 ps near the null.

## 3. Fix

None taken. settle_agreement stays pending with these figures.
