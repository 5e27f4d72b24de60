# Injection switch too weak to hold the ring

The first transistor pre-lock run at tt (pump held, injection on, code 64,
band 11, vctrl 1.013 V) never locked. The divided clock walked against the
reference by 10 to 40 ps a cycle, because the ring ran 2.3 MHz fast after the
tuning run and a 1/0.15 um switch corrects too little per pulse.

A ring deck with ideal 150 ps pulses at 100 MHz (ring, vtoi, eight phase
buffers, tt, vctrl set for 800 MHz free-running with the switch in place)
measured the lock range for three switch widths.

| Switch W | Locked at detuning of                   |
|----------|-----------------------------------------|
| 1 um     | -0.5 % only                             |
| 3 um     | -1 %, -0.5 %, +0.5 %, +1 %, +1.5 %      |
| 6 um     | +0.5 %, +1 %, +1.5 %; vctrl near 1.28 V |

The switch and the three dummies are now 3/0.15 um. The locked phase moves
by about 50 ps for each percent of detuning, which the pump removes in the
closed loop.
