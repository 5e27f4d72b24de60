# Locked run left the pump off its null

## 1. Failure

The first loop bench that started from the model with a capture deck alone
(`signoff sim signoff/injclock.toml loop --corner tt`, run4, schematic) set
the code so that the divided edge sat at the fit's pump null of -9.87 ps.
The locked run held lock well (error -3.5 to -4.0 ps over the window, spur
-42.0 dBc, 800.00 MHz), but the pump's net charge per cycle in the window
came to 13.3 ps, over the 10 ps of pump_equilibrium. The pump's null in the
whole clock at the loop's 6.25 ps step lies about 13 ps from the null that
the fit reads on its own pump deck at a 50 ps step. The bench then moved the
code by one LSB and ran the 46-cycle deck again, which costs about 20
minutes of CPU on a loaded machine.

## 2. Fix

A trim deck of eight reference cycles follows the capture, with the pump
running from the third edge, as the calibration decks before the model did.
The pump's net charge per cycle over its last four edges moves the code by
that charge over the LSB, and the reference start moves with it so that
the first pulse catches the same crossing. The locked run's own trim stays
as a last resort.
