# Ring starving devices, attempt 3: decoupled virtual rails

## 1. Change

The ring of attempt 1 (standard inverters, 160 header and 120 footer
fingers, probe bias) got a capacitor on every virtual rail, from top_k to
vddr and from bot_k to vss, 2 pF and then 4 pF each (ideal capacitors in the
probe). The rail then holds its level through each transition, and the
starving devices deliver only the mean current.

## 2. Run

Probe as in attempt 1 (fit supply deck of 1fa520e at each corner, extracted
ring edited, band 0, 30 ns of settling). Supply sensitivity from vddr 45 mV
above and below nominal, at a fixed diode current.

## 3. Results

The first table gives the margins at ss.

| Rail capacitor | Diode current | Frequency | Header Vds, Vdsat (mV) | Footer Vds, Vdsat (mV) |
|----------------|---------------|-----------|------------------------|------------------------|
| 2 pF           | 11.5 µA       | 758.6 MHz | 129.2, 111.2           | 170.2, 92.9            |
| 4 pF           | 12 µA         | 792.8 MHz | 124.7, 113.2           | 159.7, 94.3            |
| 4 pF           | 15 µA         | 873.3 MHz | 104.9, 121.7           | 118.6, 100.9           |

The second table gives the supply sensitivity with 2 pF.

| Corner | Diode current | Frequency | Supply sensitivity |
|--------|---------------|-----------|--------------------|
| tt     | 8.5 µA        | 661.8 MHz | 0.015              |
| ss     | 11.5 µA       | 758.6 MHz | 0.42               |
| ff     | 7.5 µA        | 595.5 MHz | 0.004              |

Decoupled rails take the supply sensitivity under 0.3 wherever the
devices are saturated, and ring and vtoi power at ss stays near 1.4 mW
against 1.805 mW today. At ss the standard inverters still need too much of
the supply, so the header margin stays near zero at 800 MHz.
