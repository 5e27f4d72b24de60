# Ring starving devices, attempt 2: low-threshold inverter nfets and a wider core

## 1. Change

The starving devices and probe bias of attempt 1 were kept. Every nfet of
the inverters and latches became nfet_01v8_lvt at the same size, and every
inverter and latch device got 1.6 times its fingers. The low-threshold pfet
was left out, because the kit's pfet_01v8_lvt starts at L = 0.35 µm.

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at ss, extracted ring
edited, band 0, 30 ns of settling).

## 3. Results

The table below gives the ss corner.

| Diode current | Frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) | Ring and vtoi power |
|---------------|-----------|------------------------|------------------------|---------------------|
| 20 µA         | 768.4 MHz | 128.0, 134.5           | 187.8, 111.2           | 2.0 mW              |
| 25 µA         | 869.9 MHz | 110.4, 145.9           | 159.7, 120.2           | 2.3 mW              |

The footer reaches saturation, but the header stays below its Vdsat at
800 MHz. With ideal rails, the low-threshold nfets alone raise band 0 at ss
from 802 to 906 MHz at 1.41 V and from 673 to 770 MHz at 1.31 V, which is
still short of the headroom that two saturated devices need. The rails
ripple with every transition, so the average drop is a poor guide to the
headroom that the inverters see at their crossings.
