# vctrl steps inside one transient

## 1. Failure

To save operating points, a version of the ring bench ran the cases of one
band in a single transient and altered vctrl at a stop between them, with
2 ns of settling after each step. At ss (`signoff sim signoff/injclock.toml
ring --corner ss`, schematic) it read 821.1 MHz for band 0 at 1.3 V, against
856.6 MHz from separate transients, the least overlap fell from 10.94 % to
6.98 %, and the bench stopped with "band 0: frequency not monotonic in
vctrl".

The ring's frequency follows a vctrl step through the vtoi with a fast part
and a slow tail. In the run's target deck (band 0, vctrl raised by 0.1 V
every 8 ns) each step gave about 4 MHz within one period and a further rise
of about 12 MHz over the next 8 ns that was still going on at the next step,
so the tail has a time constant of the order of 5 ns and lasts well beyond
10 ns.

## 2. Fix

Every case of the ring bench again runs in its own transient from its own
operating point. The ring_inj bench follows the same rule for its tuning
runs, and its injected run makes its one vctrl correction before the
injection starts, at least 20 ns ahead of the measured window.

The tail also acts after start-up, from the operating point's static ring
current to the oscillating one, so a ring read within its first 10 ns runs
up to 0.14 % fast (note "CPU time of the phase spacing bench", Section 2).
The ring bench measures from 3 ns on and keeps this bias, which is far below
its rows' margins. Seen from the loop, a 5 ns tail is a pole of the ring's
gain of the order of 30 MHz, which the loop budget does not hold. That
estimate comes from the transient above, not from an AC analysis of the
vtoi.
