# Phase spacing, attempt 6: worst 6.528 degrees over 20 samples on the redrawn ring, standard switch

## 1. Change

From attempt 5 (commit 169b665), the ring was redrawn with every matched
device of the four stages at one orientation (note "Ring layout with every
device at one orientation"), which lengthens the eight links from 3.8 to
13.2 um and adds about 2.5 fF to each p node and 0.8 fF to each n node. The
injection switch and its three dummies stayed on the kit's standard nfet,
3 um as three 1.0 um fingers, and pulse_gen stayed as in attempt 5. The
bench is that of attempt 5: seeds at the loop's band, trimmed to 0.02 % on
the settled ring, merged fingers with mult.

## 2. Runs

At commit 08afbe5, after `make netlist layout`, extracted ring:

- `signoff run signoff/ring.toml --only drc,lvs`: DRC zero, LVS match
- `signoff sim signoff/injclock.toml ring_inj --corner tt -j 4 --out build/sim/seeds20`
- `signoff sim signoff/injclock.toml loop --corner C --out build/sim/loop_C` for C = tt, ss and ff, the three at once with the seeds

## 3. Results

Every sample locked (799.98 to 800.01 MHz) within four to seven reference
cycles, every seed came within -0.0154 to +0.0033 % of 800 MHz before
injection with no fine trim, and every pulse held the loop's crossing
(pulsed_phase 4). The row's figure ranged from 1.525 to 6.528 degrees, with
1 of 20 over the limit of 5 degrees (sample 7). The sign-off's summary over
the 20 seeds gave:

| Figure                          | Range over the seeds |
|---------------------------------|----------------------|
| spacing_error_deg (the row)     | 1.525 to 6.528       |
| adjacent_error_deg              | 1.863 to 5.99        |
| mean_error_deg                  | 1.171 to 5.054       |
| static_worst_ps                 | 2.33 to 11.32        |
| pulse_shift_worst_ps            | 7.83 to 14.3         |
| quiet_shift_worst_ps            | 0.02 to 0.26         |
| cpu_s                           | 81.8 to 170          |

The per-phase tables of the seeds were not kept (the run folder was lost
with the machine), so the spread per phase of this attempt is not given.

The loop bench on this ring gave the figures below.

| Figure                    | tt                    | ss                        | ff                    |
|---------------------------|-----------------------|---------------------------|-----------------------|
| lock error (ps)           | 10.97                 | 18.36                     | 10.25                 |
| spur (dBc)                | -44.35                | -45.73                    | -52.97                |
| power (mW)                | 4.959                 | 3.926                     | 6.116                 |
| pump drift (ps)           | 0.42                  | 0.02                      | 5.22                  |
| settle agreement (%)      | 52.27                 | above 20.33 (not settled) | 38.95                 |

## 4. Reading

The worst seed, as in attempt 5, is set by the pulse's own cycle: the
pulse moved the loop's crossing by 7.8 to 14.3 ps over the seeds, while no
phase moved by more than 0.26 ps in the other cycles. With the standard
switch the pulse must outlast a stage delay to reach its lock range (note
"Injection switch, attempt 1"), so this switch can't cut that shift. The
design instead takes the low-threshold switch (attempt 7).
