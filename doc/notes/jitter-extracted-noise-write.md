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

The noise deck now writes every vector of each .noise plot (`write FILE
all`), and the ring's devices are taken apart by their connections rather
than by their schematic names (`benches/noise.py`, role), so that the
extracted ring's fingers pool into the same parts as the schematic's
devices. The benches also merge the extracted fingers into devices with m
before a deck includes the netlist (note "Extracted ring: one device a
finger"), which brings the ring back to the schematic's device count.
