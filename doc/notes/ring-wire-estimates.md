# Ring without wire estimates

## 1. Change

The ring schematic carried an ideal 6 fF capacitor from each of its eight
nodes to vss (CW0 to CW7), marked as the wire estimate until the ring was
drawn. They have been removed. The drawn ring's extraction now supplies the
wiring capacitance, and an ideal capacitor in the schematic has no
counterpart in the layout, so it would fail LVS.

The schematic ring is therefore faster than before by the share of 6 fF in
each node's capacitance. The margin that extraction needs is judged on the
ring bench with an allowance added in the bench run only (the note on the
ring's resize for extraction), never in the product.
