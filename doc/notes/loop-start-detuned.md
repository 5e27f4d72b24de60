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

The fit's two supply decks run the ring at the table's 800 MHz point from
the locked run's start state. The mean of their half periods gave 797.86
MHz at ss, within 0.01 % of the free-running deck above, with no deck of its
own. Where the model locks at that band, the locked run now starts at the
model's vctrl moved by that error over Kvco (10.4 mV at ss), and the code
stays the model's. The second run at ss then held the pump at 6.29 ps with
the spur at -37.87 dBc and one locked deck.

The error does not carry over to another band. At tt and ff the model locks
one band below the fit's 800 MHz point. Moved by the error at band 19
(-4.7 mV), the ring at band 18 ran 0.24 % slow at ff on the free-running
deck, against 0.05 % slow at the model's vctrl, and the locked run held the
pump 36.41 ps off equilibrium. At those corners the model's vctrl is left
as it is, which at tt ran the ring 0.08 % slow and held the pump at
2.42 ps.
