# Ring layout with every device at one orientation

## 1. Floorplan

The ring is drawn by layout/ring.tcl in four cells, each drawn once and
placed at orientation 0 in every stage. ring_core holds the main inverters,
the cross-coupled pair and the core's substrate and well taps, ring_switch
the injection switch or a dummy in the core's frame, ring_bank the band bank
of one node with its bit switches and plate-bias pfets, and ring_tails the
header and footer. Stage k lies in quadrant k counter-clockwise from the
upper right. Its slots are those of stage 0 mirrored about the ring's centre
lines, but the cells in the slots are neither turned nor mirrored. Every
device of stage k is therefore a translation of the same device of stage 0,
with its poly along y and the same source and drain order, and the switch
has the core's gate direction.

The parts of stage 0 are placed as follows. The other stages hold the same
parts in the mirrored slots.

| Part | Place | Node connection |
|---|---|---|
| Core and switch | corner next to the ring's centre, the four cores 4.0 µm apart in x and 1.2 µm in y | p and n lines on metal2 across the whole core |
| n bank | right of the core, above a strip that carries the core's other lines | n line out of the core's outer edge, metal3 riser, metal4 into the bank's bridge |
| p bank | above the n bank | p line up the core's inner edge on metal3 into the bank's bridge |
| Header and footer | under the global legs, above the p bank's tracks | top_k and bot_k from the strip on metal3 risers |
| Global nets | square rings of metal3 round the ring | bank tracks, strip lines and tails lines drop onto their sides |

The ring measures 124.6 by 108.4 µm. The picture doc/plots/ring_layout.png
is drawn from the GDS by doc/plots/ring_layout.py.

## 2. Equal wiring in every stage

A mirrored slot puts a cell's left end where stage 0 has its right end, so
every connection is made to a line across the whole cell: the core's node
and supply lines on metal2, the bank's tracks on metal1 and its node bridge
on metal4. A node's wire then has the same length whichever side of the
ring its stage is on. The bank slots are sized so that the bridge lies as
far from the slot's middle as its node line does from the core's middle,
which gives a node the same riser above and below the centre line.

The cores are translations of one another, so a link must cross part of the
next core: link 0 to 1 runs west, 1 to 2 south, 2 to 3 east and 3 to 0
north, where p and n cross. Every link is 13.2 µm long, from the via that
leaves the node line to the metal3 stack of the next core's input. The
horizontal links run on metal4 and set their length by where they leave the
line. The vertical links run on metal3 and set theirs by a metal4 jog
between the cores. The links of the rotated quad were 3.8 µm long.

## 3. Injection switch and dummies

The switch and its three dummies are the kit's low-threshold nfet
(nfet_01v8_lvt), 3 µm wide and 0.15 µm long, drawn as 3 fingers of 1.0 µm
(switch_fingers and switch_finger_w in the script) with nfetlvt painted over
each gate. The kit bins this device at L = 0.15 µm only for some finger
widths, 1.0 µm among them. MI0 and MD1 to MD3 in cells/ring.sch are the
same device, W = 3 and L = 0.15. The injection sweep draws other widths by
setting switch_fingers in a copy of the script, and it refuses a width that
is no whole number of fingers.

## 4. Extracted node capacitance

The table below gives the total capacitance that extraction adds to each
node (Magic, capacitance only, typical values, every coupling included),
from `make layout` and `signoff run signoff/ring.toml --only pex` at commit
a88d363. The previous column is the script of commit 89610ad, built and
extracted in the same way.

| Node | This layout (fF) | Previous (fF) | Of which to the stage's other node, this / previous (fF) |
|---|---|---|---|
| p0 | 28.60 | 26.17 | 2.45 / 1.66 |
| p1 | 28.94 | 26.17 | 2.15 / 1.66 |
| p2 | 28.67 | 26.17 | 2.33 / 1.66 |
| p3 | 28.75 | 26.52 | 2.06 / 1.87 |
| n0 | 27.79 | 27.20 | 2.45 / 1.66 |
| n1 | 28.06 | 27.20 | 2.15 / 1.66 |
| n2 | 28.03 | 27.20 | 2.33 / 1.66 |
| n3 | 27.97 | 27.28 | 2.06 / 1.87 |

The p nodes gain about 2.5 fF and the n nodes about 0.8 fF. Most of it is
the links. Extracting the layout with one link left out showed that link
0 to 1 with the input wiring at its end carries 3.8 fF for p0 and 4.1 fF
for n0, of which 0.6 to 0.8 fF couples to the stage's other node and 0.8 fF
to the next stage's node of the same polarity, because a link runs over the
next core. The four p nodes and the four n nodes agree within 0.34 fF.

## 5. Ring bench on the extracted ring

The ring bench was run with `signoff sim signoff/injclock.toml ring --corner
C --out build/sim/ring_C` at commit a88d363, and on the layout of commit
89610ad in the same way. Every figure is from the extracted layout. The
rows hold with the plan's margins for the extracted ring (the architecture,
Section 6).

| Figure | Corner | Margin | This layout | Previous |
|---|---|---|---|---|
| high_mhz | ss | at least 880 | 896.0 | 913.2 |
| high_mhz | tt | | 1157.3 | 1181.4 |
| high_mhz | ff | | 1466.0 | 1499.5 |
| low_mhz | ff | at most 570 | 466.0 | 470.1 |
| low_mhz | ss | | 228.7 | 230.2 |
| low_mhz | tt | | 325.3 | 327.7 |
| overlap_pct | ss | at least 8 | 14.20 | 14.54 |
| overlap_pct | tt | at least 8 | 18.35 | 18.87 |
| overlap_pct | ff | at least 8 | 20.55 | 21.16 |
| ring_ma | ss | | 1.050 | 1.102 |
| ring_ma | tt | | 1.440 | 1.410 |
| ring_ma | ff | | 1.820 | 1.828 |
| kvco_mhz_per_v | tt | | 281.5 | 292.4 |
| band_800, vctrl_800 | tt | | 6, 0.847 V | 6, 0.803 V |

The top band at ss loses 1.9 % with the longer links. The ring's current at
800 MHz rises 2 % at tt, where 800 MHz sits higher in band 6, and falls at
ss, where it moves from band 1 to band 0.

## 6. DRC and LVS failures met

LVS matched uniquely from the first run. Magic's full rules and the kit's
KLayout deck found the following while the layout was drawn.

| Rule | Cause | Fix |
|---|---|---|
| met3.2 | The risers from the core's lines to the strip stood 0.9 µm apart, so their 0.7 µm via pads were 0.2 µm apart, and so were the top_k and bot_k risers at the legs | 1.0 µm between risers |
| met3.2 | In stage 3 the link to stage 0 left the p line 0.24 µm from the n riser's via pad at the core's outer edge | the link leaves the p line on the other side of its input |
| capm.11 | The p riser, 0.2 µm inside the p bank's inner end, put its via3 pad 1.19 µm from the first capacitor, under the 1.34 µm that metal3 of another net must keep | the riser runs on the bank's and the core's inner edge, 1.39 µm from the capacitor |
| via2.2, met3.2 | The p riser's via and the departure via of link 0 to 1 on the same p line stood 0.3 µm and then 0.9 µm apart | a link length of 13.2 µm puts the departure's via pad against the riser's |

## 7. Sign-off

`signoff run -j 2 signoff/ring.toml` at commit 7ce4903 passed every check
that applies: DRC in the kit's KLayout deck and in Magic's full rules, LVS
(164 devices and 18 ports), extraction (1,253 fF of wiring in all), the row
ring_high (896.0 MHz at ss, 896.0 to 1,466.0 MHz over the three corners)
and the planted fault, which LVS caught with 3 low-threshold nfets in the
layout against 4 in the schematic. The run took 17 s of CPU.
