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

Run: .ci/run on a clean clone of commit 7f1b397, empty HOME, six benches at
once on eight cores.

## 3. Result

198 minutes of CPU against the cap of 150, with the loop bench at 121.5
minutes. The machine ran slower than in attempt 1 (ring_inj, nearly
unchanged, took 1.24 times as long), and the settling run's wider step
window took back part of the loop's saving. The locked, step and settling
runs alone took about 90 minutes for three corners in both runs, so the
loop's budget of 60 minutes is out of reach while the whole clock runs at
200 steps a ring cycle (attempt 3 tried 100) and the settling run spans
1.25 times the model's settling time.
