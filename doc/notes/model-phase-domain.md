# Phase-domain model of the loop

## 1. Design

The model steps the whole clock once a reference cycle. `model/plant.py`
holds the ring, divider, PFD, charge pump, loop filter and pulse generator
at one corner, with every block figure taken from a `Parameters` set.
`model/sequencer.py` is a cycle-stepped reference of the logic's algorithm
(the architecture, Section 4), and `model/analysis.py` closes the two
around each other and derives the model's rows.

Within a step the plant is event-driven. The events are the reference edge
at the PFD, the injection pulse, the counted ring crossing and the divided
edges that it queues 0.4 ns (divider_delay_s) later. Between events the
pump current is constant, so the filter state follows its matrix exponential
exactly and the ring phase is the exact integral of the ring frequency,
linearised in vctrl over each interval. A step starts a quarter reference
period before its reference edge, so that a reference moved by the 45
degree step or by a negative shift still falls into its own step.

The PFD is a tristate detector driven by events. A frequency error leaves
one flag set across missed edges, so the comparisons keep one sign as in the
circuit. The pump runs a second detector on the divided edges moved earlier
by pump_null_s, so that its net charge is zero at an error of pump_null_s,
and its current flows for exactly the up-only or down-only time. lead is
error < pump_null_s + arbiter_offset_s and wide is |error| > wide_window_s,
both held until the next comparison.

The reference reaches the PFD reference_delay_s after its pin edge, and
the pulse centre lies pulse_delay(code) after the same pin edge, as the
parameter set defines both. At a pulse the ring crossing nearest the pulse
centre, of either polarity, is found, and its offset from the pulse is
changed by the measured correction table. Outside the table the correction
falls linearly to zero at a quarter of the ring period, where the two
crossings repel equally. The pulse holds the crossing at the table's stable
point (injection_centre_s, where the correction falls through zero), which
a fitted table can place some 25 ps after the pulse centre. The plant
reports injection lock while the last eight pulses each left the crossing
within 25 ps of that point, and one skipped pulse does not clear it.

## 2. Conventions

The sign conventions below hold in every module of the model.

| Quantity         | Positive means                                           |
|------------------|----------------------------------------------------------|
| error_s          | divided edge later than the reference at the PFD (ring slow) |
| pump current     | charge into vctrl, so the ring speeds up                 |
| pulled_s         | ring crossing later than the pulse centre                |
| code             | later pulse, so a later divided edge while the pump is held |
| band             | more capacitance, so a slower ring                       |
| reference_shift_s | later reference edge, so a more negative error          |

## 3. Logic reference

The sequencer is a flop-for-flop port of the logic in rtl/, and a lockstep
test (tb/test_lockstep.py) compares the two at every reference edge. It
takes each comparison three edges after it is made (one edge held in the
PFD, two in the synchroniser), and reports the RTL's state numbers, from
idle (0) to settled (10). The note on the lockstep sequencer lists the
states and what changed to match the RTL.

Once wide has stayed low for 64 cycles, the pump runs for another 256
cycles (the charge-pump settling of the architecture's relock budget) before
calibration holds it. Without that wait C2 and C1 share a charge that is
still settling, and the held ring is detuned during calibration (799.1 MHz
in place of 800 MHz in the relock run at -90 mV, which calibrated 1.6 LSB
from the balance).

Calibration moves the code up on a lead majority, because the pump is held
and the ring follows the pulse. Tracking moves it down on lead, because the
skipped pulse lets the ring run free, and lead then shows that the pump has
made the ring fast to keep up with a late pulse. A failed calibration leaves
the ring free for the whole try, so the pump locks again (state 2) before
the wait. Injection comes back after a relock only through a passed
calibration.

## 4. Figures

The table below gives the model's figures with the synthetic parameter set
of `tests/cases/parameters_synthetic.json`, which is written by hand for the
tests and is not a fit. These figures describe the model alone, from
`python3 -m model.analysis tests/cases/parameters_synthetic.json --ratio N`
for N = 6, 7 and 8. No fitted parameter set was run.

| N | Band | Code | vctrl (V) | Phase margin (deg) | Crossover (MHz) | Lock (us) | Relock +90 mV (us) | Relock -90 mV (us) | Settling (us) |
|---|------|------|-----------|--------------------|-----------------|-----------|--------------------|--------------------|---------------|
| 6 | 19   | 113  | 0.858     | 60.86              | 2.35            | 9.49      | 6.27               | 6.38               | 2.56          |
| 7 | 11   | 89   | 0.765     | 57.75              | 3.10            | 9.56      | 6.18               | 6.28               | 2.04          |
| 8 | 6    | 71   | 0.743     | 54.88              | 3.65            | 9.56      | 6.13               | 6.22               | 1.78          |

The phase margin uses the loop gain (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N
times half a reference period of delay, with Kvco taken from the ring table
at the locked band and vctrl. At the loop budget of the architecture,
Section 3 (Kvco 200 MHz/V, Icp 40 uA, N 8) it gives 61.78 degrees at
2.001 MHz. The synthetic ring has about 350 MHz/V at its locked point, which
raises the crossover to 3.65 MHz, so the synthetic set's margin at N = 8
is below 55 degrees. The fitted sets give 59.4 to 60.9 degrees (model bench).

In the settling run at N = 8 the reference moves 1.25 ns later. The error
jumps to -1.235 ns, the pump pulls vctrl down by 36 mV within two cycles,
and the ring slips two half periods against the injection within 70 ns.
The error then overshoots to +92 ps and decays with the charge left on C1,
with a time constant of about 1.4 us, until it stays within 10 ps of its
value before the step.

## 5. Limits

The model carries no noise. The ring frequency follows the table at the
step's supply offset with no delay, and the presets are ideal switches. The
injection table is in seconds, as measured at one ring frequency, and is
used unscaled at 600 and 700 MHz.

With the synthetic set the band search chose band 7 at N = 8, although
band 8 is the last band faster than 800 MHz at vmid (805.6 MHz). A ring
less than about 3 % fast reads slow after a divider release, which the note
on the band search bias explains. The faster band 7 still holds the
target inside the window, at 0.810 V.
