# CPU of the sign-off run, attempt 1

## 1. Change

The first sign-off on transistors took 248 minutes of CPU (user time of
.ci/run on a clean clone). The benches were shortened where their figures
allowed it, each change with its own note.

- ring_inj: the band and vctrl search runs inside one ngspice session, the
  injected run stops once clk0 holds still, and the step is 10 ps (note "CPU
  time of the phase spacing bench"), about 250 s a sample to about 80 s.
- pulse_gen: fewer codes and only the kit cells that the bench names (note
  "pulse_gen: CPU time of the bench"), 250 s to 40 s.
- loop: the transistor loop starts from the model's band, code and vctrl
  with short trims in place of a transistor band search and calibration
  (note "CPU time of the loop bench by run").

## 2. Run

Run: .ci/run on a clean clone of commit 83b47e8, empty HOME, six benches at
once on eight cores (table in the note "CPU time by run").

## 3. Result

184 minutes of CPU against the cap of 150. The loop bench took 121.8 of
them, against its budget of 60, and ring_inj 26.9 against 20.
