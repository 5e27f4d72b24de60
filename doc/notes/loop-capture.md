# Capture decks with the pump running slipped

## 1. Failure

The first loop bench that started from the model (tt, band 6, code 84,
vctrl 0.772 V after the free-running trim) ran its capture decks with the
pump enabled from the third reference edge, as the calibration decks before
it did. The ring starts from a fixed state, so the first pulse catches an
arbitrary crossing and the divider counts from an arbitrary ring edge. The
pump then acts on an error of up to a few nanoseconds from the third edge.
The readings (1661 ps, then 1125 ps after a correction) were no whole number
of half periods from the pump null, so neither the count nor the code could
be corrected from them. A pump kick of that size moves vctrl by tens of
millivolts, which likely took the ring outside the injection's lock range.

## 2. Fix

The capture deck now runs six reference cycles with the pump held. The
injection alone holds the ring at the trimmed vctrl, so the error at the PFD
is the pulse position plus the divider's delay, whole half periods apart.
An odd number of half periods changes the ring's start polarity, whole
periods move the divider's release, and the rest moves the code toward the
model's pump null. A second capture deck runs only where the first moved
the count or the code by more than two steps.
