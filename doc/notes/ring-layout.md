# Ring layout

This note describes the ring as it was drawn before every device was put at
one orientation, with the four stages turned by 90 degrees each. The ring
is now drawn as the note "Ring layout with every device at one
orientation" gives; the figures below are those of the turned stages and
name their runs.

## 1. Floorplan

The ring is drawn by one Magic Tcl script, layout/ring.tcl, which `make
layout` runs in batch with the kit's rc file. It writes ring.gds and the .mag
cells into build/layout. The four stages are copies of one cell, ring_stage,
each turned by 90 degrees about the ring's centre, with its corner 1.5 µm
from both centre lines. A stage's outputs leave its left edge on metal4 and
its inputs arrive at its bottom edge on metal3, each pair at the same
distance from the corner, so every output meets the next stage's input
across the 3 µm gap. The link from stage 3 to stage 0 crosses p and n. Every
other link takes the same detour as the crossing wires, so all eight links
are 3.8 µm long and alike.

Within a stage the parts are placed as follows.

| Part | Place in the stage | Notes |
|---|---|---|
| Core | corner next to the ring's centre | p half left, n half right; nfet row below, pfet row above on common poly fingers; every gate contact in the channel between the rows |
| n bank | right of the core | node enters at the bank's lower left |
| p bank | above the n bank and the core | node rises from the core along the stage's left side |
| Header and footer | right of the p bank | two rows each; top_k and bot_k reach them through a channel between the banks |
| Injection switch or dummy | under the core, cell ring_switch | gate tied by cell ring_tie_inj (stage 0) or ring_tie_vss (stages 1 to 3) |
| Global nets | metal3 legs around the stage | the four turned stages close each leg into a square ring |

Each bank holds one slice per bit. From the bottom a slice carries the vddr,
band and vss tracks, the bit's switch to vss, its plate-bias pfet and a
compact block of unit capacitors on one bottom plate. The plate-bias pfet's
node side climbs straight to the metal4 over its own capacitors, and metal4
joins the bits' top plates and the node's stack. No wire runs under a bottom
plate, because an open plate is held at its node and all that it sees loads
the node. Bottom plates of different bits keep 1.34 µm from each other's
capacitors (capm.11). An n-tap stands in the gap after every slice, the
core's pfet well has its own tap, tied to the p bank's vddr track, and the
footer has a substrate tap at its far end.

The ring measures 112.7 µm by 112.7 µm (12,706 µm²). The picture
doc/plots/ring_layout.png is drawn from the GDS by doc/plots/ring_layout.py.

## 2. Sizes

Device sizes are variables at the top of the script, and every loop follows
them. The main and cross-coupled devices of one type share one finger width,
so their widths are finger counts times that width.

| Variable | Value | Schematic device |
|---|---|---|
| core_pfet_w, core_nfet_w | 1.6, 0.8 µm | finger width of MPP, MPN, MPX, MPY and of MNP, MNN, MNX, MNY |
| main_fingers, cross_fingers | 5, 2 | main inverter 8 and 4 µm, cross pair 3.2 and 1.6 µm |
| header_w, header_fingers | 2 µm, 40 | MH (mult 40), L = tail_l = 0.3 µm |
| footer_w, footer_fingers | 1 µm, 40 | MF (mult 40) |
| switch_w | 3 µm | MI0, MD1 to MD3, cut into fingers when wider than the core |
| bank_units, unit_cap | 1 2 4 8 16, 1.35 µm | cap_mim_m3_1 of 1.35 by 1.35 µm, units of band0 to band4 |
| bit_switch_mult, bit_switch_w | 1 1 2 4 8, 0.42 µm | MSP, MSN, drawn with fingers of up to 0.84 µm |
| plate_bias_w | 0.42 µm | MBP, MBN |

## 3. Node capacitance

The capacitance that extraction adds to each node is given below, from the
extracted netlist of the sign-off run (Magic, capacitance only, typical
values). Node wiring is all coupling from the node to other nets; the open
plates are the five bottom plates of its bank, which the plate bias holds at
the node in the fastest band.

| Node | Node wiring (fF) | Of which to the stage's other node (fF) | Open plates to other nets (fF) | Added with the plates open (fF) |
|---|---|---|---|---|
| p0, p1, p2 | 14.47 | 1.66 | 8.45 | 22.9 |
| n0, n1, n2 | 15.49 | 1.66 | 9.23 | 24.7 |
| p3 | 14.82 | 1.87 | 8.45 | 23.3 |
| n3 | 15.56 | 1.87 | 9.23 | 24.8 |

On one extracted stage against the bare schematic stage, at tt with the
stage biased at vctrl 1.3 V, the node capacitance at 1 GHz with p and n in
antiphase is given below (the note on the ring's extraction ratio has the
method).

| Band | Schematic (fF) | Extracted (fF) | Ratio |
|---|---|---|---|
| 0, all switches open | 27.7 | 45.1 | 1.63 |
| 0, with the next stage's input | 40.6 | 60.7 | 1.50 |
| 31, all switches closed | 158.3 | 180.8 | 1.14 |
| 31, with the next stage's input | 171.2 | 196.5 | 1.15 |

## 4. Sign-off

`signoff run -j 2 signoff/ring.toml` at commit 38ee731 passed every check:
DRC (the kit's KLayout deck and Magic's full rules), LVS, the row ring_high
and the planted fault. It took 85 s of CPU, of which the bench took 64 s
over the three corners. The row, on the extracted ring
with vtoi, bias and the eight buffers around it, read the figures below. The
schematic column is the same bench on the ring schematic, run with `signoff
sim --schematic` at each corner.

| Corner | Extracted (MHz) | Schematic (MHz) | Extracted over schematic | Limit |
|---|---|---|---|---|
| tt | 1181.4 | 1697.5 | 0.696 | at least 800 |
| ss | 913.2 | 1334.2 | 0.684 | at least 800 |
| ff | 1499.5 | 2270.0 | 0.661 | at least 800 |

Earlier sizes gave, in the same run on the extracted ring against the
schematic: 912.6, 706.6 and 1156.7 MHz against 1248.9, 965.0 and 1627.6 MHz
with the first sizes (commit 1fca8e9, row missed at ss), and 1251.7, 966.2
and 1590.2 MHz against 1700.1, 1332.1 and 2305.5 MHz after the first resize
(commit 8379c40).

## 5. Planted fault

tests/faults/ring_dummy_missing.patch leaves stage 3's dummy switch out of
the loop that places the switches. LVS fails on it (63 nfets in the layout
against 64 in the schematic, parallel ones counted as one), which the faults
check of the run above confirmed.
