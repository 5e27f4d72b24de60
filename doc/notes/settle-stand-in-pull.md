# Stand-in's injection pulled toward the wrong point

## 1. Failure

The first phase-domain stand-in pulled its phase during the pulse by a term
in sin(4 pi (fnom t + phase - offset)), which turns with the ring. With the
pull fitted at tt (1.05) and a 208 ps pulse, the loop in the settling run sat
with the ring crossing 55 ps after the pulse centre, where the model put it
at 37 ps, and the error before the step read 19 ps against the model's
4.5 ps. A deck of the stand-in alone, with an ideal 208 ps pulse and seven
start offsets, showed the cause. The stable point lay about 14 ps off the
fitted one, and a 20 ps offset came out of the pulse as 21 ps, where the
fitted map gives 7 ps. The pull (0.49 ring cycles per ns at its peak) is as
fast as the ring's own rotation (0.8 cycles per ns), so the two do not add as
a small correction at the pulse centre.

## 2. Fix

The stand-in takes the pulse centre from an input (`frame`), which the bench
drives with fnom times the centre of the current pulse and changes between
pulses. The pulse centre comes from the pulse generator's delay measured in
a five-cycle probe of the same deck, and the pulse itself still comes from
the transistor pulse_gen and sets when and for how long the pull acts. Over
one pulse the offset then follows atan(tan(2 pi f e) exp(-pull)) exactly: the
deck of the stand-in alone gave -50.17, -16.94, -5.50, 0, 5.50, 16.94 and
50.17 ps for starts of -150, -60, -20, 0, 20, 60 and 150 ps, equal to the map
to 0.01 ps. The error before the step in the settling run at tt then read
3.6 ps against the model's 4.5 ps.
