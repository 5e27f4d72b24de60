# bias: slow preset of the loop filter from vmid

## 1. Finding

vmid and vlow come from a res_high_po chain of 18 units carrying 2 µA, so each output has a source resistance of about 220 kOhm. In the bias testbench the preset switch connects a discharged 29 pF filter capacitor to vmid, and the capacitor reaches 2 % of vmid after 26.4 µs at tt, 34.3 µs at ss and 20.0 µs at ff. The time constant is about 6.5 µs, and a step from vmid to vlow (0.2 V) settles on the same scale.

## 2. Consequence

A preset takes tens of microseconds, not a few reference cycles. The chain was kept at high impedance because it only presets the filter. The sequencer does not wait for it, so its 16 preset cycles leave vctrl wherever the filter was, and its 48-cycle final state moves vctrl only a small part of the way toward vlow. The band search and the final test therefore run at the filter's voltage of the moment, and the final test is never made at vlow. An enable written at power-up, with the filter still near 0 V, can then choose a band that does not hold the target inside the control window.

## 3. Fix

The datasheet, Section 7, gives the wait before ctrl.enable after power-up, after en rises and after enable is cleared, with the bias bench's preset times that it comes from. A buffered output would be needed for faster presets.
