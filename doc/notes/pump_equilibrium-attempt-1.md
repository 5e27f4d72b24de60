# Pump equilibrium, attempt 1

## 1. Change

The loop bench runs one locked deck at the code that the logic's
calibration finds on the fitted model (analysis.startup, which returns the
code of the calibration's last reading), with no second deck. Its first run
(b762086) missed pump_equilibrium at tt and ff. Two changes were made in the
fit, both near the null points that place the locked divided edge.

- The injection deck runs at the locked deck's step of 8.33 ps in place of
  25 ps (note "Fit: injection deck at the loop's step").
- The pump deck's set errors lie 10 ps apart from -30 to +20 ps, against 30
  ps around the null before, so that the null is read between two cycles
  10 ps apart at every corner.

A first form of the change also sampled the injection table with the ring
held at 800 MHz after the detuned cycles (fit run of 14ecfbf at tt). The
ring did not lock there: it slipped slowly through the region near a
quarter period where the pull is weak, so those samples fell far from the
stable point. A sample of the detuned cycles already lies within 2 ps of
the stable point at every corner (at 22.1, 20.3 and 23.1 ps at tt, ss and
ff in the fit of b762086), so that form was dropped.

## 2. Runs

`signoff sim signoff/injclock.toml loop --corner C` at tt, ss and ff side by
side, extracted ring, one ngspice thread each. Errors are the divided edge
less the reference at the PFD, and the model's residual is its divided edge
less its pump null at the same code.

| Figure                      | tt, b762086 | tt, 39f21bd | ss, b762086 | ss, 39f21bd | ff, b762086 | ff, 39f21bd |
|-----------------------------|-------------|-------------|-------------|-------------|-------------|-------------|
| code of the calibration     | 81          | 83          | 43          | 43          | 57          | 57          |
| model residual (ps)         | -13.07      | +0.13       | +2.63       | -4.71       | +6.83       | -4.44       |
| fit's pump null (ps)        | -9.54       | -9.51       | -19.33      | -19.31      | -17.05      | -16.31      |
| final error (ps)            | -31.52      | -13.07      | -20.63      | -20.63      | -20.24      | -20.24      |
| lock error (ps)             | 31.78       | 13.10       | 20.66       | 20.66       | 20.43       | 20.43       |
| pump drift (ps)             | 24.22       | 2.24        | 2.64        | 2.64        | 10.22       | 10.22       |
| integrator current (nA)     | -62.19      | -6.21       | -7.04       | -7.04       | -26.43      | -26.43      |
| reference spur (dBc)        | -45.88      | -43.29      | -42.47      | -42.47      | -46.22      | -46.22      |
| power (mW)                  | 4.953       | 4.952       | 3.918       | 3.918       | 6.116       | 6.116       |
| CPU of the bench (s)        | 771.6       | 1021.0      | 929.2       | 1012.0      | 1007.2      | 1008.0      |
| CPU of the fit (s)          | 120.7       | 211.7       | 120.5       | 209.7       | 148.1       | 214.6       |

Where the code is unchanged the deck is the same but for a shift of the
reference start of a few picoseconds, and the ring locks to the same point.

## 3. Result

tt now holds every row of the locked deck, and ss holds as before. ff still
misses, by 0.22 ps. There the model's divided edge lies 0.5 ps from the
deck's, measured from the fit's null, so the code is right for the fit. The
whole clock's pump, read from the net charge per cycle against the fit's
pump table, has its null 3.9 ps later than the fit's pump deck gives (-12.4
against -16.31 ps). That deck drives div through an inverter of the
divider's output size, not through the divider itself (note "Charge pump:
null moved by the divider's slow output edge"). At tt and ss the same
reading differs by -1.7 and +0.9 ps.

The calibration ends on the code of its last reading, which lies on either
side of the arbiter's balance, so the locked edge can fall up to one LSB
(9.6 to 11.7 ps) from the pump null in the model itself. At tt on the fit
of b762086 it ended on code 81, 13.1 ps below the null, where code 82 lay
0.5 ps from it.

The figures of the settling run and the model moved with the refitted
injection table (the hand figure's beta went from 0.870 to 0.865 at tt,
0.765 to 0.778 at ss and 0.990 to 0.822 at ff). settle_error_pct went from
73.05 to 86.31 % at tt, from 9.22 to above 20.19 % at ss (the run had not
settled) and from 85.28 to 20.10 % at ff.
