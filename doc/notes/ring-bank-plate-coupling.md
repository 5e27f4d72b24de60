# Ring bank wiring under the bottom plates

The first drawn bank placed each bit's switch, plate-bias pfet, the band
tracks and the vss tap under the bit's bottom plate, to keep the bank small.
An open plate is held at its node by the plate bias, so all that the plate
sees below it loads the node. On one extracted stage at tt the fastest band
(all switches open) read 48.5 fF against 26.7 fF on the bare schematic, a
ratio of 1.82, with about 21 fF from the open plates to vss and the band
tracks.

The capacitors now sit in a compact block per bit above the base rows, with
no wire under a plate, and each plate is only as large as its capacitor
array. The same measurement then read 44.8 fF (1.68), and the open plates
carry about 12 fF (the note on the ring's extraction ratio).
