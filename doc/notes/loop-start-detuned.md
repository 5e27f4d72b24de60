# Locked run started off the pump null at ss

## 1. Failure

The first loop bench that started the locked run at the model's band, code
and vctrl with no tuning deck (`signoff sim signoff/injclock.toml loop
--corner ss --out build/sim_loop_ss`, schematic, band 0, code 45, vctrl
0.8384 V) held lock, but the pump's net charge came to 25.19 ps a cycle,
over the 10 ps of pump_equilibrium, with the error 20 ps above the pump
null. The bench moved the code by two LSB to 43 and ran the locked deck
again. The pump then held (6.06 ps), but the spur rose to -30.49 dBc,
against -39.08 dBc in the sign-off run of 4d6ceea at code 45.

## 2. Cause

The ring table of the fit is off by a few tenths of a percent at the locked
point. A free-running deck of the oscillator path at the loop's step, run by
hand at the model's band and vctrl, gave 797.79 MHz at ss and 799.39 MHz at
tt. The injection holds a slow ring on the reference, but every pulse then
pulls it by its detuning, which moves the divided edge late and adds to the
reference sideband. The code that brings the error back to the null leaves
the detuning in place.

## 3. Fix

The fit's two supply decks run the ring at its 800 MHz point of the table
from the locked run's start state. The mean of their half periods gave
797.86 MHz at ss and 799.37 MHz at tt, within 0.01 % of the free-running
decks above, with no deck of its own. The locked run now starts at the
model's vctrl moved by that error over Kvco (10.4 mV at ss, 2.7 mV at tt and
-4.7 mV at ff), and the code stays the model's.
