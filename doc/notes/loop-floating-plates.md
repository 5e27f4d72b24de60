# Open band switches leave the bank plates floating

At ss (band 3, vctrl 1.019 V) the free-running ring of the loop bench rose
from 801.0 MHz (4 to 12 ns) to 803.6 MHz (140 to 150 ns) and was still
moving. The bottom plate of every capacitor whose switch is open starts at
0 V from the operating point, swings down to -0.46 V with the node and
forward-biases the switch's drain junction, which pumps the plate up slowly
(mean 0.30 V at 5 ns, 0.41 V at 140 ns for bits 3 and 4 of p0). As the plate
rises the junction stops conducting and the node carries less loss and less
capacitance, so the ring speeds up.

Starting the open plates at mid-supply did not help, because a plate set
apart from its node's initial level keeps that difference as charge on the
capacitor. The loop bench now starts every deck from one half-period state of
the ring (p0, n1, p2 and n3 high, the others low, which no static state
satisfies, so a transition runs round the ring) with each open plate at its
own node's level and each closed plate at ground. At ss the free-running
ring then read 812.45, 812.44 and 812.44 MHz over 20 to 40, 60 to 80 and 130
to 150 ns, where it had moved from 801.0 to 803.6 MHz before.

The ring now holds every open plate at its node through a minimum PMOS
across the capacitor, gated by the band bit (the note on the plate bias), so
the plates no longer float after a band change, and the start conditions of
the loop bench only shorten the first nanoseconds of each deck.
