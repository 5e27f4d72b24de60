# Phase spacing lost in the phase buffers

## 1. Failure

The ring_inj bench was run by signoff on the 20 mismatch samples at the typical corner. Every sample locked at 800.01 MHz, but spacing_error_deg ranged from 2.9 to 12.3 degrees and 8 of the 20 samples exceeded the 5 degree limit. Sample 1 was the worst at 12.3 degrees, followed by samples 14 (11.2), 9 (9.8) and 15 (9.4). The nominal run gave 2.1 degrees.

## 2. Cause

Sample 1 was run again with the ring nodes saved. The table below gives, for each phase, the median offset of its ring node crossing at mid-supply from the ideal 45 degree step behind p0, and the median delay of its phase buffer over the measured window.

| Phase | Ring node | Ring offset (ps) | Buffer delay (ps) | Output offset (ps) |
|-------|-----------|------------------|-------------------|--------------------|
| 0     | p0        | 0.00             | 198.2             | 0.0                |
| 1     | n1        | 1.31             | 182.1             | -14.9              |
| 2     | p2        | -0.57            | 184.9             | -13.9              |
| 3     | n3        | 1.17             | 177.1             | -20.0              |
| 4     | n0        | -1.48            | 170.8             | -28.9              |
| 5     | p1        | 2.54             | 182.9             | -12.8              |
| 6     | n2        | 1.62             | 191.9             | -4.7               |
| 7     | p3        | 2.44             | 191.8             | -4.0               |

The ring nodes stay within 4 ps of their ideal spacing, while the buffer delays of about 185 ps spread over 27 ps. The spacing error is therefore set by the phase buffers, whose first inverter (1.2/0.15 and 0.6/0.15 um) is small and slow.

The injection pulse adds a second, smaller term. The pulse coincides with the crossing at which n0 rises, so the switch across stage 0 shorts p0 and n0 during that edge. In the nominal run the clk4 edge of the pulse cycle arrives 7.3 ps ahead of its ideal position, 6.4 ps ahead of where it lies in the other cycles, while the other edges of that cycle move by less than 1 ps. In the worst samples this edge lies 8 to 14 ps off its position in the other cycles.

## 3. Consequence

The random share of the budget is 3 degrees (10.4 ps) for the worst of the 20 samples, and the pulse share is 1 degree (3.5 ps). The buffer delay spread must shrink by about a factor of three, for example through larger input devices or a shorter first stage delay, before the phase_spacing row can pass. The pulse term also exceeds its share at the nominal corner.
