# Ring frequency moved with the simulator time step

The loop bench tuned vctrl for 800 MHz in short free-running decks at a 25 ps
maximum step and ran the locked deck at 6.25 ps. In the locked run at tt the
ring ran at about 803.8 MHz between pulses, so injection corrected 45 ps every
reference cycle and the spur read -27.2 dBc. The ring frequency of the same
circuit read 800.0 MHz at 25 ps, 802.8 MHz at 10 ps and 803.8 MHz at 6.25 ps.

Every deck of the bench now runs at the same 6.25 ps step (200 steps a ring
cycle), which costs about 9 minutes more a corner in calibration.
