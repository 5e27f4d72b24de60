# Phase spacing, attempt 7: worst 5.837 degrees over 20 samples on the redrawn ring, low-threshold switch

## 1. Change

From attempt 6 (redrawn ring, standard switch), the injection switch MI0
and its dummies MD1 to MD3 are the kit's low-threshold nfet
(sky130_fd_pr__nfet_01v8_lvt), 3 um as three 1.0 um fingers, as the ring
is now drawn (note "Ring layout with every device at one orientation").
pulse_gen is unchanged, so the pulse is as long as before (203.6, 255.9
and 169.3 ps at tt, ss and ff on the pulse_gen bench of attempt 1's note,
with the earlier 4 um standard load). The shorter pulse that the stronger
switch allows did not hold a 1 % lock range at ss with a 3 um switch, and
the wider switches that held it cost the ring's top band (notes "Injection
switch, attempt 1" to "attempt 5").

## 2. Runs

At commit 7b60dbe, after `make deps netlist layout`, extracted ring, with
two loop benches running beside it:

- `signoff sim signoff/injclock.toml ring_inj --corner tt -j 4 --out build/sim/seeds20`
- `signoff sim signoff/injclock.toml loop --corner C --out build/sim/loop_C` for C = tt and ff; ss ran on the same commit in the session before
- the nominal deck, `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 0`, at commit a375db3 (the same ring, with the per-phase figures added to the bench's print)

## 3. Results

Every sample locked (799.98 to 800.00 MHz) within four or five reference
cycles, every seed came within -0.0176 to +0.0109 % of 800 MHz before
injection, and every pulse held the loop's crossing (pulsed_phase 4). The
row's figure ranged from 2.441 to 5.837 degrees, and 6 of 20 exceeded the
limit of 5 degrees (worst sample 13). The nominal deck read 4.071 degrees,
with a pulse-cycle shift of 13.42 ps.

| Seed | Band | vctrl (V) | Detuning (%) | Trims (coarse, fine) | Spacing (deg) | Adjacent (deg) | Against mean (deg) | Static (ps) | Pulse cycle (ps) | CPU (s) |
|------|------|-----------|--------------|----------------------|---------------|----------------|--------------------|-------------|------------------|---------|
| 1    | 6    | 0.81205   | +0.0006      | 1, 1                 | 5.821         | 3.728          | 4.177              | 8.39        | 11.82            | 247.6   |
| 2    | 6    | 0.81817   | -0.0139      | 1, 0                 | 4.010         | 3.905          | 3.310              | 3.29        | 14.17            | 232.3   |
| 3    | 6    | 0.81815   | +0.0000      | 3, 0                 | 2.441         | 2.664          | 1.491              | 8.47        | 10.22            | 241.8   |
| 4    | 6    | 0.83373   | -0.0111      | 1, 0                 | 2.764         | 2.496          | 1.992              | 3.10        | 12.54            | 221.2   |
| 5    | 6    | 0.83425   | -0.0059      | 1, 0                 | 3.787         | 4.558          | 3.275              | 3.65        | 12.37            | 241.1   |
| 6    | 5    | 0.83192   | -0.0064      | 4, 0                 | 4.862         | 6.491          | 4.482              | 6.62        | 15.71            | 254.9   |
| 7    | 6    | 0.83371   | -0.0159      | 1, 0                 | 5.726         | 4.979          | 4.458              | 4.58        | 15.30            | 224.2   |
| 8    | 6    | 0.89698   | -0.0114      | 1, 0                 | 4.245         | 5.656          | 4.580              | 7.95        | 15.58            | 218.4   |
| 9    | 6    | 0.83271   | -0.0106      | 1, 0                 | 5.723         | 5.685          | 4.571              | 3.75        | 16.13            | 226.2   |
| 10   | 7    | 0.87818   | -0.0054      | 3, 0                 | 2.564         | 3.341          | 2.021              | 3.72        | 12.29            | 239.5   |
| 11   | 6    | 0.85820   | -0.0045      | 1, 0                 | 3.557         | 4.505          | 3.430              | 4.47        | 13.52            | 221.0   |
| 12   | 6    | 0.82549   | -0.0176      | 1, 0                 | 4.634         | 4.041          | 3.667              | 4.62        | 13.50            | 213.1   |
| 13   | 5    | 0.82659   | +0.0025      | 2, 0                 | 5.837         | 5.494          | 5.112              | 3.75        | 16.57            | 253.2   |
| 14   | 6    | 0.78853   | -0.0089      | 1, 0                 | 2.469         | 2.700          | 2.182              | 4.47        | 11.06            | 223.5   |
| 15   | 5    | 0.80197   | +0.0109      | 2, 0                 | 5.166         | 4.821          | 4.092              | 4.31        | 13.62            | 246.9   |
| 16   | 5    | 0.88934   | +0.0021      | 3, 0                 | 5.322         | 5.431          | 4.131              | 6.64        | 14.32            | 259.4   |
| 17   | 5    | 0.80248   | -0.0076      | 4, 0                 | 3.732         | 4.983          | 3.397              | 5.76        | 14.79            | 283.9   |
| 18   | 7    | 0.82047   | -0.0134      | 1, 0                 | 2.678         | 4.668          | 2.987              | 8.97        | 14.72            | 258.9   |
| 19   | 6    | 0.86454   | -0.0124      | 1, 0                 | 3.900         | 3.987          | 3.111              | 3.97        | 12.96            | 235.0   |
| 20   | 5    | 0.84987   | -0.0003      | 3, 0                 | 2.679         | 4.425          | 2.707              | 9.29        | 12.37            | 268.5   |

## 4. Parts of the worst seed

Sample 13 holds no large static offset. Its worst edge is clk4 in the
pulse's cycle, which the pulse moved by 16.57 ps.

| Phase | Static (ps) | Pulse cycle shift (ps) | Shift in other cycles (ps) |
|-------|-------------|------------------------|----------------------------|
| clk0  | 0.00        | 0.00                   | 0.00                       |
| clk1  | 3.75        | 0.16                   | 0.00                       |
| clk2  | 0.65        | 0.06                   | 0.01                       |
| clk3  | -1.23       | 0.12                   | 0.01                       |
| clk4  | -3.70       | 16.57                  | 0.02                       |
| clk5  | -1.38       | 0.96                   | 0.02                       |
| clk6  | -1.14       | 0.39                   | 0.05                       |
| clk7  | 1.61        | 0.81                   | 0.03                       |

Over the 20 seeds the pulse moved clk4 by 10.22 to 16.57 ps and every other
phase by at most 2.44 ps, against 8.07 to 16.17 ps with the standard switch
of attempt 5, and no phase moved by more than 0.24 ps outside the pulse's
cycles.

## 5. Spread per phase

From the static offsets printed by the 20 seeds:

| Phase | σ behind clk0 (ps) | σ against the mean (ps) |
|-------|--------------------|-------------------------|
| clk0  | 0                  | 2.36                    |
| clk1  | 3.70               | 2.54                    |
| clk2  | 3.01               | 1.91                    |
| clk3  | 4.11               | 2.32                    |
| clk4  | 4.21               | 2.50                    |
| clk5  | 3.99               | 2.30                    |
| clk6  | 2.75               | 2.16                    |
| clk7  | 2.86               | 2.66                    |

Pooled over the phases, σ is 3.58 ps behind clk0 and 2.57 ps per phase
against the mean (scaled by the square root of 8/7), against the 2.7 ps
that the random share allows on the row's own measure.

## 6. Reading

The low-threshold switch with the long pulse moves the pulse's own crossing
more than the standard switch did (mean 13.7 ps against 11.0 ps in attempt
5), because it conducts through more of the pulse. The worst seeds are set
by that shift: without it, the static spread alone (worst 9.29 ps, 2.7
degrees) would hold the row. The shift falls to 4.0 to 4.6 ps only with a
pulse under a stage delay (notes "Injection switch, attempt 1" and
"attempt 4"), which needs a switch wider than 3 um for a 1 % lock range at
ss, and that switch's capacitance takes the ring's top below its margin on
the redrawn ring (attempt 5 of the switch). So the row waits on a ring with
more drive for the wider switch, which the ring's redesign for current
starving takes up.

The loop bench on this ring (extracted ring, loop at each corner) gave:

| Figure                    | tt                    | ss                          | ff                    |
|---------------------------|-----------------------|-----------------------------|-----------------------|
| locked decks              | 2 (code 82, then 83)  | 1                           | 2 (code 56, then 58)  |
| lock error (ps)           | 13.1                  | 20.66                       | 12.61                 |
| spur (dBc)                | -43.23                | -42.47                      | -48.84                |
| power (mW)                | 4.952                 | 3.918                       | 6.111                 |
| pump drift (ps)           | 2.24                  | 2.64                        | 2.24                  |
| settle agreement (%)      | 100 (run 1.22 us, model 2.44 us) | above 20.26 (not settled) | 92.11 (run 1.90 us, model 3.65 us) |

The seeds took 4,810.6 s of CPU in all (213.1 to 283.9 s each), with the
two loop benches on the machine, and the nominal deck 208 s with one loop
bench beside it. On this machine the reference deck of the Tool notes (Section 6) took
65.8 s of user time (against 26.1 s on the review machine), so the 20
seeds are 31.8 review minutes as run, or about 27.5 at the nominal deck's
208 s a seed, against the 28 of the budget.
