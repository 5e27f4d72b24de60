# Ring starving devices, attempt 8: starving devices at L = 0.5 µm

## 1. Change

The ring of attempt 6 (core of twice today's fingers, 2 pF on every rail)
gives a supply sensitivity of 0.24 at ff on its own, which leaves little
room for the vtoi (attempt 7). The headers and footers were lengthened from
0.3 to 0.5 µm to raise their output resistance, with the probe's diodes at
the same length (2/0.5 and 1/0.5 µm fingers, half a stage's count) and
equal ideal currents. Two tail sizes were probed, 160 header and 120 footer
fingers as before, and 240 and 180.

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at each corner, extracted
ring edited, 30 ns of settling), band 0 at ss and band 14 at ff.

## 3. Results

The table below gives ss near 800 MHz and the supply sensitivity at ss and
ff.

| Tail fingers (header, footer) | ss frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Sensitivity ss, ff |
|-------------------------------|--------------|------------------------|------------------------|--------------------|
| 160, 120                      | 806.7 MHz    | 204.8, 136.3           | 226.0, 124.5           | 0.15, 0.124        |
| 240, 180                      | 810.1 MHz    | 201.8, 117.5           | 226.4, 107.9           | 0.099, 0.107       |

At tt (band 8, 796.6 MHz) the 160 and 120 fingers gave 0.196. The longer
devices halve the ring's own sensitivity at ff, from 0.242 to 0.124 (160
and 120 fingers) and 0.107 (240 and 180). Their Vdsat rises, so at 160 and 120 fingers the header holds only
+68.5 mV at ss. With 240 and 180 fingers the header holds +84.3 mV and the
footer +118.5 mV at 810.1 MHz, which a header share a few per cent lower
would even out near +100 mV each. That size puts about 8 pF of header gate
on vbp (against 3.2 pF at 160 fingers of 2/0.3 µm), so the vtoi would need
about 2.5 times the drive of attempt 7 for the same settling. Noise falls
with the larger gate area. This attempt was not put into the design.
