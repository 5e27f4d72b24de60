# Ring starving devices, attempt 4: decoupled rails and a core 1.6 times wider

## 1. Change

The ring of attempt 3 with 4 pF on every virtual rail got 1.6 times the
fingers on every inverter and latch device (standard threshold). The probe
bias kept its ideal equal currents into diodes of 8 and 6 fingers. A second
probe put 40 and 30 diode fingers on vbp and vbn (a ratio of 1:4 a stage)
and stepped the diode current to read how fast the ring follows its bias.

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at each corner, extracted
ring edited, band 0, 30 ns of settling). The step probe ran at tt, with the
current stepped by 11 % in 20 ps at 30 ns, and took the time after which
every period stays within 1 % of its final value.

## 3. Results

The first table gives the figures at 13 µA and ss, with vddr 45 mV above
and below nominal.

| vddr       | Frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Ring and vtoi power |
|------------|-----------|------------------------|------------------------|---------------------|
| 1.755 V    | 818.5 MHz | 225.6, 115.8           | 208.1, 96.8            | 1.660 mW            |
| 1.665 V    | 812.5 MHz | 143.8, 116.4           | 221.4, 96.8            | 1.552 mW            |

The second table gives the supply sensitivity at each corner.

| Corner | Diode current | Frequency | Supply sensitivity |
|--------|---------------|-----------|--------------------|
| tt     | 9 µA          | 668.0 MHz | -0.18              |
| ss     | 13 µA         | 815.5 MHz | 0.14               |
| ff     | 8 µA          | 588.6 MHz | -0.19              |

Band 0 at ss reached 1146.4 MHz at 26 µA, where both devices are in triode
as the window's top allows. At 800 MHz and ss the header keeps about 70 mV
of margin and the footer about 120 mV, so the header misses by 30 mV.

With 40 and 30 diode fingers the ring went from 641.1 to 690.7 MHz and
stayed within 1 % from 8.9 ns after the step, against the 5 ns that the
vtoi row allows. With 8 and 6 fingers the bias had not settled 30 ns after
the start. The headers load vbp with about 3.2 pF of gate, four times
today's, so a 1 ns pole needs about 3.2 mS of drive on vbp.
