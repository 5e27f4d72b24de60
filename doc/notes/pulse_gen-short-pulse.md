# pulse_gen: short pulse too weak at ss

## 1. Failure

In the injection sweep, the pulse's end was taken from node_w, one
inversion after line_b, in place of late_n. With the 6 um switch and Rw
4.5 um the fit at ss measured a 140 ps pulse but beta 0.089 and a lock
range of 0.31 %, and with Rw 3 um only 4 of 20 pulses crossed half supply
at ss (fit at ss, extracted ring, runs of the note on the injection sweep).

## 2. Cause

The pulse's rising edge passes the gate's three series pull-downs and the
output driver, while its end passes a single inverter. At ss the end
arrives before inj has turned the switch fully on.

## 3. Fix

None taken. pulse_gen keeps the three-inverter path to late_n with Rw
3 um, and the lock range comes from the 4.5 um switch.
