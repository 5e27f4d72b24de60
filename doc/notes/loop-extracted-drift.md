# Locked run on the extracted ring starts off the pump's equilibrium

## 1. Failure

In the sign-off run of f4e4b64 (`.ci/run` on a clean clone), the loop
bench's first locked run on the extracted ring missed pump_equilibrium at
every corner. The table below gives its prints.

| Corner | Code | Drift (ps) | Lock error (ps) | Final error (ps) | Settled cycles |
|--------|------|------------|-----------------|------------------|----------------|
| tt     | 83   | 32.61      | 18.86           | 14.57            | 17             |
| ss     | 43   | 22.76      | 9.90            | 6.45             | 17             |
| ff     | 57   | 45.10      | 16.64           | 11.50            | 15             |

## 2. Cause

The model's start puts the ring at 800 MHz from the fit's band table, whose
residual on the extracted ring is 1.29 % at tt (fit_fit_residual_pct), against
a few tenths of a percent on the schematic. The fit's supply decks found the
ring free-running at 809.85 MHz at the model's vctrl at tt, and the bench
moved vctrl by -29.77 mV for it, but a ring left off its frequency by a
fraction of that is held by the injection at every pulse, and the pump then
integrates the divided edge's offset from its null. The smaller pump unit
of the new loop (3.33 uA) also lengthens the settling from the 0.1 ns step,
and at ff only 15 comparisons had settled.

The bench's further decks in the same run are given below. At tt and ss one
move of the code brought the drift within its limit. At ff the second deck
only ran longer, because 15 comparisons had settled, and the drift stayed.

| Corner | Deck | Code | Drift (ps) | Lock error (ps) | Final error (ps) | Settled cycles |
|--------|------|------|------------|-----------------|------------------|----------------|
| tt     | 1    | 80   | -1.25      | 11.33           | -11.29           | 17             |
| ss     | 1    | 41   | 3.58       | 12.74           | -12.66           | 16             |
| ff     | 1    | 57   | 44.00      | 12.30           | 10.99            | 18             |
| ff     | 2    | 52   | -13.23     | 23.69           | -23.29           | 20             |

At ff the third deck, the last that the bench runs, left the drift at
-13.23 ps, and its ten cycles after the 45 degree step showed the correction
with the wrong sign, so the bench exited non-zero there.

## 3. Fix

The band table was not the whole cause. The fit reads the ring within 5 ns
of its start, before the vtoi's gate lines have settled, so it and the
supply decks read the ring about 0.4 % fast, and the locked ring ran
0.3 to 0.5 % slow (note "Ring read before its bias settled"). The bench now
sets vctrl from a 40 ns deck of the free ring at the model's band and vctrl,
starts at the code that the model puts nearest the pump null, and moves the
code and lengthens the deck in one step where both are needed. In its runs
at the three corners every loop row held, with one locked deck at tt and
two at ss and ff (that note, Section 3).
