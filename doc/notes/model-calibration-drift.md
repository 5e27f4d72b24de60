# model: false loss of lock after a failed calibration

## 1. Failure

The first sequencer went from a failed third try straight to the wait for
the next try, with the pump enabled and the loss-of-lock counter running.
While calibration holds the pump, the ring runs at the vctrl that the pump
left 64 cycles after wide fell, before the loop had settled (799.1 MHz in
place of 800 MHz in the relock run at -90 mV). With a pulse
that pulls nothing (the synthetic set with a zero correction table) the
ring's phase ran free for about 800 cycles. Once the pump came back, wide
stayed high for more than 16 cycles, loss of lock was declared, and the
logic relocked into the locked state with injection on although no
calibration had passed. Its first tracking window then walked the code to
0 and started a calibration. This was seen at the typical corner of the
synthetic set in `tests/test_sequencer.py::test_impossible_calibration_retries`.

## 2. Fix

A failed calibration sets cal_fail and returns to the pump lock state, so
the pump finds the phase again before the wait. The retry timer runs from
the end of the failed try through the pump lock and the wait, so every
retry starts 2048 cycles after the try before it ended. Injection is turned
on in the locked state only after a passed calibration (or with
code_override). The same test now passes: three retries in 9000 cycles,
each 2048 cycles after the failed try, with the pump running and injection
off in between.
