# Fit: ring bands not linear in the band code

## 1. Failure

The ring table was first fitted to f = g(vctrl) / (1 + u band), with g free at each control voltage and u the unit bank capacitance over the node capacitance, from bands 0, 16 and 31. After the plate holders (one PMOS of fixed size on every bit) were added to the ring, the fit still met the measured points within 0.9 %, but at the band of 800 MHz (band 7, vctrl 0.961 V, tt) the ring ran at 818.0 MHz where the fit gave 800 MHz, 2.25 % off.

## 2. Cause and fix

Every closed switch also changes a capacitance that does not scale with its bit, so band 7 (three closed switches) and band 16 (one) do not lie on one line. The fit is now f = g(vctrl) / (1 + u band + w n), with n the number of closed switches. Bands 0, 16 and 31 separate u from w. At tt u = 0.0458 and w = -0.0096, and the fit gives 817.6 MHz at band 7 against the 818.0 MHz measured. The fit bench prints the check at the band of 800 MHz as check_800_pct, from a case that is not part of the fit.

Runs: `signoff sim signoff/injclock.toml fit --corner tt`, schematic, build/work/fit/run4.
