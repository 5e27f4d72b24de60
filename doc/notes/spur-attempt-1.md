# Spur, attempt 1: -27.2 dBc at tt

Run: `signoff sim signoff/injclock.toml loop --corner tt`, schematic, with
tuning runs at a 25 ps time step, calibration runs at 10 ps and the locked run
at 6.25 ps. The bench chose band 10, vctrl 0.947 V and code 34 (0.33 ps left
after calibration), and the loop locked with a largest error of 10.9 ps over
the last 16 cycles, 3.79 mW and a pump drift of 7.6 ps a cycle.

The spur of p0 over the window was -27.2 dBc against the limit of -30 dBc.
Between pulses every ring edge came 5.9 ps early, so the ring ran near
803.8 MHz and the injection pulled about 45 ps back each reference cycle.
The same deck with the pump held drifted 4.3 ps a cycle at a 10 ps step.
The tuning decks had found 800 MHz at a 25 ps step, and the simulated ring
frequency depends on the step by about 0.4 %.

Change for attempt 2: every deck of the loop bench runs at 6.25 ps, so that
the vctrl found for 800 MHz is the one at which the locked ring runs.
