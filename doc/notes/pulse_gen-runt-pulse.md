# pulse_gen: runt pulse from a kit NAND4

## 1. What failed

The pulse was first gated by a kit sky130_fd_sc_hd__nand4_1 that combined the delayed edge, its late copy, the buffered reference and the enable. In a scratch transient of one reference edge at ss, inj peaked at 1.17 V and was 92 ps wide at half supply. The four series pull-downs of the kit gate added about 210 ps to the rising edge, which ate most of the width before the late copy arrived.

## 2. Fix

The timing path now ends in a custom three-input NAND with W = 2 pull-downs, the delayed edge on the device nearest the output. The reference and the latched enable are combined first in a kit nand2 and an inverter, off the timing path. The width at ss came back to 267 ps with full swing.
