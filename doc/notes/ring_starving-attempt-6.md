# Ring starving devices, attempt 6: 2 pF rails and bias diodes at half a stage

## 1. Change

Attempt 5 needed 4 pF on every rail, and the step probes showed that the
rail capacitance also slows the ring's answer to its bias. The rail and
the inverters form a pole of the rail capacitance times the inverters'
incremental resistance (about 1 kΩ a stage), so the ring follows a bias
step more slowly as the capacitor grows. This attempt keeps the core of
twice today's fingers and the 160 header and 120 footer fingers, halves the
rail capacitors to 2 pF, and feeds vbp and vbn from diodes of 80 and 60
fingers (half a stage's header and footer, equal shares), with equal ideal
currents.

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at each corner, extracted
ring edited, band 0, 30 ns of settling). The step probes stepped both diode
currents by 11 % in 20 ps after 30 ns and took the time after which every
period stays within 1 % of its final value.

## 3. Results

The first table gives the figures near 800 MHz.

| Corner | Diode current | Frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Supply sensitivity | Ring and bias power |
|--------|---------------|-----------|------------------------|------------------------|--------------------|---------------------|
| tt     | 140 µA        | 806.5 MHz | 306.4, 100.8           | 241.4, 78.5            | 0.201              | 2.2 mW              |
| ss     | 146 µA        | 801.0 MHz | 220.6, 119.4           | 213.3, 100.1           | 0.214              | 2.2 mW              |
| ff     | 138 µA        | 785.1 MHz | 384.8, 83.8            | 269.6, 60.1            | 0.254              | 2.3 mW              |

At ss the header holds +101.2 mV and the footer +113.2 mV of margin at
801.0 MHz, and the supply sensitivity is at most 0.254 at every corner.
Band 0 at ss reached 1180.6 MHz with 300 µA in the diodes. The power counts
vddr only, with the ideal bias currents, against 2.6 mW (tt) and 1.805 mW
(ss) for today's ring and vtoi at their locked points in the same probe.

The second table gives the 1 % settling time after the bias step (at tt
unless stated) for rail capacitance and diode size.

| Rail capacitor | Diodes (vbp, vbn) | Settling to 1 % |
|----------------|-------------------|-----------------|
| none           | 160, 120          | 1.16 ns         |
| 1 pF           | 160, 120          | 2.25 ns         |
| 2 pF           | 160, 120          | 3.22 ns         |
| 4 pF           | 160, 120          | 4.55 ns         |
| 4 pF           | 80, 60            | 5.57 ns         |
| 4 pF           | 40, 30            | 6.45 ns         |
| 2 pF           | 80, 60            | 3.07 ns         |
| 2 pF, ss       | 80, 60            | 4.43 ns         |

With 2 pF and diodes of 80 and 60 fingers the ring settles within the
5 ns of the vtoi row at tt and ss, but only from ideal bias currents.

This is the only attempt that meets the starving and supply rows on the
probe, and it was not put into the design. The rails need 16 pF in all
(about 1,900 µm² of MOS gate), the core twice its fingers and the tails four
and three times theirs, and layout/ring.tcl draws no rail capacitor yet.
The vtoi must still be designed around these diodes, with a control share
of about 56 µA/V for a Kvco near 200 MHz/V at 146 µA, a supply-independent
current, and mirrors fast enough to keep the settling under 5 ns. The ss
margins are about 100 mV with equal header and footer shares, so
mismatch or a skewed corner can push one device into triode.
