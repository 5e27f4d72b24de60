# Phase spacing, attempt 4: worst 9.24 degrees over 20 samples

Run: `signoff sim signoff/injclock.toml ring_inj --corner tt -j 2 --out
build/seeds` at commit 5b2bbc9, extracted ring, with the bench of the
sign-off run of 57e7ce5.

The injection switch MI0 and its dummies MD1 to MD3 went from 3 to
4.5 um in the schematic and the drawn ring, and pulse_gen kept its width
(Rw 3 um on the three-inverter path, 188 ps at tt and 258 ps at ss). This is
the point of best spacing in the injection sweep that holds a 1 % lock
range at ss. The ring's LVS, DRC and extraction passed
(`signoff run signoff/ring.toml`). The drawn ring of the design keeps the
3 um switch, because the loop bench on the 4.5 um one missed the lock row
at ss (last section).

Every sample locked, at 799.93 to 800.25 MHz, and every one settled within
four to nine reference cycles. The error ranged from 2.18 to 9.24 degrees,
4 of 20 exceeded the limit of 5 degrees (samples 9, 14, 17 and 20), and
sample 14 was the worst. The nominal deck gave 3.616 degrees (the sweep's
point late3_w45). In the sign-off run of 57e7ce5 with the 3 um switch the
worst was 10.43 degrees, 10 of 20 exceeded the limit, sample 8 did not
settle and sample 12 did not lock.

The table below splits the five worst samples as in attempts 2 and 3, read
from each sample's saved clocks.

| Sample | Spacing error (deg) | Median offsets only (ps) | Pulse cycle shift (ps) |
|--------|---------------------|--------------------------|------------------------|
| 14     | 9.24                | 20.3                     | 12.4                   |
| 9      | 6.10                | 8.4                      | 13.0                   |
| 17     | 5.61                | 9.8                      | 10.1                   |
| 20     | 5.04                | 8.3                      | 12.9                   |
| 11     | 4.94                | 6.3                      | 11.6                   |

The pulse cycle shift is 10 to 13 ps in most samples, against the 3.5 ps of
the injection's share, and sample 14 adds a random offset of 20.3 ps on
one phase. The lock range from the fit at ss is 1.092 % (beta 0.938). The
spur is in the last section.

The injected run trims vctrl from the ring read between 11.25 and 15 ns.
Over the samples that read gave 794.84 to 801.38 MHz where the tuning runs
had given 799.5 to 800.5 MHz, so the trim moved the ring by up to 0.64 %
(sample 16), and every sample then locked. A later trim was not made,
because each nanosecond of free start runs at the injected step limit and
10 ns more would lengthen the injected run by about an eighth. The 20 samples
took 57.5 minutes of CPU (139.6 to 217.1 s each).

## Loop bench on the 4.5 um switch

The loop bench ran once at tt and once at ss on the final sources with the
switch and its dummies at 4.5 um in the schematic and the layout script
(`signoff sim signoff/injclock.toml loop --corner tt` and `--corner ss`,
extracted ring, on a scratch branch of commit ee890a4), to see what taking
the switch into the design would move. The table gives its figures against
the sign-off run of 61a9250 with the 3 um switch.

| Figure                       | tt, 3 um   | tt, 4.5 um           | ss, 3 um   | ss, 4.5 um |
|------------------------------|------------|----------------------|------------|------------|
| locked decks                 | 1          | 2 (code 82, then 83) | 1          | 1          |
| lock error (ps)              | 17.09      | 12.70                | 19.26      | 28.66      |
| pump drift (ps)              | 7.42       | 1.73                 | 3.04       | 9.28       |
| spur (dBc)                   | -47.41     | -42.22               | -44.62     | -41.08     |
| power (mW)                   | 4.896      | 4.934                | 3.871      | 3.912      |
| settling, model and run (us) | 2.83, 2.46 | 2.25, 1.05           | 2.59, not settled at 3.25 | 6.11, 6.81 |
| settle agreement (%)         | 15.04      | 114.29               | above 20.31 | 10.28     |

At ss the locked error reads 28.66 ps against the 25 ps of the lock row, so
the 4.5 um switch would break lock_corners there. At tt the first locked
deck missed the pump's equilibrium (-12.53 ps at code 82), and the
settling run settled in less than half the model's time, the model's slow
mode (2.95 us) coming out longer than the run's (2.21 us). At ss the model
put the settling at 6.11 us, more than twice its figure with the 3 um
switch. The switch stays at 3 um until the loop is designed again for the
stronger pulse.
