# Pump equilibrium, attempt 2

## 1. Change

The fit's pump deck now drives the PFD's div input from the divider cell
itself, in place of an inverter of the divider's output size (commit
622f798). A tap train at 800 MHz clocks the divider at N = 8. Its reset is
held over six tap edges and released 1.5 tap periods ahead of the first
counted edge, as in the loop deck. The four tap periods after each divided
edge take up the change of error from one cycle to the next, so the four
periods before every counted edge are whole and each divided edge follows
the same history. A deck of two cycles at zero error measures the divider's
lag first, and the error deck places its train that much early, so the
residual skew at the pins falls to under 0.05 ps. The pfd and charge_pump
testbenches keep their own decks, which were checked to be unchanged text.

With the divider's edge, wide sets at +350 ps but not at -350 ps at tt. The
wide window is therefore read on the set errors, because the residual skew
of -0.07 ps would otherwise rank the two magnitudes the wrong way and stop
the fit.

## 2. Edges at the PFD pins

The table below gives the median 10 to 90 % rise time of each clock at the
PFD pins in the fit's pump deck, before (fit bench at 7471699) and after the
change (the fit within the loop bench at 622f798), and in the locked run of
the whole clock at 622f798. All three are model fits or decks on the
extracted ring and the other blocks' schematics.

| Edge (ps)              | tt    | ss    | ff    |
|------------------------|-------|-------|-------|
| div, inverter deck     | 76.4  | 89.5  | 68.1  |
| div, divider deck      | 95.4  | 113.6 | 83.2  |
| div, whole clock       | 95.3  | 113.5 | 83.0  |
| ref, fit's pump deck   | 37.0  | 48.6  | 32.0  |
| refb, whole clock      | 34.3  | 45.1  | 28.1  |

The divided edge of the fit now matches the clock's within 0.2 ps at every
corner. The fit's ref edge is 3 to 4 ps slower than the clock's refb,
because the deck's two sync flops are clocked from the buffered ref, while
in the loop deck they are clocked ahead of the reference buffer.

## 3. Runs

`signoff sim signoff/injclock.toml loop --corner C` at tt, ss and ff side by
side at 622f798, extracted ring, one ngspice thread each. The model's
residual is its divided edge less its pump null at the same code. The clock's
null is the fit's pump table shifted so that it gives the locked run's net
charge at its final error. For 39f21bd it is read on the table of the fit
bench at 7471699, whose fit code is the same (attempt 1 read -12.4 ps at
ff from the net charge in its own way).

| Figure                      | tt, 39f21bd | tt, 622f798 | ss, 39f21bd | ss, 622f798 | ff, 39f21bd | ff, 622f798 |
|-----------------------------|-------------|-------------|-------------|-------------|-------------|-------------|
| code of the calibration     | 83          | 83          | 43          | 43          | 57          | 57          |
| model residual (ps)         | +0.13       | +4.15       | -4.71       | -0.15       | -4.44       | -1.28       |
| fit's pump null (ps)        | -9.51       | -13.53      | -19.31      | -23.87      | -16.31      | -19.47      |
| clock's null (ps)           | -11.17      | -11.21      | -18.45      | -18.50      | -12.53      | -12.06      |
| final error (ps)            | -13.07      | -13.07      | -20.63      | -20.63      | -20.24      | -20.24      |
| lock error (ps)             | 13.10       | 13.10       | 20.66       | 20.66       | 20.43       | 20.43       |
| pump drift (ps)             | 2.24        | 2.24        | 2.64        | 2.64        | 10.22       | 10.22       |
| integrator current (nA)     | -6.21       | -6.209      | -7.04       | -7.040      | -26.43      | -26.427     |
| reference spur (dBc)        | -43.29      | -43.29      | -42.47      | -42.47      | -46.22      | -46.22      |
| power (mW)                  | 4.952       | 4.952       | 3.918       | 3.918       | 6.116       | 6.116       |
| settle_error_pct            | 86.31       | 83.42       | > 20.19     | > 20.21     | 20.10       | 36.32       |
| CPU of the bench (s)        | 1021.0      | 1088.6      | 1012.0      | 1091.9      | 1008.0      | 1067.0      |
| CPU of the fit (s)          | 211.7       | 289.1       | 209.7       | 283.8       | 214.6       | 316.8       |

The calibration ends on the same code at every corner, so the locked decks
and all their figures are those of attempt 1. ff still misses
pump_equilibrium at 10.22 ps. The settling runs moved with the model's null
(run 1.990 us and model 3.650 us at tt, model 3.870 us at ss with the run
not settled 4.850 us after the step, run 1.900 us and model 2.590 us at ff).

CPU time of the two attempts comes from different machines. On this
machine the fit bench at 7471699 (`signoff sim signoff/injclock.toml fit
--corner C`, three corners side by side) took 240.6, 234.4 and 263.6 s at
tt, ss and ff, so the divider deck and its lag deck add about 50 s a corner.

## 4. Result

The divider's own edge moves the fit's null 3.2 to 4.6 ps earlier, away
from the clock's null, which lies 2.3, 5.4 and 7.4 ps later than the new fit
at tt, ss and ff. The divider's edge is therefore not what separates the
fit's pump deck from the clock. A cause still in the deck is its ideal
10 uA bias, while the bias cell's ibias_cp follows the resistor corner
(note "Charge-pump loop for the resized ring", Section 5). That sets both
the pump's null and the Icp by which the drift is scaled, and is taken up in
attempt 3.
