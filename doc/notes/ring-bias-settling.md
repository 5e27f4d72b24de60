# Ring read before its bias settled

## 1. Failure

In the sign-off run of f4e4b64 (extracted ring) the locked runs of the loop
bench held the ring 0.3 to 0.5 % slow at every corner. The ring's period,
read between pulses in the last 13 reference cycles of each locked deck,
gave 797.15 MHz at tt, 797.12 MHz at ss and 795.84 to 796.74 MHz at ff,
where the bench had set vctrl for 800 MHz. Each pulse then pulled the ring
by about 35 ps, and the code that brought the pump back to its null left
that detuning in place. The spur came to -30.11 dBc at tt, -29.55 dBc at
ss and -27.20 dBc at ff, and the first locked deck missed pump_equilibrium
at every corner (32.61, 22.76 and 45.10 ps), so each corner ran one or two
more decks.

## 2. Cause

The ring's free-running frequency settles over tens of nanoseconds after the
decks' start state. Run by hand from the fit's supply deck at tt (band 6,
vctrl 0.8056 V, nominal supply, 80 ns at the fit's 10 ps step), the ring
ran at 800.37 MHz 5 ns after its start, 797.85 MHz at 15 ns, 797.27 MHz at
24 ns and 797.16 MHz from 50 ns on. A second deck of 40 ns that saved the
bias lines showed vbp rising from 0.5459 V at 2 ns to 0.5536 V at 35 ns, and
the plates of the open bank bits moving by a few millivolts: the headers'
gate capacitance (40 devices a stage) couples the ring's swing into vbp,
and only the vtoi's diode restores it. The whole clock with the pump and
injection off, run by hand from the locked deck's start at the same vctrl,
gave 800.54 MHz at 5 ns and 797.38 MHz at 24 ns, the same settling.

The fit reads every ring deck between 1.5 ns and about 5 ns after the
start (FREE_SETTLE and three periods), so its table, and the supply decks
from which the loop bench moved vctrl, read the ring about 0.4 % fast. The
time step is not the cause: the same deck at 10, 8.33 and 4 ps gave 809.01,
809.12 and 809.30 MHz at vctrl 0.8354 V.

## 3. Fix

The loop bench now runs one deck of the oscillator path at the model's band
and vctrl for 40 ns, reads the frequency over its last 10 ns, and moves
vctrl by the error over the table's gain, at every corner and band. The
supply decks' crossings still place the first pulse, because the locked
deck starts from the same state and meets the same early crossings.

Runs: `signoff sim signoff/injclock.toml loop --corner C --out
build/work/loop6_C` for tt, ss and ff at once (extracted ring), which
started at the model's code. The settled deck gave the ring at 806.70 MHz
(tt), 797.15 MHz (ss) and 799.49 MHz (ff) at the model's vctrl, and vctrl
moved by -20.26 mV at tt. Read between pulses as in Section 1, the locked
ring then ran at 800.18, 799.98 and 800.05 MHz. The table below gives the
last locked deck of each corner.

| Figure              | tt     | ss     | ff     |
|---------------------|--------|--------|--------|
| locked decks        | 1      | 2      | 2      |
| code                | 83     | 44     | 59     |
| pump drift (ps)     | 7.42   | 3.04   | 3.50   |
| lock error (ps)     | 17.09  | 19.26  | 11.54  |
| spur (dBc)          | -47.41 | -44.62 | -51.54 |
| power (mW)          | 4.896  | 3.871  | 6.048  |
| step count and sign | ok     | ok     | ok     |

The first deck missed pump_equilibrium at ss (-11.79 ps at the model's code
43) and ff (-19.23 ps at code 57), and the bench moved the code by one and
two LSB. At ss the model's code leaves its own divided edge 12.76 ps from
the pump null, more than half an LSB, so the bench now starts the locked
run at the code within three of the model's whose divided edge the model
puts nearest the null (44 at ss), as the logic's drift tracking would go on
to do. At ff the divided edge came 8.6 ps earlier than the model put it,
and the second deck remains.

The fit's injection run runs at a 25 ps step limit against the locked
run's 8.33 ps. Its deck at tt (the loop bench's fit_injection.spice of the
runs above) was run by hand at four step limits. Against the run at
8.33 ps, the pulse delay of every code came out late by 7.59 ps on average
at 25 ps (6.90 to 8.28 ps over the codes), 4.39 ps at 20 ps and 2.40 ps at
15 ps, and the lag from the reference pin to the divided edge at code 83
(pulse delay and divider delay, less the reference buffer's) long by 9.17,
5.17 and 3.01 ps. The LSB stayed at 10.72 ps. Those offsets are of the size
of the ones above, but they do not carry over to the locked ring: four
pulses at code 83 into the ring at its settled vctrl, at 8.33 ps from the
same start (a deck written for this and not kept), gave the pulse 2.38 ps
earlier, the reference buffer 1.82 ps earlier and the divider 0.51 ps later
than the fit, a lag shorter by only 0.05 ps. So the step limit alone does
not explain the offsets at tt, ss and ff, and their cause is not found. The
bench's second deck at ff stays, at about 16 minutes of CPU.

The fit's table keeps its early read, so the model sees the ring about
0.4 % fast. The ring bench starts from the operating point and reads from
3 ns. Its deck of the fastest band at 1.3 V at ss (the ring_top deck of the
sign-off run of f4e4b64), run by hand for 60 ns, gave 913.09 MHz over 3 to
9 ns, as the bench printed, and 912.15 MHz from 30 ns on, so that start
reads the ring 0.1 % fast there. Other bands and corners were not run.
