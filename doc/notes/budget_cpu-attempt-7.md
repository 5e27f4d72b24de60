# CPU of the sign-off run, attempt 7

## 1. Change

The run of 57e7ce5 took 320.2 minutes of CPU (attempt 6). This attempt
shortened one bench and measured what the other changes of the same
commits cost.

- The ring bench keeps the same step at tt and ff but shortens the band
  term of each run's length by the corner's lowest frequency over that of
  ss (1.35 at tt, 1.9 at ff), which leaves every band at least five of its
  own periods. Shortening the whole run that way left band 0 at 0.5 V with
  three rising edges at ff, and was not kept. At ff the bench read 470.1,
  1499.5 MHz and 21.16 % against 468.8, 1499.5 and 21.24 % before.
- The fit's pump transient runs at a 10 ps step limit in place of 50 ps,
  about 40 s more in each fit, because the coarse step put the pump's null
  2.9 ps late (note "Pump table near its null"). The fit runs nine times in
  a sign-off (model, loop and the filter slip's model bench at each
  corner).
- The flow bench is new (13.0 minutes, budget 8; budget_flow_cpu).

## 2. Run

`.ci/run` on a clean clone of 61a9250, empty HOME, at most six sign-off
runs at once on eight cores (table in the note "CPU time by run").

## 3. Result

The user time was 295.8 minutes with 84.1 minutes of wall time, against
320.2 and 115.1 minutes for 57e7ce5 and the cap of 150. The benches whose
decks did not change took 0.78 to 0.90 times their earlier time, so most of
the fall comes from the machine, not from the change. The loop bench took
141.4 minutes (budget 62), of which 59.2 were the settling runs, now 1.25
times a model settling time of 2.59 to 2.83 us, and 15.8 the second locked
deck at ff. ring_inj took 63.6 minutes (budget 20), and the nine fits 56.1 minutes
in all. The same fit took 283 to 313 s in the filter slip's copy, which
ran near the end with few runs beside it, against 382 to 450 s in the
loop and model benches, which ran six at once, so the machine's load moves
a bench's CPU time by a third. The cap stays missed, and budget_cpu stands
in the pending list.
