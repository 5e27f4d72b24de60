# Lock transient plot: the script looked for a deck file no longer written

## Failure

`doc/plots/lock_transient.py` looked for `loop_r0.dat`, `loop_r1.dat` and on
in the loop bench's folder, the files of the retried locked decks of an
earlier bench. The loop bench now runs one locked deck, which writes
`loop_run.dat`, so the script stopped with "no loop_r*.dat" on the folder of
the sign-off run of be12f8a, and the committed PNG still showed the run of
7b60dbe.

## Cause

The loop bench dropped its second locked deck and renamed its one deck's
output, and the plot script, which no test runs, was not changed with it.

## Fix

The script reads `loop_run.dat` and fails with one line where it is
missing. The PNG was drawn again from the loop bench at tt in the sign-off
run of be12f8a (build/signoff/injclock/spec/loop/tt of that clean clone):
largest error over the last 16 cycles 13.10 ps, the lock_tt figure of the
same run.
