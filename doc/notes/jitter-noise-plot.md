# Noise spectra written from the integrated plot

## 1. Failure

The first fixture deck wrote its files right after each `noise` command. ngspice leaves two plots after a .noise analysis, the spectral densities (noise1) and the integrated noise (noise2), and the current plot is the second. The files held integrated values and no `onoise_spectrum`, the vtoi and pump writes failed with "no writable vector found", and the bench stopped.

## 2. Fix

Every .noise is now followed by `setplot noise1`, the write, and `destroy all`. Destroying the plots makes the next analysis start again at noise1, so the same name is always the spectra. The raw-file reader fails on a missing or short table, so a write from the wrong plot cannot pass unseen.
