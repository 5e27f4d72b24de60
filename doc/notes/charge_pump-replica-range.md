# Charge pump: replica amplifier out of range at 1.3 V

## 1. Failure

The replica amplifier is two five-transistor stages, an n pair and a p pair, with their outputs tied to the dump node. In a DC operating point at the typical corner, the dump node sat 70 mV below vctrl at 1.3 V and 24 mV above it at 0.5 V. The n stage had regular-threshold PMOS loads with a 1.2 V source-gate drop, which pushed its input pair into triode at high common mode.

## 2. Fix

The loads were changed to low-threshold devices, and both input pairs were lengthened to 1 µm. The error fell to about 15 mV at either end and 1 mV at 0.9 V. The remaining error is the pump's own up-down mismatch current, which the amplifier must sink from the dump node through its transconductance.
