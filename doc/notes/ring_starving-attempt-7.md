# Ring starving devices, attempt 7: the ring of attempt 6 with a transistor vtoi

## 1. Change

The ring of attempt 6 (core of twice today's fingers, 2 pF on every rail,
160 header and 120 footer fingers) was driven by transistor versions of the
vtoi in place of the ideal bias. The vbn diode has 60 fingers of 1/0.3 µm
and the vbp diode 80 fingers of 2/0.3 µm, as in attempt 6. Five versions
were probed.

| Version | vtoi                                                                                                          |
|---------|---------------------------------------------------------------------------------------------------------------|
| 7a      | today's topology (MV, RV of L = 32, pfet mirrors of 6/0.3 µm), control share x2, fixed share x8, MNE of 60 fingers from vbn |
| 7b      | pfet mirrors at 20/1 µm, vbp fed from its own branch (diode MNX 2/0.5 µm, MNE 1.9/0.5 µm x8), header share 5 % under the footer's |
| 7c      | as 7b with the pfet mirrors at 10/0.5 µm                                                                      |
| 7d      | as 7c with pfet cascodes on the mirror outputs and an nfet cascode on MNE, each biased from a quarter-width diode |
| 7e      | as 7d with fixed share x10 and MNE at 2.0/0.5 µm                                                              |

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at each corner, extracted
ring edited), 8 ns of settling. The locked bands were approximated by band 0
at ss, band 8 at tt and band 14 at ff, near 800 MHz. The step probe raised
vctrl from 0.7 to 0.8 V in 20 ps at ss (band 0).

## 3. Results

The table below gives the margins at ss near 800 MHz, the supply
sensitivity at each corner and the time to settle within 1 % after the
vctrl step.

| Version | ss frequency | Header, footer margin at ss | Sensitivity tt, ss, ff | Settling at ss |
|---------|--------------|-----------------------------|------------------------|----------------|
| 7a      | 797.1 MHz    | +82.8, +151.5 mV            | 0.61, 0.515, 0.755     | 3.10 ns        |
| 7b      | 776.6 MHz    | +142.0, +105.4 mV           | 0.295, 0.14, 0.381     | 6.35 ns        |
| 7c      | 780.2 MHz    | +138.8, +106.5 mV           | 0.362, 0.20, 0.465     | 3.73 ns        |
| 7d      | 679.2 MHz    | +190.3, +122.2 mV           | 0.176, -0.008, 0.32    | 5.84 ns        |
| 7e      | 807.6 MHz    | +140.4, +80.6 mV            | 0.255, 0.125, 0.365    | 4.47 ns        |

In 7a the mirrors' output conductance carries vddr into the bias current,
and longer or cascoded mirrors take the sensitivity under 0.3 at tt and
ss. Longer mirrors slow the control node (7b), which the cascodes at
L = 0.5 µm avoid (7e). Version 7a with MNE at 57 fingers gave +108.1 and
+124.1 mV at 797.0 MHz, so the header and footer margins move by tens of
millivolts for a few per cent of share.

In 7e band 0 at ss spans 773.7 to 933.5 MHz over vctrl 0.5 to 1.3 V
(200 MHz/V, rising at every step), and band 31 at ff runs at 469.0 MHz at
0.5 V. The ring and vtoi draw 3.4 mW from vddr at tt (band 8, 768.0 MHz)
against 2.6 mW today, which would put the total near 5.75 mW against the
6 mW row, and 2.4 mW at ss.

No version meets every row. The supply sensitivity at ff stays between
0.32 and 0.38 once the vtoi is made of transistors. The ring alone, with
the ideal bias of attempt 6 at 160 µA, gives 0.242 at ff in band 14
(582.0 MHz) and 0.195 at tt in band 8 (646.9 MHz), so the vtoi may add only
about 0.05 at ff, and longer starving devices or a loop on the rails' common
level would be needed for more room. The footer margin in 7e also needs a
slightly larger header share. The ring of attempt 6 is also not
drawn, so none of this was put into the design.
