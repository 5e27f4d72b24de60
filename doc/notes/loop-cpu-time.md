# CPU time of the transistor loop

The locked run of the loop bench simulates the whole clock on transistors
(about 600 kit devices with the sampler loads and kit cells) for 36 reference
cycles at a 6.25 ps maximum step. ngspice ran single-threaded on this
machine's cores, with other simulations sharing the machine.

| Run                                  | Corner | Simulated (us) | CPU (s) | CPU per simulated us (s) |
|--------------------------------------|--------|----------------|---------|--------------------------|
| loop, attempt 2 of the spur (loop3)  | tt     | 0.359          | 674     | 1880                     |
| loop, attempt 2 of the spur (loop3)  | ff     | 0.359          | 740     | 2065                     |
| loop, sign-off run by .ci/run        | tt     | 0.359          | 569     | 1588                     |
| loop, sign-off run by .ci/run        | ss     | 0.359          | 535     | 1494                     |
| loop, sign-off run by .ci/run        | ff     | 0.359          | 561     | 1566                     |

A calibration run (6 reference cycles) took about 120 s and each deck spent
about 16 s in subcircuit and parameter expansion before its first time step.
The whole bench took about 25 minutes a corner.

At 1,500 to 2,000 s of CPU per simulated microsecond, the 45 degree
reference step, which settles in 4 to 7 us, would take 1.7 to 3.9 hours a
corner on transistors. That is far over the 30 minutes a corner that the specification
allows for a single run, so the two-run fallback of the plan applies: the
settling run with a behavioural ring and divider fitted at that corner, and
ten reference cycles on transistors (about 0.1 us, some 3.5 minutes).
