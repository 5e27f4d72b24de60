# Fit: ring frequency at a coarse step limit

## 1. Failure

The first fit at tt ran every oscillator deck with a 25 ps step limit to save CPU time. The free-running ring then read 3.6 % slow at band 16 and 7 % slow at band 0 against a 10 ps limit (1035.2 against 1115.6 MHz at band 0 and 0.9 V). A scratch deck of the same oscillator read 1115.45 MHz at 6.25 ps and 1114.86 MHz at 10 ps, so the error comes from the coarse limit alone.

## 2. Fix

The ring table and the supply cases run at 10 ps. The injected run uses 25 ps, because there only the phase moved by each pulse is measured, from lines through the free-running crossings on either side of it. The injected deck of one fit at tt (band 7, vctrl 1.057 V, same cells) was run at three step limits. The table below gives the correction per pulse at offsets where each run has a sample close by, and the pulse delay against the 10 ps run.

| Figure                             | 10 ps  | 25 ps        | 40 ps          |
|------------------------------------|--------|--------------|----------------|
| Correction at +0.026 periods (ps)  | -0.9   | -1.3         | -1.4           |
| Correction at +0.088 periods (ps)  | -64.8  | -65.2        | -65.9          |
| Correction at +0.116 periods (ps)  | -86.1  | -86.2        | -85.4          |
| Correction at -0.166 periods (ps)  | 68.6   | 68.3         | 67.9           |
| Pulse delay, late by (ps)          |        | 2.6 to 5.1   | 9.6 to 15.0    |
| CPU of the deck (s)                | 140    | 97           | 79             |

The pulse delay sets the code that the model's calibration finds, so 40 ps, which moves it by about one LSB, is not used. CPU times were taken on a machine shared with other simulations.

Runs: `signoff sim signoff/injclock.toml fit --corner tt`, schematic, build/work/fit/r6tt (25 ps), and scratch reruns of its injected deck at 10 and 40 ps (build/work/fit/s10 and s40).
