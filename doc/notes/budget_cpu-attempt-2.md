# CPU of the sign-off run, attempt 2

## 1. Change

Attempt 1 left the loop bench at twice its budget. This attempt cut the
cost of its decks where the figures stayed the same, each change measured
side by side on one deck (note "CPU time by run", section 2).

- Whole-clock decks use KLU and save only the vectors that they write.
- The locked run is 30 reference cycles in place of 36, with cp_en at cycle
  3 and the 0.1 ns step at cycle 5. The locked figures came out the same to
  0.02 ps and 0.01 dBc at every corner (runs a2_tt, a2_ss and a2_ff against
  the run of 83b47e8).
- The capture decks run at 100 steps a ring cycle.
- The fit's ring, supply and injection decks save only the written
  vectors, which left the fitted parameters unchanged to the last digit.
- ring_inj reuses the band search's frequency at 0.9 V in place of one
  tuning transient (note "CPU time of the phase spacing bench").

## 2. Run

Runs: .ci/run on clean clones of commits 7f1b397 and 9d73d88 (the same
benches), empty HOME, six benches at once on eight cores.

## 3. Result

178.5 minutes of CPU in the run of 9d73d88 and 198.2 minutes in the run of
7f1b397, against the cap of 150 and 184 before. The loop bench took 108.9
and 121.5 minutes. The two runs differ by the machine's speed alone (the
same benches took 1.11 times as long in the second), and the settling run's
wider step window took back part of the loop's saving. The locked, step and
settling runs alone took 82 to 91 minutes for three corners in the three
runs, so the loop's budget of 60 minutes is out of reach while the whole
clock runs at 200 steps a ring cycle (attempt 3 tried 100) and the settling
run spans 1.25 times the model's settling time.
