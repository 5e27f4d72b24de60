# Ring node capacitance, extracted against schematic

## 1. Measurement

One stage was drawn with both of its banks, the plate-bias devices, a dummy
switch, the header and the footer, in the frame that the whole ring later
uses (layout/ring.tcl, procedure draw_stage), and extracted by Magic with
capacitance only. The bare schematic stage is stage 1 of the ring schematic,
without the wire estimates CW0 to CW7.

Both stages were biased in the same deck at the typical corner (tt, 27 °C,
1.8 V): vtoi and bias from their schematics at vctrl 1.3 V drive vbp and vbn,
and the stage's inputs and outputs are held at half the supply by voltage
sources. An AC source of 1 V drives p, and one in antiphase drives n, so the
coupling between the two outputs counts as it does in the running ring. The
node capacitance is C = -Im(I)/(2πf) of the current into p at 1 GHz. The
gate of the next stage and its input wire were measured in the same way on
the stage's in_p with everything else held, and are added to give the ring
node. The band was all switches open (band 0, the fastest) or all closed
(band 31, the slowest).

## 2. Results

The table below gives the node capacitance of the first stage as drawn
(commit a015999 with the bank of 0813733), from the extracted layout and
from the schematic.

| Band | Node, schematic (fF) | Node, extracted (fF) | Ratio | Ring node, schematic (fF) | Ring node, extracted (fF) | Ratio |
|---|---|---|---|---|---|---|
| 0, switches open | 26.7 | 44.8 | 1.68 | 34.9 | 55.0 | 1.58 |
| 31, switches closed | 97.2 | 116.5 | 1.20 | 105.3 | 126.7 | 1.20 |

About 11 fF of the extracted excess is the node's own wiring (bank bus,
risers, drain buses, top-plate metal4 and 1 fF to the other output) and about
12 fF sits on the open bottom plates (plate metal3, switch drain wiring and
plate riser), which the plate bias holds at the node. Drain junctions of
shared diffusions are smaller than the schematic's ad and as, which returns
part of it.

## 3. First bank

The first bank drew its switches, tracks and bias devices under the bottom
plates. Every open plate then coupled to vss and the band tracks below it,
and the fastest band read 48.5 fF against 26.7 fF (1.82). Moving the
capacitors into a compact block beside the base rows, with no wire under a
plate, brought it to the figures above.
