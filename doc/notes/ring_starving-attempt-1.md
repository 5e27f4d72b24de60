# Ring starving devices, attempt 1: wider headers and footers

## 1. Change

Each stage's header grew from 40 to 160 fingers of 2/0.3 µm and its footer
from 40 to 120 fingers of 1/0.3 µm, so that the ring current needs less
overdrive. The vtoi was replaced by a probe bias of two diodes (8 fingers of
2/0.3 µm on vbp, 6 fingers of 1/0.3 µm on vbn) fed with equal ideal currents,
the header and footer each 20 times its diode. The inverters were not
changed.

## 2. Run

Every probe of attempts 1 to 5 is the fit's supply deck at the corner from
`signoff sim signoff/injclock.toml fit --corner X` at 1fa520e (extracted ring
with merged fingers, the other blocks' schematics), run alone with ngspice
from build/probe. The ring's devices were edited in its netlist and every
extracted wire capacitance was kept, so wider devices miss their own extra
wiring. Band 0, nominal supply, figures averaged over whole periods after
30 ns of settling (the small diodes settle in tens of ns).

## 3. Results

The table below gives the ss corner.

| Diode current | Frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Ring and vtoi power |
|---------------|-----------|------------------------|------------------------|---------------------|
| 20 µA         | 719.3 MHz | 79.4, 134.1            | 109.6, 111.0           | 1.615 mW            |
| 25 µA         | 785.2 MHz | 67.8, 145.6            | 87.8, 120.0            | 1.771 mW            |
| 30 µA         | 834.5 MHz | 59.9, 156.1            | 72.5, 128.2            | 1.892 mW            |

Vdsat fell from 341 to about 150 mV, but both devices stay in triode at
800 MHz. The inverters alone, with the headers and footers replaced by
ideal rails, run band 0 at ss at 1161 MHz from 1.71 V, 802 MHz from 1.41 V
and 673 MHz from 1.31 V (same probe, 8 ns runs). About 270 mV of starving
Vdsat plus 200 mV of margin would leave the inverters about 1.25 V, which is
too little for 800 MHz. Supply sensitivity, band 0 at 1.3 V and
band 31 were not run for this attempt.
