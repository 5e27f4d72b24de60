# loop_filter: preset switches without a supply

## 1. What failed

The preset switches were planned as transmission gates with their inverters inside the cell. The cell's port list (vctrl, vss, vmid, vlow, preset1, preset0) carries no supply, so an inverter has no rail and a PMOS half can't be held off. With its gate at vmid, the highest voltage left, a PMOS beside vctrl at 1.3 V would sit near threshold and leak.

The first replacement was a single nfet_01v8 with the full-swing preset line on its gate. In the scratch operating-point check of the filter, a W = 4 device was 9.0 kOhm on at vmid at ss, and a W = 10 device was still 15.3 kOhm at ss with -40 C, because the body effect at 0.9 V leaves little overdrive from a 1.71 V gate.

## 2. Fix

Each preset switch is one nfet_01v8_lvt, W = 10 and L = 0.15, with its body at vss. It is 0.33 kOhm on at vmid at tt, 0.95 kOhm at ss and 1.6 kOhm at ss with -40 C, small beside the 13.2 kOhm resistor. The off leakage stays junction-dominated, about 34 pA at 100 C. A supply port would be needed to build the planned transmission gates.
