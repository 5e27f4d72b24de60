# Spur, attempt 2: -33.5 dBc at tt, -46.0 dBc at ff

Run: `signoff sim signoff/injclock.toml loop --corner tt,ss,ff`, schematic,
with every deck of the bench at a 6.25 ps step (the change from attempt 1).

| Corner | Band | vctrl (V) | Code | Lock error (ps) | Pump drift (ps) | Spur (dBc) | Power (mW) |
|--------|------|-----------|------|-----------------|-----------------|------------|------------|
| tt     | 10   | 0.935     | 32   | 11.0            | 8.0             | -33.5      | 3.78       |
| ff     | 24   | 0.910     | 64   | 7.6             | 4.9             | -46.0      | 4.65       |
| ss     | 3    | 1.019     | none | calibration failed                                      ||||

At ss the calibration runs never settled, because the ring ran 0.3 % fast of
the tuned frequency (see the note on floating bank plates) and the pulse
could not hold it within six cycles. Attempt 3 starts every deck from a
half-period state of the ring with each open bank plate at its node's level.
