# Settling run moved with the simulator time step

## 1. Failure

The first settling runs of the step test (phase-domain stand-in for the ring
and divider, pfd, charge_pump, loop_filter, pulse_gen, bias and the
reference buffer on transistors, tt, 11.75 reference cycles from a locked
start at band 9, code 26, vctrl 1.058 V) gave a different error at the PFD
for every step ceiling. The error of the last comparison before the step
read as follows.

| Step ceiling | Error before the step (ps) | Pulse centre after refb (ps) | Time points |
|--------------|----------------------------|------------------------------|-------------|
| 1 ns         | 68.4                       | not resolved                 | 1060        |
| 100 ps       | 27.3                       | 1536 to 1564                 | 1628        |
| 50 ps        | 31.9                       | 1533 to 1539                 | 2577        |
| 20 ps        | 6.4                        | 1509.5                       | 6021        |
| 10 ps        | 2.3                        | 1505.1                       | 11896       |

The transistor pulse generator's delay (about 1.5 ns of gates) follows the
step, and at a coarse step it also moves by up to 28 ps from one cycle to
the next. That numerical jitter lies above the 10 ps band of the settling
time. The injection term of the stand-in also rotates at twice the ring
frequency during the pulse, so it needs fine steps inside the pulse as well.

## 2. Fix

The settling run keeps a 0.5 ns step ceiling and holds the step near 25 ps
in two windows a cycle: from 0.2 ns before each reference edge to 0.7 ns
after it (from 1.4 ns before it in the 24 cycles after the step, where the
divided edge arrives early), and 0.35 ns either side of the pulse centre. A
breakpoint comb would do the same but cuts the step after every corner,
which gave about 650 time points a cycle. The windows instead gate a 5 GHz
tone onto a 1 nF capacitor, whose truncation error sets the step. The pulse
delay then repeats within 2.5 ps from cycle to cycle. Since the stand-in
takes the pulse centre from the bench (the note on the stand-in's pull),
only the pulse's last gates need the fine step. Over 40 cycles at tt the
error trajectory with these windows lay within 10 ps of one with a single
window from the edge to past the pulse, and within 0.5 ps before the step,
at 60 s of CPU against 71 s. Each deck option also
sets `bypass=1`, which skips the model evaluation of quiet devices and
saved about a third of the CPU time at an unchanged result (within 1 ps at a
20 ps ceiling).
