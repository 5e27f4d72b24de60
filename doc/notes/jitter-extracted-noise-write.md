# Jitter estimate not measured on the extracted ring

## 1. Failure

The model bench at tt on the extracted ring (`signoff sim
signoff/injclock.toml model --corner tt --out build/xmodel_tt`) stopped in
its noise decks with "noise_ring_0_0.raw: missing or garbled raw file", so
it printed no figure and every model row at tt went unmeasured. The deck's
log holds "write: too many args." after each .noise of the ring.

## 2. Cause

The ring's noise deck writes the noise spectrum of every transistor of the
ring on one write line. The schematic ring gives 498 words on that line.
The extracted ring has its devices split into fingers and named by Magic,
which gives 2,194 words (107 kB), and ngspice refuses the line. The model
bench runs the noise decks at tt only, so ss and ff are not affected.

## 3. Fix

Not fixed here, because the noise decks are outside this change. The ring's
vectors can be written in groups of a few hundred, each to its own raw
file, or the ring's fingers can be summed by device group inside ngspice
before the write.

The figures that the model bench would print at tt without the noise decks
were computed with model/analysis.py on the same fit's parameters.json
(build/xmodel_tt, identical to the loop bench's fit at tt), and are given in
the note "Charge-pump loop for the resized ring".
