# Charge-pump loop for the resized ring

## 1. Design

The resized ring raised Kvco at 800 MHz by 1.2 to 1.8 times (ring bench),
and the plan's loop (the architecture, Section 3) then fell to 49.6 degrees
of phase margin at ss. The loop is designed again with a smaller pump unit, a larger C1 and
a smaller C2. R keeps its single res_high_po unit, which is also the unit of
the bias cell's reference resistor, so Icp R still tracks over the corners.
The values are given below.

| Part                       | Plan                 | This design               |
|----------------------------|----------------------|---------------------------|
| Pump unit current          | 5 µA                 | 3.33 µA                   |
| Icp at N = 6, 7, 8         | 30, 35, 40 µA        | 20.0, 23.3, 26.7 µA       |
| R                          | 13.2 kΩ, one unit    | 13.2 kΩ, one unit         |
| C1                         | 27.6 pF, 16 units    | 34.6 pF, 20 units         |
| C2                         | 1.38 pF              | 0.86 pF                   |
| C1/C2                      | 20                   | 40                        |
| Zero                       | 437 kHz              | 348 kHz                   |
| Third pole                 | 9.2 MHz              | 14.3 MHz                  |
| MIM area of the filter     | 14,310 µm²           | 17,460 µm²                |

The pump's reference mirror (MB1) takes the bias cell's 10 µA sink with
three units instead of two, so every output unit carries 3.33 µA. The
replica amplifier's two tails (MA3, MA8) grow from four to six units, which
keeps them at 20 µA. C1 is 20 units of the 29.2 µm MIM square. C2 is one
20.2 µm square of 0.83 pF, which with the wire estimate and the preset
switches makes 0.86 pF.

## 2. Loop arithmetic

The phase margin and crossover below come from model/analysis.py
(phase_margin_deg, the model bench's small-signal loop with the measured
pump gain and half a reference period of delay) on the parameter sets of
the fit bench at each corner. The fit ran on the bare schematic of the ring
resize of attempt 1 with the plan's loop (`signoff sim
signoff/injclock.toml fit --corner C`, runs fit_tt, fit_ss and fit_ff).
The pump's gain in those fits is 48.6 to 49.9 µA, 1.22 to 1.25 times Icp.

| Corner | Kvco at N = 6, 7, 8 (MHz/V) | Margin at N = 6, 7, 8 (deg) | Crossover at N = 6, 7, 8 (MHz) |
|--------|-----------------------------|-----------------------------|--------------------------------|
| tt     | 255.3, 293.1, 344.4         | 58.21, 56.29, 53.58         | 2.99, 3.38, 3.89               |
| ss     | 222.2, 259.5, 294.9         | 55.02, 52.21, 49.64         | 3.00, 3.42, 3.80               |
| ff     | 188.3, 226.5, 324.4         | 60.83, 60.92, 58.94         | 2.01, 2.37, 3.30               |

The loop gain of the nine cases (three corners, three ratios) spreads by
1.8 times, from ff at N = 6 (slowest bands, lowest Kvco) to tt at N = 8.
Icp scales with N, so Kvco alone sets the loop gain of each ratio. A lower
loop gain alone moves the worst case from ss at N = 8 to ff at N = 6, whose
zero lies highest because R and C1 are both low there. The window of the
plan's C1/C2 of 20 is too narrow for that spread, so C1/C2 is widened as
well. The candidates are compared in the table below, with the worst margin
of the nine cases at the fitted Kvco and with every Kvco scaled by 0.8 to
1.2 and by 0.7 to 1.3, which stands for the extracted ring.

| Candidate                                   | Worst margin (deg) | Kvco x0.8 to 1.2 | Kvco x0.7 to 1.3 | Crossovers (MHz) | MIM area (µm²) |
|---------------------------------------------|--------------------|------------------|------------------|------------------|----------------|
| Plan's loop                                 | 49.64              | 45.64            | 43.79            | 2.01 to 3.89     | 14,310         |
| Unit 2.5 µA                                 | 54.89              | 51.64            | 49.52            | 1.10 to 2.09     | 14,310         |
| R halved, C1 and C2 doubled                 | 54.89              | 51.64            | 49.52            | 1.10 to 2.09     | 28,620         |
| C2 halved                                   | 60.68              | 57.15            | 55.41            | 2.07 to 4.22     | 13,980         |
| C2 at 0.35 pF                               | 68.10              | 65.85            | 64.35            | 2.10 to 4.42     | 13,810         |
| Unit 2.5 µA, C1 41.4 pF, C2 1.04 pF         | 64.12              | 61.25            | 59.26            | 1.06 to 2.16     | 21,000         |
| Unit 3.33 µA, C1 34.6 pF, C2 0.86 pF        | 64.82              | 62.20            | 60.53            | 1.40 to 2.86     | 17,460         |

Halving R with C1 and C2 doubled gives the same loop as halving the pump
unit, at twice the area. C2 alone would hold the margin best, but it puts
the crossover at 4.4 MHz (a 23rd of the reference) and leaves the third pole
at 34 MHz. The last row is the design. Its worst cases at the fitted Kvco
are ff at N = 6 (low end of the loop gain) and ss at N = 8 (high end) within
0.1 degree of each other, so the margin is centred, and its crossovers
stay within 1.4 to 2.9 MHz around the plan's 2 MHz. With a unit of 2.5 µA
the loop needs 24 units of C1 for the same margin and settles about 1.6
times slower after the 45 degree step (3.6 to 4.9 µs against 2.3 to 3.0 µs,
model/analysis.py on the fitted sets with the candidate's values), which
also brings relock at ss to 7.73 µs against 8.

## 3. Model figures

The model bench ran with the new loop on the bare schematic of the ring
resize of attempt 1 (`signoff sim signoff/injclock.toml model --corner C
--out build/model_C`). Every row of the model holds, as given below.

| Figure                          | tt     | ss     | ff     | Limit       |
|---------------------------------|--------|--------|--------|-------------|
| phase_margin_deg (worst N)      | 66.75  | 64.69  | 64.73  | at least 55 |
| worst N                         | 8      | 8      | 6      |             |
| crossover at N = 6, 7, 8 (MHz)  | 2.11, 2.41, 2.81 | 2.22, 2.57, 2.89 | 1.39, 1.65, 2.30 | |
| relock_us                       | 6.81   | 7.25   | 6.62   | at most 8   |
| jitter_estimate_ps              | 5.109  |        |        | at most 8   |
| lock_time_us                    | 9.71   | 9.82   | 9.48   |             |
| fitted Icp, pump gain (µA)      | 26.60, 32.10 | 26.57, 33.70 | 26.65, 32.38 | |
| cpu_s                           | 389.4  | 318.9  | 369.0  |             |

The jitter estimate of 5.109 ps is 4.997 ps from the vtoi, 0.862 ps from
pulse_gen, 0.343 ps from the ring's own devices, 0.362 ps from the
reference, 0.312 ps from the pump and 0.186 ps from the filter. Against the
sign-off run's 2.655 ps, the vtoi's share has doubled, with Kvco 1.5 times
higher and the injection's per-pulse correction β down from 1.01 to 0.72
on the resized ring.

The ring was resized again (attempt 3) while this loop was designed. The
fit bench on its bare schematic with the new loop (runs bfit3_tt, bfit3_ss
and bfit3_ff) gives the margins below from model/analysis.py.

| Corner | Kvco at N = 6, 7, 8 (MHz/V) | Margin at N = 6, 7, 8 (deg) | Crossover at N = 6, 7, 8 (MHz) |
|--------|-----------------------------|-----------------------------|--------------------------------|
| tt     | 242.5, 266.1, 320.6         | 68.48, 68.18, 67.11         | 2.06, 2.25, 2.69               |
| ss     | 219.4, 245.9, 286.2         | 67.76, 66.76, 65.06         | 2.19, 2.44, 2.82               |
| ff     | 187.2, 217.4, 337.2         | 64.67, 65.95, 67.51         | 1.38, 1.58, 2.39               |

With every Kvco of these sets scaled by 0.8 to 1.2 the worst margin is
62.13 degrees, and by 0.7 to 1.3 it is 60.30 degrees (ff at N = 6 in both).

## 4. Extracted ring

The drawn ring of the resize of attempt 3, with inj on its own short leg,
replaced the ring's schematic in every bench through its layout key. The
model bench ran at each corner on the extracted ring (`signoff sim
signoff/injclock.toml model --corner C`, runs xmodel_ss and xmodel_ff, and
xmodel2_tt after the noise decks were mended, note "Jitter estimate not
measured on the extracted ring"). Every model row holds, and the loop needs
no change.

| Figure                          | tt             | ss             | ff             | Limit       |
|---------------------------------|----------------|----------------|----------------|-------------|
| Kvco at N = 6, 7, 8 (MHz/V)     | 244.4, 291.3, 330.9 | 207.6, 232.5, 280.1 | 282.3, 215.1, 381.6 | |
| band at N = 8                   | 6              | 0              | 15             |             |
| phase_margin_deg (worst N)      | 67.04          | 65.12          | 65.62          | at least 55 |
| worst N                         | 8              | 8              | 7              |             |
| crossover at N = 6, 7, 8 (MHz)  | 2.04, 2.41, 2.72 | 2.12, 2.35, 2.80 | 1.96, 1.52, 2.61 | |
| relock_us                       | 6.87           | 7.20           | 6.58           | at most 8   |
| lock_time_us                    | 9.62           | 10.26          | 9.63           |             |
| settling after 45 degrees (µs)  | 2.24           | 2.26           | 2.36           |             |
| fitted pump gain (µA)           | 32.34          | 34.30          | 31.34          |             |
| jitter_estimate_ps              | 4.154          |                |                | at most 8   |
| cpu_s                           | 330.7          | 587.3          | 639.8          |             |

At N = 8 Kvco on the extracted ring lies within 0.98 to 1.13 times that of
the bare schematic of the same resize. Over all nine cases the ratio is 0.95
to 1.51, and the one case outside the design's 0.7 to 1.3 is ff at N = 6,
where the higher Kvco lifts the case of the lowest loop gain. At ss the loop
locks at 800 MHz in band 0, the fastest band.

The settling times come from model/analysis.py on each run's fitted set.
The ss and ff runs simulated the extracted ring finger by finger, before the
benches merged its parallel fingers (note "Extracted ring: one device a
finger").

## 5. Caveats

The fit drives the pump from an ideal 10 µA bias current at every corner,
while the bias cell's ibias_cp follows the resistor: 10.12 µA at tt, 8.27 µA
at ss and 12.56 µA at ff (`signoff sim signoff/injclock.toml bias --corner
C`, schematic). The transistor loop's Icp is therefore 0.83 times the
model's at ss and 1.26 times at ff, which moves both worst cases of the
model toward the centre.

Since commit dd6a3a8 the fit's pump decks take their bias from the bias
cell as the clock does, so the model's Icp is the clock's at every corner
(27.19, 22.18 and 33.75 µA at N = 8 at tt, ss and ff in the loop bench's
fit at that commit, note "Pump equilibrium, attempt 3"), and the ratios
above no longer apply to the model.
