# Injection pulses pulling a detuned ring

## 1. Failure

The first cut of the ring_inj bench set vctrl from free-running transients with a 25 ps step limit and then ran 20 reference cycles of injection with a 6.25 ps limit. In a scratch run at the typical corner it chose band 10 and 0.939 V for 800.97 MHz. Between pulses the ring then ran at 1244.7 ps instead of 1250 ps, each pulse pulled it back by about 42 ps, and spacing_error_deg read 11.5 although the ring was locked.

Two effects added up. The free-running frequency of this deck depends on the step limit, by about 0.3 % between 25 ps and 6.25 ps. The ring also keeps speeding up long after start-up. In a 120 ns free-running transient its period fell from 1248.9 ps to 1247.9 ps, so a tuning transient of about 10 ns can't see the frequency of the measured window.

## 2. Fix

The injected run now stops at reference edges 4, 6, 8, 10 and 11. At each stop the bench measures three ring periods between two pulses, where the ring runs free, and moves vctrl by the frequency error over the oscillator gain of the tuning runs. In the signoff run at the typical corner the natural frequency came to 800.06 MHz before the window, and spacing_error_deg fell to 2.1.
