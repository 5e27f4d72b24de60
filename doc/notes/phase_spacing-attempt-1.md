# Phase spacing, attempt 1: worst 12.3 degrees over 20 samples

Run: `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 20`,
schematic, ring with vtoi, bias, eight phase buffers with sampler loads, the
real divider on tap 0, and pulse_gen at code 64 injecting at 100 MHz.

Every sample locked at 800.01 MHz. The nominal run gave 2.1 degrees. Over
the samples the error ranged from 2.9 to 12.3 degrees (sample 1), and 8 of
20 exceeded the limit of 5 degrees. The ring nodes of sample 1 lie within
4 ps of their ideal spacing, while the phase buffer delays (about 185 ps)
spread over 27 ps, so the random error is in the buffers' small first stage
(1.2/0.15 and 0.6/0.15 um). The injection pulse adds 6.4 ps on clk4 in the
pulse cycle at nominal. The note on phase spacing lost in the phase buffers has the details.
