# Settling run started off its own equilibrium

## 1. Failure

A 469-cycle settling run at tt, started from the band, code and vctrl of the
model's start-up with the pulse delay and divider delay of the fit, read an
error of 36.7 ps before the step and never settled in the bench's sense. After
the step the error came back past its pre-step value and went on falling
slowly to -2.8 ps at the end of the run, 4.7 us later, so the last 20
comparisons lay 39 ps from the pre-step error. The fit runs its decks at a
25 ps step, and the settling run at about 25 ps in its windows and much
coarser between them. The pulse delay of the same code came out 18 ps longer
and the reference buffer 7 ps slower, so the loop started 30 ps off the
point where the pump's net charge is zero and spent microseconds walking to
it.

## 2. Fix

The settling run now starts with a five-cycle probe of its own deck, which
measures the pulse centre, the reference buffer's delay, the pulse area and
the lag of the stand-in's divided edge. The model, given those delays and the
stand-in's injection map, is run to its steady state at the same band and
code, and the settling run starts from that vctrl, C1 voltage and ring phase.
At tt the error before the step then stayed flat between 3.5 and 3.6 ps over
the last seven cycles, against 4.5 ps in the model.
