# Ring resize for extraction, attempt 3

## 1. Design

Attempt 2 left its largest band step at 9.50 % at ss, near the plan's 10 %,
and its slowest band at 244.2 MHz at ss and 215.2 MHz at the ss_cold
crossing. The ring bench measures four periods after a 3 ns start in a
window of 21.4 ns for band 31, so the slowest band at ss_cold kept just over
four periods. The halved band switches had cut the fixed capacitance of
every node, so a unit of 1.45 µm now gave more reach than the targets need.

This attempt changes only the bank unit, from 1.45 x 1.45 µm to
1.35 x 1.35 µm. Every other size is that of attempt 2. The node capacitance
of stage 1 at tt (measured as in attempt 1) is 40.97 fF in band 0 and
169.18 fF in band 31, so the allowance is 20.5 fF in band 0 and 33.8 fF in
band 31 at every corner.

## 2. First check

Scratch decks of the ring bench's circuit at ss (schematic, no allowance)
gave the figures below.

| Case             | Attempt 2 (MHz) | Attempt 3 (MHz) |
|------------------|-----------------|-----------------|
| band 0 at 1.3 V  | 1333.2          | 1334.2          |
| band 1 at 1.3 V  | 1229.8          | 1240.9          |
| band 0 at 0.5 V  |                 | 1115.2          |
| band 1 at 0.5 V  |                 | 1028.5          |
| band 31 at 0.5 V | 244.2           | 268.6           |
| band 31 at 1.3 V |                 | 341.8           |

The first band step at ss falls to 7.52 % at 1.3 V and 8.43 % at 0.5 V,
against 8.40 % and 9.50 % in attempt 2, and the slowest band at ss rises by
10 %.

## 3. Results

The ring bench was run on this schematic with `signoff sim
signoff/injclock.toml ring --corner C --out build/<run>`, and the allowance
decks (20.5 fF in band 0 and 33.8 fF in band 31 on every node) at the same
corners. Every figure comes from the schematic. The table below compares
them with the targets, of which 1320 MHz and the 10 % step hold on the bare
schematic and the others with the allowance.

| Figure                | Target       | tt bare | ss bare | ff bare | tt allowance | ss allowance | ff allowance |
|-----------------------|--------------|---------|---------|---------|--------------|--------------|--------------|
| low_mhz               | 570 (ff)     | 383.0   | 268.6   | 578.7   | 319.6        | 230.1        | 468.1        |
| high_mhz              | 1320 (ss)    | 1697.5  | 1334.2  | 2270.0  | 1214.9       | 964.1        | 1608.1       |
| overlap_pct           | 8            | 14.63   | 11.27   | 18.33   | 18.54        | 14.76        | 22.15        |
| range (high/low)      | 3.4 (ss)     | 4.43    | 4.97    | 3.92    | 3.80         | 4.19         | 3.44         |
| largest band step (%) | 10 (ss bare) |         | 8.44    |         | 6.05         | 6.83         | 5.40         |
| least band span (%)   | 20           |         | 19.64   |         | 24.85        | 22.00        | 27.47        |
| band_800              |              | 12      | 6       | 24      |              |              |              |
| vctrl_800 (V)         |              | 0.812   | 0.731   | 0.858   |              |              |              |
| kvco_mhz_per_v        |              | 299.2   | 300.8   | 382.4   |              |              |              |
| ring_ma               |              | 1.451   | 1.142   | 1.907   |              |              |              |
| buffer_ma             |              | 1.120   | 1.072   | 1.177   |              |              |              |
| cpu_s                 |              | 257.7   | 283.6   | 356.6   |              |              |              |

The band steps and spans of the bare schematic come from an allowance deck
run with no allowance at ss, which repeated the bench's figures exactly. In
every run each band step lowered the frequency at both ends of the control
window.

The targets are met, with the same exception as in attempt 2. The bare ring reaches
1334.2 MHz at ss against 1320, and with the allowance it keeps 964.1 MHz at
ss, 468.1 MHz at ff, at least 14.76 % of overlap and a range of 4.19 at ss.
The largest band step at ss is 8.44 %, under 10 %. The fastest band spans
19.64 % over the control window on the bare schematic at ss, under the
plan's 20 % (the architecture, Section 2), and 22.00 % with the allowance. The lowest
band at ff runs at 578.7 MHz on the bare schematic, inside the
specification's 600 MHz by 3.5 %, the margin of the ring before the resize.

## 4. Cost

The ring and vtoi draw 1.451 mA at 800 MHz at tt (2.61 mW at 1.8 V), against
1.478 mA in attempt 2 and 0.982 mA before the resize. With the sign-off
run's 4.105 mW for the whole clock, the clock at 800 MHz at tt is estimated
at about 5.0 mW, under the specification's 6 mW and above the plan's 4.7 mW.

Kvco at 800 MHz is 299.2 MHz/V at tt, 300.8 at ss and 382.4 at ff, for the
reasons given in attempts 1 and 2. At ss, 800 MHz now falls at 0.731 V in
band 6, lower in the control window than in attempt 2 (0.830 V), where the
vtoi's current is steeper.

The injection switch is still 3/0.15 µm, and its lock range against the
resized ring was not measured. The crossings were run on attempt 2 only.
This is the ring's sizing as committed.
