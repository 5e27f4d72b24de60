# Settling probe at ff broken by device bypass

## 1. Failure

With the short-pulse pulse_gen and the low-threshold injection switch
(injection switch, attempt 4), the loop bench at ff stopped before its
settling run with "pump_null_s must be shorter than divider_delay_s"
(`signoff sim signoff/injclock.toml loop --corner ff --out
build/sim/loop_ff`, commit 94ca2e8). The same stop came with the 5 um
switch of attempt 3. In the first probe of the settling deck, vctrl fell by
12 mV when cp_en rose and by 50 mV within 0.15 ns during the first
comparison after it, while the PFD's error was 8 ps. The stand-in ring was
then detuned by about 2 %, beyond the injection's lock range, and slipped,
so the error read by the probe grew to 700 ps and the pump null taken from
it passed the divider delay.

## 2. Cause

The settling decks run with `.options klu bypass=1`. The probe deck of that
run, copied from the run folder and simulated again with bypass off, held
vctrl within 1 mV of its start over all ten cycles, and its divided edges
stayed within 3 ps. With the pulse_gen subcircuit of commit 89610ad put in
place of the new one, the deck was clean with bypass on as well. Device
bypass skips the evaluation of devices whose terminals barely moved, so
the fall of vctrl is an error of the simulation, not of the pump. Which
device it skipped was not traced.

## 3. Fix

The settling decks must run without bypass, which costs about a fifth more
CPU on the probe deck (20.6 against 16.8 s). The loop bench at ff with that
one option changed, in a copy of the project, is given in the attempt 4
note of the injection switch.
