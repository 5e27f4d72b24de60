# Ring starving devices, attempt 5: a core twice as wide and matched tail currents

## 1. Change

The inverters and latches got twice today's fingers, with 4 pF on every
virtual rail and 160 header and 120 footer fingers. Header and footer are
two current sources in series, so the one that would carry more current is
pushed into triode. The header's share of the probe bias was therefore set
just under the footer's, with vbp and vbn diodes of 9 and 6 fingers (header
11 % weaker), 17 and 12 (6 % weaker) and 33 and 24 (3 % weaker), fed with
equal ideal currents.

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at each corner, extracted
ring edited, band 0, 30 ns of settling).

## 3. Results

The first table gives ss near 800 MHz for each header share.

| Diodes (vbp, vbn) | Diode current | Frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Ring and vtoi power |
|-------------------|---------------|-----------|------------------------|------------------------|---------------------|
| 9, 6              | 14 µA         | 773.6 MHz | 268.8, 114.8           | 183.4, 98.5            | 1.645 mW            |
| 17, 12            | 30 µA         | 814.4 MHz | 244.6, 118.3           | 189.9, 100.8           | 1.818 mW            |
| 33, 24            | 58 µA         | 803.3 MHz | 241.3, 117.9           | 199.3, 99.8            | 1.881 mW            |

The second table gives the supply sensitivity with diodes of 33 and 24
fingers.

| Corner | Diode current | Frequency | Supply sensitivity |
|--------|---------------|-----------|--------------------|
| tt     | 40 µA         | 634.1 MHz | 0.073              |
| ss     | 56.5 µA       | 788.4 MHz | 0.125              |
| ff     | 50 µA         | 734.2 MHz | 0.215              |

With the 3 % share both devices hold 100 mV of margin at ss (header
+123.4 mV, footer +99.5 mV at 803.3 MHz), and the supply sensitivity is at
most 0.215 at every corner. Band 31 at ff ran at 95.4 MHz with 3 µA in the
diodes of 9 and 6 fingers, far below 570 MHz. The ring and vtoi power at ss
is about today's (1.805 mW).

Four things keep this from the design. The margin rests on header and
footer currents matched within a few per cent, which a corner with skewed
devices or mismatch can upset unless a loop holds the rails' common level.
The rails need 32 pF of capacitance (about 3,800 µm² of MOS gate at
8.4 fF/µm²) and the core twice its width, which layout/ring.tcl does not
draw yet, and extraction will add the wiring of both. The vtoi must drive
3.2 pF on vbp and 1.2 pF on vbn within 1 ns and set Kvco to 150 to
250 MHz/V. The probe bias is ideal, so the vtoi's own supply sensitivity
is not in these figures.
