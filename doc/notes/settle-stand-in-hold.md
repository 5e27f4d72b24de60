# Settling run held at the other crossing

## 1. Failure

The settling run's deck of the tt loop bench (commit f4484eb, schematic, band
6, code 83) was cut to 0.5 us and run again with other step controls. The
first 14 comparisons after the 45 degree step read alike in every run, and
the error went from -1257 ps to about -510 ps within ten cycles, where the
stand-in's pulse held the ring's other crossing. What came next depended on
the step control alone, as the table below shows.

| Step control                                      | Error 0.38 us after the step (ps) | Pulse centre spread (ps, rms) | CPU (s) |
|---------------------------------------------------|-----------------------------------|-------------------------------|---------|
| two windows a cycle, early window for 24 cycles   | +60                               | 9.0                           | 71      |
| uniform 25 ps                                     | -451                              | 0.01                          | 116     |
| one window from 1.4 ns before the edge to the pulse's end, every cycle | -465  | 0.8                           | 103     |

The first row is the deck as it ran in CI. Its early window closed 24 cycles
after the step while the divided edge still sat 0.5 ns before the reference
edge, so the next divided edge was taken at a 0.3 ns step and moved by 50 ps.
That kick, and no property of the loop, let the ring go from the other
crossing. In the second and third rows the ring stayed held there and let go
only as the pump detuned it.

The hold itself came from the stand-in's pull. A single sine term, fitted to
the ring's measured correction per pulse within an eighth of a ring period of
the stable point, gave up to 170 ps of correction a pulse toward the
repelling point, where the ring's table gives at most 98 ps on one side and
138 ps on the other. The stand-in therefore held up to 1.7 times the
detuning that the ring would hold, and the phase-domain model, which reads
the ring's table, let go of the other crossing within five cycles.

## 2. Fix

The stand-in's pull is now a short Fourier series of the phase over half a
ring period (three sine and three cosine terms), fitted so that its change
over one pulse matches the whole measured table. At tt the fit reproduced
every point of the table within 8 ps (4 ps rms), against 170 ps for 60 ps of
the table before. The grid holds one window a cycle from before the
reference edge to the end of the pulse, so the pulse generator's delay chain
sees the same steps in every cycle (0.4 ps rms spread of the pulse centre
against 9 ps), and the window opens 1.4 ns early for 40 cycles after the
step and 0.4 ns early in every other cycle. The bench counts the divided
edges that arrive before their cycle's window and fails the run if there is
one, because such an edge is taken at a coarse step.
