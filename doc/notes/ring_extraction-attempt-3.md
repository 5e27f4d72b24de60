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
of stage 1 at tt (measured as in attempt 1) is 40.95 fF in band 0 and
179.15 fF in band 31, so the allowance is 20.5 fF in band 0 and 35.8 fF in
band 31 at every corner.

## 2. First check

Scratch decks of the ring bench's circuit at ss (schematic, no allowance)
gave the figures below.

| Case               | Attempt 2 (MHz) | Attempt 3 (MHz) |
|--------------------|-----------------|-----------------|
| band 0 at 1.3 V    | 1333.2          | 1334.2          |
| band 1 at 1.3 V    | 1229.8          | 1240.9          |
| band 0 at 0.5 V    |                 | 1115.2          |
| band 1 at 0.5 V    |                 | 1028.5          |
| band 31 at 0.5 V   | 244.2           | 268.6           |
| band 31 at 1.3 V   |                 | 341.8           |

The first band step at ss falls to 7.52 % at 1.3 V and 8.43 % at 0.5 V,
against 8.40 % and 9.50 % in attempt 2, and the slowest band at ss rises by
10 %.
