# Phase spacing, attempt 2: worst 11.9 degrees over 20 samples

Run: `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 20 -j 4`,
schematic, with the same bench as attempt 1.

The phase buffer was resized for a smaller random delay spread and a faster
output. The input inverter went from 1.2/0.6 µm to 0.8/2.2 µm, skewed toward
the NMOS that sets the rising clk edge. The output inverter went from 5/2.5 µm
to 13/3 µm (two 6.5 µm PMOS fingers), the tap from 1.2/0.6 µm to 0.84/0.42 µm,
and a 2 fF wire estimate was added on the internal node. In a scratch deck of
the free-running ring with mismatch, the sigma of the rising-edge buffer delay
fell from 5.9 ps to 1.4 ps over six seeds, and the rise time at ss (10 to 90 %)
was 77 ps against 168 ps.

Every sample locked at 800.01 MHz, but all 20 failed. The error ranged from
4.32 to 11.92 degrees, and the worst was sample 9 (seed 9). The nominal
figure for this sizing was not run.

The table below splits each sample's figure into the median offset of the
phases (the random share) and the largest shift of one edge in the pulse
cycle, for the five worst samples.

| Sample | Spacing error (deg) | Median offsets only (deg) | Pulse cycle shift (ps) |
|--------|---------------------|---------------------------|------------------------|
| 9      | 11.92               | 3.29                      | 30.0                   |
| 14     | 10.92               | 2.74                      | 28.4                   |
| 1      | 10.72               | 2.51                      | 28.5                   |
| 15     | 10.70               | 1.91                      | 30.5                   |
| 8      | 9.89                | 2.84                      | 28.1                   |

The random share fell about threefold from attempt 1 (sample 1 went from
8.3 to 2.5 degrees), but the low input threshold let the injection step on n0
fire buffer 4 early in the pulse cycle. Details are in
`phase_buffer-pulse-threshold.md`. The figures come from the schematic.
