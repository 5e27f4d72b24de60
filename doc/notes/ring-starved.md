# Ring too strongly starved

## 1. Failure

The first sizing had each header and footer at eight times the vtoi diode and main inverters of 2/1 µm. In a probe run of the ring bench circuit at the typical corner, the ring ran at 446 to 660 MHz in band 0 and 138 to 207 MHz in band 31. The ring current stayed between 0.28 and 0.49 mA whatever the band, so the headers set the current and the inverters never ran at their own speed.

## 2. Fix

The header and footer ratio was raised to 32 and the main inverters to 5/2.5 µm, with the latch kept at half the main drive. With the 1 µm unit capacitor, band 0 then spanned 1.20 to 1.47 GHz at the typical corner and 0.87 to 0.99 GHz at the slow corner in the same probe.
