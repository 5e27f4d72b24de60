# Reference spur read through aliased harmonics

## 1. What was seen

The reference spur is read from a waveform resampled over a whole number of reference periods. With 32 points a cycle of the upper sideband (288 points a reference period at 800 MHz), the clipped-sine carrier of the spur tests, phase-modulated with an index of 0.063, read -30.19 dBc against the -30.03 dBc given by the Bessel functions. With 19 points a reference period it read -29.21 dBc. These readings come from pytest runs on a copy of the measurement code with the resampling density forced.

## 2. Cause and fix

Every odd harmonic of a square carrier carries reference sidebands about as large as those of the fundamental, because the modulation index grows with the harmonic number while the harmonic's amplitude falls by the same factor. A harmonic whose sideband lands near a multiple of the resampling rate folds onto the fundamental's sidebands. spur_dbc now resamples at 256 points a cycle of the upper sideband, or more densely where the simulator stepped finer, and the same carrier then reads -30.03 dBc. A square carrier with 10 ps edges sampled at 6.25 ps reads within 0.03 dB, which is the limit set by the simulated step itself.
