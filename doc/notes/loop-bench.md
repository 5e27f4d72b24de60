# Loop bench: locked deck, step runs and settling run

## 1. Locked deck

The loop bench fits the model at its corner and runs one locked deck of the
whole clock on transistors, at the band and code that the model's start-up
gives. The code is the one that the logic's calibration finds on the fitted
model. The lock, spur, power and drift figures come from that deck, and no
other deck is run whatever they read. Where the deck misses
pump_equilibrium, the model's code is wrong on transistors, and that is
mended in the fit.

vctrl is set from one deck of the free ring at the chosen band, run for
40 ns, because the ring slows by about 0.4 % over its first tens of
nanoseconds while the vtoi's gate lines settle, and the fit reads it within
5 ns of its start (note "Ring read before its bias settled"). The reference
start, the ring's start polarity and the divider's release come from the
fit's supply decks and its injection run (the ring's free-running crossings
from its start state, and the ring crossing behind each tap edge). The first
pulse then catches the ring crossing that puts the divided edge on the
model's lock.

The deck takes 150 time steps a ring cycle (8.33 ps), whose divided edges
lie about 3 ps from a run at 400 steps (note "CPU of the sign-off run,
attempt 4"). It enables the pump at the second reference edge, steps the
reference by 0.1 ns at the third, and ends after 22 cycles, with the last
16 as the lock, spur and power window (note "CPU of the sign-off run,
attempt 5"). The bench prints the current through R into C1 over the
window's last reference period (integrator_na), so that a lock figure taken
while C1 still slews is seen.

## 2. Step runs

Ten more cycles of the same deck follow the 45 degree reference step. They
must show eight ring cycles between divided edges, an early divided clock,
lead set and C1 falling.

The settling run after the same step uses a phase-domain stand-in of the
ring and divider, fitted at that corner, with pfd, charge_pump,
loop_filter, pulse_gen and bias on transistors (note "Behavioural
stand-ins"). It lasts 1.25 times the model's settling time, and where it
has not settled by then its figure is a lower bound, marked with >. The
bench prints the slip's duration, the slow mode's time constant of the run
and of the model, and the hand figure of the architecture, Section 6, from
the fit. Four attempts at the settling agreement are recorded in the notes
"Settling agreement, attempt 1" to "attempt 4".

The time of each part of the bench in the sign-off run is given in the note
"CPU time by run".
