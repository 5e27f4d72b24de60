# Ring headers and footers in triode at the locked point

## 1. Failure

The headers (40 fingers of 2/0.3 µm a stage) and footers (40 fingers of
1/0.3 µm) are sized 40 times the vtoi's diodes, so at the locked point they
could carry several times the current that the inverters draw. They sit deep
in triode and the inverters set the ring current, which makes the ring's
frequency follow vddr. The fit at 1fa520e (`signoff sim signoff/injclock.toml
fit --corner X`, extracted ring) gave the figures below at the band and
vctrl of 800 MHz, nominal supply, averaged over whole ring periods.

| Corner | Band, vctrl  | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Supply sensitivity |
|--------|--------------|------------------------|------------------------|--------------------|
| tt     | 6, 0.870 V   | 74.7, 343.9            | 56.6, 209.5            | 1.396              |
| ss     | 0, 0.747 V   | 69.1, 341.0            | 56.2, 234.8            | 1.366              |
| ff     | 15, 0.877 V  | 82.1, 322.3            | 63.7, 172.1            | 1.226              |

## 2. Fix

Not made yet. The probes of attempts 1 to 7 (notes "Ring starving devices,
attempt 1" to "attempt 7") show what a ring in saturation needs at ss. Wider
starving devices alone leave them in triode, because at ss the inverters
need nearly the whole supply for 800 MHz. Saturation with 100 mV of margin
and a supply sensitivity under 0.3 at every corner (with ideal bias
currents) came only with a decoupling capacitor on every virtual rail (2 pF with inverters of twice
today's fingers), 160 header and 120 footer fingers, and header and footer
currents matched within a few per cent. The rail capacitor also slows the
ring's answer to its bias, so the vtoi's diodes grow to half a stage, and a
transistor vtoi needs cascoded mirrors to keep vddr out of the bias current.
The supply sensitivity at ff (0.32 to 0.38 with a transistor vtoi) and the
drawing of that ring remain open.
