# Ring node capacitance, extracted against schematic

## 1. Measurement

One stage was drawn with both of its banks, the plate-bias devices, a dummy
switch, the header and the footer, in the frame that the whole ring later
used then (layout/ring.tcl at commit 4a1f3dd, procedure draw_stage), and extracted by Magic with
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

The table below gives the node capacitance of the drawn stage with the
first sizes at commit 4a1f3dd, from the extracted layout and from the
schematic.

| Band | Node, schematic (fF) | Node, extracted (fF) | Ratio | Ring node, schematic (fF) | Ring node, extracted (fF) | Ratio |
|---|---|---|---|---|---|---|
| 0, switches open | 26.7 | 41.9 | 1.57 | 34.9 | 52.1 | 1.50 |
| 31, switches closed | 97.2 | 116.7 | 1.20 | 105.3 | 126.9 | 1.20 |

After the ring's first resize for extraction (main inverters 10 and 5 µm,
cross pair 4 and 2 µm, 48-finger header and footer, 1.55 µm bank unit) the
same measurement at commit 8379c40 gave the figures below.

| Band | Node, schematic (fF) | Node, extracted (fF) | Ratio | Ring node, schematic (fF) | Ring node, extracted (fF) | Ratio |
|---|---|---|---|---|---|---|
| 0, switches open | 36.1 | 53.9 | 1.49 | 52.3 | 72.8 | 1.39 |
| 31, switches closed | 203.1 | 228.2 | 1.12 | 219.3 | 247.1 | 1.13 |

The third resize (main inverters 8 and 4 µm, cross pair 3.2 and 1.6 µm,
40-finger header and footer, 1.35 µm bank unit, bank switches of half the
width per unit) gave the figures below at commit 2146014. Its schematic node
is lighter, because the switches' junctions shrank, while the wiring stayed,
so its ratio at band 0 rose.

| Band | Node, schematic (fF) | Node, extracted (fF) | Ratio | Ring node, schematic (fF) | Ring node, extracted (fF) | Ratio |
|---|---|---|---|---|---|---|
| 0, switches open | 27.7 | 45.1 | 1.63 | 40.6 | 60.7 | 1.50 |
| 31, switches closed | 158.3 | 180.8 | 1.14 | 171.2 | 196.5 | 1.15 |

In the resized rings about 15 fF of each node's extracted excess is its own
wiring (risers, drain buses, top-plate metal4 and 1.7 fF to the other
output) and 8 to 11 fF sits on the open bottom plates (plate metal3, switch
drain wiring and plate riser), which the plate bias holds at the node. Drain
junctions of shared diffusions are smaller than the schematic's ad and as,
which returns part of it. The closed band adds the same wiring to a node
that its bank already loads, so its ratio stays near 1.1 to 1.2.

## 3. Earlier banks

Two earlier banks gave higher figures at band 0 with the same method. With
the switches and tracks under the bottom plates the node read 48.5 fF (1.82,
the note on the bank's plate coupling). With the capacitors moved clear of
the base rows but the plate-bias pfets at the bottom of the base, 7 µm of
plate riser away from their plates, it read 44.8 fF (1.68), which was the
first figure handed on for the resize. The figures above are for the bank
with the plate-bias pfets next to the capacitors.
