# Phase spacing, attempt 3: worst 9.1 degrees over 20 samples

Run: `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 20 -j 4`,
schematic, with the same bench as attempts 1 and 2.

The input inverter of the phase buffer went from 0.8/2.2 µm to 4.4/2.0 µm, so
that its threshold sits near mid-supply again and the injection step on n0 no
longer crosses it early. The tap went to 0.42/0.42 µm to limit the load on
the ring. The output inverter (13/3 µm) and the 2 fF wire estimate were kept.
In the scratch deck the rising-edge delay sigma was 1.6 ps over six seeds and
the rise time at ss (10 to 90 %) was 76 ps.

Every sample locked at 800.01 to 800.02 MHz. The error ranged from 1.78 to
9.09 degrees, 11 of 20 exceeded the limit of 5 degrees, and sample 9 (seed 9)
was the worst. A run of the same deck without mismatch, made outside signoff
with the sample header and the mismatch switch off, gave 5.16 degrees.

The table below splits the five worst samples as in attempt 2.

| Sample | Spacing error (deg) | Median offsets only (deg) | Pulse cycle shift (ps) |
|--------|---------------------|---------------------------|------------------------|
| 9      | 9.09                | 3.33                      | 20.0                   |
| 14     | 8.37                | 2.90                      | 19.0                   |
| 1      | 8.22                | 2.50                      | 19.8                   |
| 15     | 7.96                | 1.96                      | 20.8                   |
| 8      | 7.04                | 2.93                      | 17.8                   |

The random share is the same as in attempt 2, at most 3.3 degrees, and no
longer follows the buffer delay sigma. The clk4 edge of the pulse cycle still
moves by 12 to 21 ps over the samples and by 17 ps at nominal, against 3.6 ps
for a weak 2.2/0.8 µm input in the same deck. A large, fast input stage
appears to follow the short step that the injection switch puts on n0. None
of the sizings tried held this term near its 3.5 ps share while also meeting
the rise time and the ring's load limit, because the weak input that filters
the step gave a 4.7 ps delay sigma and a 99 ps rise time at ss. With this sizing the ring bench gave high_mhz = 905.9 MHz at
ss, below the 960 MHz margin, and buffer_ma = 1.122 mA at tt (2.02 mW). The
figures come from the schematic.
