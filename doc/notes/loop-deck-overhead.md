# Loop decks spent 20 s before the first time step

The first tuning decks of the loop bench included the kit's whole
standard-cell netlist and the full clock. ngspice reported 22 s of subcircuit
and parameter expansion and 7 s of parsing for each 17 ns run, against 80 s
of analysis (tt, `rusage all`).

The tuning runs now use a deck of the oscillator path alone (bias, vtoi,
ring, eight buffers with sampler loads, divider as the tap 0 load) with vctrl
from a source, about 3 s each. Decks take only the kit cells that the leaf
netlists lack (`ngspice.kit_cells`). The whole clock still costs about 16 s
of expansion a deck, which the calibration runs pay each time.
