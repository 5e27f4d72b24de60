# CPU of the sign-off run, attempt 8

## 1. Change

The settling run of the loop bench, which must now run until it has
settled at every corner, lasted the model's slip plus three of its slow
modes in settle_agreement attempt 7, and the loop bench took about 76
review minutes at the three corners there, against its share of 54. This
attempt cut the run to the model's slip plus two slow modes
(benches/step.py, TAIL_TAUS), before its figures were known. The same
commits also let the probe take seven tries, ran the fit's independent
decks side by side (INJCLOCK_FIT_JOBS, default 6) and the settling chain
beside the locked deck, and extended the fit's pump table to -80 and
+90 ps.

## 2. Run

`.ci/run` on a clean clone of be12f8a, empty HOME, at most six sign-off
runs at once on eight cores, nothing else on the machine (note "CPU time
by run", Section 0).

## 3. Result

419.0 minutes of CPU and 84.2 minutes of wall time, printed as 253.4
review minutes against the cap of 150, with the reference deck at 44.5 and
41.8 s. The loop took 118.7 review minutes, ring_inj 49.1 and the model
bench 34.9. The benches whose decks did not change since d879e3f took 2.7
to 3.3 times their CPU of that run, while the reference deck took 1.54
times, so this machine counts those benches at about twice their review
minutes of d879e3f; on their ratio the run would have counted about 127
review minutes (an estimate). The cap is missed as measured, and the wall
time lies over the 60 minutes of the architecture, Section 6. budget_cpu
stays pending, and ci_wall_time joins it.
