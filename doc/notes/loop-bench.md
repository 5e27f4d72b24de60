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
stand-ins"). It runs as its own one-thread ngspice chain beside the locked
deck.

Before the step, a probe deck reads the pump's drift from the filter's
charge at 16 reference edges, from the sixth after the pump is enabled (the
cycles before are the injection's own pull-in), and the model's steady state
is taken again with a new assumed pump null until the drift is under 0.3 ps
a cycle, at most seven tries. The first move is the probe's own reading and
later moves follow a secant through the last two tries, at most 5 ps a try.
The model's settling, its slow mode and the hand figure of the architecture,
Section 6, are then computed from the very parameters with which the run
starts (the probed pulse delay, reference delay, divider lag and pump null,
and the stand-in's injection).

The run lasts the longer of 1.5 times the model's settling time and the
model's slip plus two of its slow modes. Settling is read against the
final value of an exponential fitted to the run's error from 0.4 us after
the slip (model/analysis.py, settling), and the same measure is applied to
the model's own error. Where the fitted error has not entered its 10 ps
band by the run's end, the figure is a lower bound, marked with >; where
the probe left the run more than 0.3 ps a cycle off its null,
settle_error_pct is not given and the disagreement is printed beside it as
a comment. The bench prints the slip's duration, the slow mode and the
fitted final value of the run, the model and the hand figure. The attempts
at the settling agreement are recorded in the notes "Settling agreement,
attempt 1" onwards.

The time of each part of the bench in the sign-off run is given in the note
"CPU time by run".
