# Ring layout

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

The ring measures 104.4 µm by 104.4 µm (10,908 µm²). The picture
doc/plots/ring_layout.png is drawn from the GDS by doc/plots/ring_layout.py.

## 2. Sizes

Device sizes are variables at the top of the script, and every loop follows
them. The main and cross-coupled devices of one type share one finger width,
so their widths are finger counts times that width.

| Variable | Value | Schematic device |
|---|---|---|
| core_pfet_w, core_nfet_w | 2.5, 1.25 µm | finger width of MPP, MPN, MPX, MPY and of MNP, MNN, MNX, MNY |
| main_fingers, cross_fingers | 2, 1 | main inverter 5 and 2.5 µm, cross pair 2.5 and 1.25 µm |
| header_w, header_fingers | 2 µm, 32 | MH (mult 32), L = tail_l = 0.3 µm |
| footer_w, footer_fingers | 1 µm, 32 | MF (mult 32) |
| switch_w | 3 µm | MI0, MD1 to MD3, cut into fingers when wider than the core |
| bank_units | 1 2 4 8 16 | cap_mim_m3_1 units of band0 to band4 |
| bit_switch_w | 0.42 µm a unit | MSP, MSN, drawn two units to a finger |
| plate_bias_w | 0.42 µm | MBP, MBN |

## 3. Node capacitance

The capacitance that extraction adds to each node is given below, from the
extracted netlist of the sign-off run (Magic, capacitance only, typical
values). Node wiring is all coupling from the node to other nets; the open
plates are the five bottom plates of its bank, which the plate bias holds at
the node in the fastest band.

| Node | Node wiring (fF) | Of which to the stage's other node (fF) | Open plates to other nets (fF) | Added with the plates open (fF) |
|---|---|---|---|---|
| p0, p1, p2 | 12.33 | 1.71 | 8.54 | 20.9 |
| n0, n1, n2 | 12.90 | 1.71 | 9.22 | 22.1 |
| p3 | 12.47 | 1.92 | 8.54 | 21.0 |
| n3 | 13.17 | 1.92 | 9.22 | 22.4 |

On one extracted stage against the bare schematic stage, at tt with the
stage biased at vctrl 1.3 V, the node capacitance at 1 GHz with p and n in
antiphase is given below (the note on the ring's extraction ratio has the
method).

| Band | Schematic (fF) | Extracted (fF) | Ratio |
|---|---|---|---|
| 0, all switches open | 26.7 | 41.5 | 1.55 |
| 0, with the next stage's input | 34.9 | 51.7 | 1.48 |
| 31, all switches closed | 97.2 | 115.8 | 1.19 |
| 31, with the next stage's input | 105.3 | 126.0 | 1.20 |

## 4. Sign-off

`signoff run -j 2 signoff/ring.toml` at commit 1fca8e9 passed DRC (the
kit's KLayout deck and Magic's full rules), LVS and the planted fault, and
took 89 s of CPU. The row ring_high, on the extracted ring with vtoi, bias
and the eight buffers around it, read the figures below. The schematic
column is the same bench on the ring schematic without wire estimates, run
with `signoff sim --schematic` at each corner.

| Corner | Extracted (MHz) | Schematic (MHz) | Extracted over schematic | Limit |
|---|---|---|---|---|
| tt | 912.6 | 1248.9 | 0.731 | at least 800 |
| ss | 706.6 | 965.0 | 0.732 | at least 800 |
| ff | 1156.7 | 1627.6 | 0.711 | at least 800 |

The row is missed at ss. The ring's sizes are the first schematic's, and the
ring is being resized for extraction.

## 5. Planted fault

tests/faults/ring_dummy_missing.patch leaves stage 3's dummy switch out of
the loop that places the switches. LVS fails on it (63 nfets in the layout
against 64 in the schematic, parallel ones counted as one), which the faults
check of the run above confirmed.
