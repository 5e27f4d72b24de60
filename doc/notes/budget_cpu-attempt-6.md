# CPU of the sign-off run, attempt 6

## 1. Change

The sign-off run of f4e4b64 took 291.8 minutes of CPU (attempt 5), of which
61 went to further locked decks of the loop bench after the first missed
pump_equilibrium at every corner. This attempt takes the cause of those
decks away and runs fewer simulations at once.

- The loop bench sets vctrl from a 40 ns deck of the free ring at the
  model's band and vctrl, because the fit reads the ring before its bias has
  settled and puts it about 0.4 % fast (note "Ring read before its bias
  settled"). It starts at the code within three of the model's whose
  divided edge the model puts nearest the pump null, and where a deck needs
  both another code and a longer run it gets both at once.
- `.ci/run` runs at most four sign-off runs at once, in place of six. One
  oscillator deck of 14 ns took 14.0 s of CPU alone and on average 14.7,
  16.4 and 18.3 s with 4, 6 and 8 copies at once on the eight cores.

Two further cuts were measured and not taken.

- The fit's injection deck at 20 and 15 ps in place of 25 ps moves its
  pulse delays nearer a run at 8.33 ps (note "Ring read before its bias
  settled"), but costs 1.5 and 1.8 times its CPU, six times in a sign-off.
- The same deck's first 16, 14 and 12 pulses in place of 20, read from the
  saved runs of the three corners, gave the same lock range with 16, and
  0.769 % against 0.812 % at tt with 12 or 14, with beta within 0.02. Sixteen
  pulses would save about 30 s a fit, 3 minutes in all, and were not taken
  in this attempt.

## 2. Runs

The loop bench at each corner (`signoff sim signoff/injclock.toml loop
--corner C --out build/work/loop6_C`, three at once with a fit and the noise
bench beside them) printed the CPU times below, in seconds. Those runs
started at the model's code.

| Run                          | tt     | ss     | ff     |
|------------------------------|--------|--------|--------|
| fit                          | 334.1  | 325.1  | 377.5  |
| settling run with its probes | 1174.2 | 1091.5 | 1302.9 |
| locked run, 22 cycles        | 744.9  | 497.6  | 569.3  |
| step run, 10 cycles          | 265.3  | 235.5  | 264.9  |
| further locked decks         | 0      | 970.4  | 974.3  |
| whole bench                  | 2564.1 | 3161.6 | 3518.7 |

## 3. Result

Run: `.ci/run` on a clean clone of 57e7ce5, empty HOME, at most four
sign-off runs at once on eight cores (table in the note "CPU time by run").
The user time was 320.2 minutes with 115.1 minutes of wall time, against
291.8 and 98.7 minutes for f4e4b64, and the cap of 150.

The loop's further locked decks fell from 61 minutes to 18.5 (one deck at
ff), and the loop bench from 168.8 to 162.6 minutes, although the machine
ran about 1.35 times slower: the benches whose decks did not change took
1.21 to 1.59 times their time in the run of f4e4b64, and a reference deck
run by hand took 13.8 to 20.2 s beside the run against 14.0 s alone. At
that machine state the sum would be about 237 minutes. Four runs at once
did not save what the reference deck promised and lengthened the wall time
to 115 minutes, near the landing's limit of 120, so `.ci/run` is back at
six.

The cap stays missed, and budget_cpu stands in the pending list. The
settling run (70.9 minutes over three corners, 1.25 times the model's
settling time and not settled then at tt and ss) and the whole-clock locked
and step runs (53.0 minutes) are the loop's share, and ring_inj (70.6
minutes for 20 samples at the 10 ps step) is the next largest run; none of
them fits its budget of the architecture, Section 6, on the extracted ring.
