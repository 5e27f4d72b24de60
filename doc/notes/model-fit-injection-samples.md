# Fit: injection samples bunched at a few phase errors

## 1. Failure

The injected run of the fit gives one sample of the injection's correction per pulse. With the ring detuned by 4 % and a fixed sweep of codes (0, 127, 1, 2, 4, 8 and so on), 20 pulses at tt left a gap of 30 % of the half period without a sample, and several pulses met the same error twice (-196.6 and -196.2 ps, -39.3 and -38.3 ps).

## 2. Cause and fix

The correction per pulse is nearly complete at tt (beta close to 1), so each pulse leaves the ring crossing at the same offset from the pulse, and the next pulse meets the same error again unless the pulse itself moves by a varied amount. Codes that differ in one low bit move it by only 10 to 80 ps. The code sequence is now the best of 3000 draws (seed 1) in a map of the measured correction, for 3 to 7 % detuning and an LSB of 10 to 20 ps. The largest gap fell to 17 % at tt. The correction table is interpolated between the samples, and the bench prints the largest gap as injection_gap_pct.

Runs: `signoff sim signoff/injclock.toml fit --corner tt`, schematic, build/work/fit/run3 and run4.
