# CPU of the sign-off run, attempt 5

## 1. Change

The run cache of attempt 4 is removed. Every bench runs every deck that its
figures need, each time, and a fault's copy runs its own decks. The model
and loop benches each run the whole fit again. The loop bench is shortened
to make up for it, within its budget of 62 minutes over three corners
(the architecture, Section 6).

- Tuning decks. The vctrl trims, capture decks and code trim are gone from
  the start. The reference start, the ring's start polarity and the
  divider's release are computed from the fit's supply decks (the ring's
  free-running crossings from the locked run's start state) and its
  injection run (the ring crossing behind each rising tap edge). The first
  pulse is placed on a crossing's stable point, and the release falls
  midway between two tap edges, 1.5 ring periods ahead of the tap edge
  behind the divided edge. The vctrl is the model's, moved by the ring
  table's error that the same supply decks measure where the model locks
  at their band (note "Locked run started off the pump null at ss"). The
  code is moved, and the locked
  deck runs again, only where the locked run misses pump_equilibrium. A
  capture deck runs only where the divided edge lands more than a quarter
  ring period from the pump null.
- Locked run. 22 reference cycles in place of 30. cp_en rises before edge
  2, the 0.1 ns step comes at edge 3, and the last 16 comparisons are the
  lock window. In the runs below the error was back within 5 ps of its
  final value from edge 4 at tt and edge 5 at ss, so the power and spur
  window (the 16 reference cycles between the last 17 divided edges)
  starts after it. The bench requires the whole lock window to be settled
  and lengthens the deck where it is not.
- Spur record. The record handed to the spur's FFT now starts two time
  steps before the window's first divided edge. Cut to whole reference
  periods from its end, it held 15 periods before and holds 16 now. On the
  first locked run at tt below, windows of 7 to 17 cycles ending at the
  same edge gave -37.95 to -38.15 dBc, so the figure does not depend on
  the window's length.

## 2. Runs

Each run is `signoff sim signoff/injclock.toml loop --corner C --out
build/sim_loop_C` on the schematic, three benches at once on the shared
machine. The first runs started at the model's vctrl. The second ones
started at the vctrl moved by the supply decks' error at every corner, which
the bench now does only at the supply decks' band (ss here). The start of
the bench as it stands is therefore the first run at tt and the second at
ss. The sign-off run of 4d6ceea is given for comparison (tuning decks, 30
cycles).

The table below gives the figures.

| Figure                 | tt 4d6ceea | tt first | tt second | ss 4d6ceea | ss first | ss second |
|------------------------|------------|----------|-----------|------------|----------|-----------|
| code                   | 84         | 83       | 83        | 45         | 43       | 45        |
| vctrl start (V)        | trimmed    | 0.7703   | 0.7730    | trimmed    | 0.8384   | 0.8488    |
| locked decks           | 1          | 1        | 1         | 1          | 2        | 1         |
| lock error (ps)        | 11.66      | 15.15    | 21.06     | 15.03      | 12.69    | 12.35     |
| pump drift (ps)        | 2.39       | 2.42     | 8.45      | 3.34       | 6.06     | 6.29      |
| spur (dBc)             | -42.70     | -38.09   | -41.81    | -39.08     | -30.49   | -37.87    |
| power (mW)             | 4.105      | 4.102    | 4.106     | 3.464      | 3.459    | 3.464     |
| settled comparisons    |            | 18       | 18        |            | 17       | 17        |
| step count and sign    | ok         | ok       | ok        | ok         | ok       | ok        |

Every first pulse caught the crossing that the start aimed at, so no
capture deck ran. The first run at ss missed pump_equilibrium (25.19 ps)
and ran its locked deck again at code 43. The second run at ff, with vctrl
moved by -4.7 mV from the error at band 19 while the model locks at band
18, missed pump_equilibrium by 36.41 ps in its first locked deck (note
"Locked run started off the pump null at ss"). No run of the bench as it
stands was made at ff. The model bench at tt (`signoff sim
signoff/injclock.toml model --corner tt --out build/sim_model_tt`) gave the
figures of the sign-off run (phase margin 58.84 degrees, relock 6.57 us,
jitter estimate 2.655 ps).

The table below gives the CPU time that each bench printed, in seconds.

| Run                            | tt first | tt second | ss first | ss second |
|--------------------------------|----------|-----------|----------|-----------|
| fit                            | 240.1    | 304.3     | 228.5    | 291.1     |
| settling run with its probes   | 677.7    | 995.9     | 993.1    | 1324.9    |
| locked run, 22 cycles          | 645.0    | 731.2     | 674.4    | 656.8     |
| step run, 10 cycles            | 273.1    | 264.1     | 283.4    | 306.2     |
| tuning (first locked deck)     | 0        | 0         | 861.2    | 0         |
| whole bench                    | 1835.9   | 2295.6    | 3040.6   | 2579.1    |

The machine was loaded by other work in these runs. The settling run, whose
deck did not change, took 2.5 and 2.4 times its time in the sign-off run of
4d6ceea in the second runs (396 s at tt and 545 s at ss there). Scaled by
that ratio, the second runs come to about 920 s at tt and 1060 s at ss,
against 1430 s and 1448 s in the sign-off run, and the locked run to about
0.7 of its 30-cycle time. The first run at tt, scaled by its own ratio of
1.71, comes to about 1070 s.

The fit alone (`signoff sim signoff/injclock.toml fit --corner C`) took
204 s at tt and 258 s at ff on the same machine, of which the injection
deck took 126 s and 162 s, the ring table 43 s and 38 s, and the pump
deck 27 s and 48 s.

## 3. Result

Every loop row holds at tt and ss with one locked deck and no tuning deck
(lock error 15.15 and 12.35 ps, spur -38.09 and -37.87 dBc, power 4.102 and
3.464 mW, pump drift 2.42 and 6.29 ps). The spur is 4.6 dB and 1.2 dB above
the sign-off run of 4d6ceea, whose vctrl and code trims left the ring
closer to 800 MHz free-running, and its window is not the cause. The CPU of
the whole sign-off run was not measured. The fit, at 3.4 to 4.3 minutes a
corner when run alone, stays above the 2 minutes a corner of the
architecture, Section 6, and its injection deck is the part to shorten
next.

## 4. Sign-off run on the extracted ring

`.ci/run` ran on a clean clone of f4e4b64, with the ring resized and drawn,
its extracted netlist in every bench (fingers merged, note "Extracted ring:
one device a finger") and the loop designed again. For its first 40 minutes
the machine also ran three loop and model benches of other work, so that
up to ten simulations shared eight cores. The table below gives the CPU
time that each bench printed, summed over its corners or samples.

| Run                 | f4e4b64 (min) | 4d6ceea (min) | Budget (min) |
|---------------------|---------------|---------------|--------------|
| ring                | 17.8          | 8.3           | 9            |
| ring_inj, 20 samples| 58.4          | 21.9          | 20           |
| model               | 14.3          | 1.2           | 10           |
| pfd and pulse_gen   | 7.4           | 3.2           | 4            |
| logic               | 1.6           | 1.0           | 2            |
| loop                | 168.8         | 76.9          | 62           |

The loop bench took 50.6, 46.6 and 71.6 minutes at tt, ss and ff. Its first
locked runs missed pump_equilibrium at every corner (32.61, 22.76 and
45.10 ps), so tt and ss ran a second locked deck and ff a second and a
third, 15.1, 13.6 and 32.6 minutes of further decks (note "Locked run on
the extracted ring starts off the pump's equilibrium"). The faults (3 of 3
caught) took 578 s of wall time after the benches, and the drawn ring's
configuration passed in seconds. The user time of the whole `.ci/run` was
291.8 minutes with 98.7 minutes of wall time, against the cap of 150
minutes of CPU. On two cores it would not land.

The ring bench took 2.1 times its earlier time and ring_inj 2.7 times. Part
of that is the machine's load, which slowed the unchanged settling deck 1.7
to 2.5 times in the runs of Section 2, and part is the resized ring. The
merged netlist holds the schematic's device count, so the extracted wire
capacitors and the larger devices are what is left to measure on a quiet
machine. The sum stays missed, and budget_cpu stands in the pending list.
