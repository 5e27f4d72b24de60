# Phase spacing, attempt 5: worst 5.756 degrees over 20 samples

## 1. Run

Run: `signoff sim signoff/injclock.toml ring_inj --corner tt -j 3 --out
build/sim/seeds20` at commit 169b665, after `make netlist layout`, on the
extracted ring of that commit (injection switch 3 µm). The bench changed in
four ways.

1. Merged fingers carry mult = m (note "Merged fingers carrying one
   finger's mismatch"), so the seeds carry the kit's mismatch and no more.
2. The band search is the logic's: five binary steps from band 16 at 0.9 V,
   then one test at 0.7 V that takes the next slower band if the ring is
   still fast. The short runs that it reads stand about 0.45 % above the
   settled ring at the fine step, and the target of every decision is raised
   by as much.
3. vctrl is trimmed without injection at the coarse step (25 ps) on the
   settled ring, read from 30 ns on, against the target over the ratio of
   the fine to the coarse step, which a short fine run gives for each seed
   (1.0021 to 1.0022). The injected run then starts free at the fine step
   (10 ps), reads the ring from 33 to 41 ns, trims it again there if it lies
   more than 0.02 % off (at most twice), and otherwise fails the seed. The
   detuning below is that fine-step reading, the last before injection.
4. The first reference edge moved from 16 to 13 ns, so that every pulse
   holds the crossing that the loop holds (note "Phase spacing read on the
   loop's other crossing"). The bench prints the phase whose edge follows
   the pulse and fails a seed on the other crossing.

## 2. Results

Every sample locked (799.98 to 800.02 MHz) and settled within four to six
reference cycles, and every pulse held the loop's crossing (pulsed_phase 4).
The error ranged from 1.639 to 5.756 degrees, and 1 of 20 exceeded the
limit of 5 degrees (sample 7, 5.756 degrees). The nominal deck (`--samples
0`, commit 35e4e3d, same decks) chose band 6 at 0.8113 V, 0.0042 % slow,
and read 2.972 degrees. Attempt 4 read 9.24 degrees worst with 4 of 20 over
the limit, and the sign-off run of 57e7ce5 10.43 degrees.

The table gives each seed's band, its vctrl and detuning at injection, the
trims it took, the row's figure, the two figures printed beside it (worst
adjacent spacing, and worst edge against the mean of the eight phases), the
largest static offset behind clk0, the largest pulse-cycle shift and the
bench's CPU time.

| Seed | Band | vctrl (V) | Detuning (%) | Trims (coarse, fine) | Spacing (deg) | Adjacent (deg) | Against mean (deg) | Static (ps) | Pulse cycle (ps) | CPU (s) |
|------|------|-----------|--------------|----------------------|---------------|----------------|--------------------|-------------|------------------|---------|
| 1    | 7    | 0.84249   | -0.0121      | 1, 0                 | 2.255         | 4.110          | 2.463              | 7.70        | 11.49            | 78.5    |
| 2    | 7    | 0.87078   | +0.0040      | 0, 0                 | 2.476         | 3.256          | 2.121              | 5.74        | 10.36            | 83.9    |
| 3    | 7    | 0.87190   | -0.0029      | 1, 1                 | 3.935         | 2.996          | 2.684              | 4.50        | 9.23             | 84.0    |
| 4    | 7    | 0.87169   | -0.0035      | 1, 1                 | 3.764         | 2.521          | 2.514              | 6.21        | 8.07             | 117.4   |
| 5    | 7    | 0.88484   | -0.0095      | 1, 0                 | 1.816         | 1.482          | 1.393              | 6.30        | 9.33             | 100.7   |
| 6    | 6    | 0.88358   | -0.0135      | 0, 0                 | 2.449         | 3.311          | 1.760              | 6.32        | 10.58            | 106.2   |
| 7    | 6    | 0.81329   | -0.0038      | 3, 0                 | 5.756         | 5.456          | 4.721              | 3.82        | 16.17            | 115.9   |
| 8    | 6    | 0.83116   | -0.0066      | 4, 0                 | 2.920         | 3.680          | 2.090              | 10.05       | 9.82             | 117.3   |
| 9    | 7    | 0.86219   | -0.0089      | 1, 0                 | 1.923         | 2.094          | 1.226              | 6.67        | 9.78             | 107.7   |
| 10   | 7    | 0.80478   | -0.0097      | 3, 0                 | 3.228         | 3.406          | 2.391              | 4.12        | 9.93             | 80.8    |
| 11   | 6    | 0.81569   | +0.0040      | 2, 0                 | 2.729         | 2.238          | 2.119              | 3.04        | 9.06             | 74.9    |
| 12   | 7    | 0.89130   | -0.0059      | 3, 0                 | 2.425         | 4.414          | 2.266              | 8.28        | 11.89            | 84.9    |
| 13   | 6    | 0.88715   | -0.0129      | 1, 0                 | 2.986         | 3.370          | 2.836              | 7.40        | 10.97            | 78.8    |
| 14   | 7    | 0.83824   | -0.0061      | 3, 0                 | 2.476         | 2.671          | 1.503              | 8.59        | 9.91             | 89.1    |
| 15   | 6    | 0.85382   | +0.0005      | 3, 0                 | 3.920         | 3.768          | 2.828              | 6.30        | 11.99            | 96.2    |
| 16   | 5    | 0.84694   | -0.0108      | 4, 0                 | 4.399         | 2.964          | 2.893              | 6.69        | 11.52            | 87.3    |
| 17   | 6    | 0.88880   | +0.0018      | 3, 0                 | 1.919         | 2.884          | 2.147              | 3.92        | 10.58            | 102.2   |
| 18   | 7    | 0.79190   | -0.0124      | 1, 0                 | 2.754         | 3.057          | 1.934              | 4.42        | 11.34            | 87.9    |
| 19   | 6    | 0.82067   | -0.0109      | 1, 0                 | 1.639         | 3.128          | 1.857              | 5.57        | 10.43            | 103.1   |
| 20   | 6    | 0.89777   | +0.0012      | 3, 0                 | 2.734         | 4.959          | 3.070              | 7.58        | 11.71            | 103.4   |

Every seed came within -0.0135 to +0.0040 % of 800 MHz at the fine step
before injection, so a pulse corrects at most 1.4 ps of drift. The seeds
took bands 5 (1), 6 (9) and 7 (10). At nominal, band 7 read 800.46 MHz on
the search's short run at 0.9 V against the raised target of 803.6 MHz, so
about half the seeds fall on either side of that decision.

## 3. Parts of the worst seed

Sample 7 holds no large static offset. Its worst edge is clk4 in the
pulse's cycle, 16.17 ps early against its median and 19.99 ps against its
45-degree step. The table gives each phase's offset behind clk0, as the
bench prints it.

| Phase | Static (ps) | Pulse cycle shift (ps) | Shift in other cycles (ps) |
|-------|-------------|------------------------|----------------------------|
| clk0  | 0.00        | 0.00                   | 0.00                       |
| clk1  | 0.09        | 0.04                   | 0.01                       |
| clk2  | 1.72        | 0.01                   | 0.01                       |
| clk3  | -3.13       | 0.11                   | 0.01                       |
| clk4  | -3.82       | 16.17                  | 0.02                       |
| clk5  | -0.10       | 0.96                   | 0.02                       |
| clk6  | -1.12       | 0.90                   | 0.02                       |
| clk7  | -3.46       | 1.02                   | 0.04                       |

Over the 20 seeds the pulse moved clk4 by 8.07 to 16.17 ps (10.85 ps on
the nominal deck) and every other phase by at most 2.34 ps, and no phase
moved by more than 0.26 ps outside the pulse's cycles. The pulse-cycle
shift of clk4, not the static spread, now sets the row's worst seeds.

## 4. Spread per phase

The static offsets printed by the 20 seeds give the standard deviation of
each phase over the seeds, behind clk0 as the row takes them and against
the mean of the eight phases of each seed.

| Phase | σ behind clk0 (ps) | σ against the mean (ps) |
|-------|--------------------|-------------------------|
| clk0  | 0                  | 2.65                    |
| clk1  | 2.70               | 2.30                    |
| clk2  | 3.38               | 2.31                    |
| clk3  | 4.59               | 2.41                    |
| clk4  | 4.18               | 2.04                    |
| clk5  | 4.18               | 1.99                    |
| clk6  | 3.87               | 2.17                    |
| clk7  | 3.24               | 2.80                    |

Pooled over the phases, σ is 3.78 ps behind clk0, and 2.51 ps per phase
against the mean (scaled by the square root of 8/7 for the mean's own share),
against the 2.7 ps that the random share of the budget allows. The worst
static offset of a seed came to 10.05 ps (sample 8), 2.9 degrees.

## 5. CPU time

The 20 seeds took 1900.2 s of CPU by the bench's own cpu_s (74.9 to 117.4 s
each), with two loop benches of other work running on the machine. The
same decks at commit 35e4e3d (`--out build/sim/seeds20`, since replaced)
gave the same figures to the last digit in 1713.4 s (71.9 to 99.8 s each).
At 1.08 CPU minutes to the review minute that is 26.4 to 29.3 review
minutes against the 28 of the budget. A timed scratch run of sample 2 on
the bench before the reference moved (injection at 46 ns) spent, by
ngspice's elapsed time, about 10 s on the band search and the first vctrl,
5 s on the ratio run, 13 s on the coarse trim, 33 s on the fine free start
and 35 s on six injected cycles. The fine free start is the price of
reading the settled ring at the fine step. Seeds that needed three or four coarse trims took
about 10 s more, because a trim of 0.5 % is read 10 ns after its step,
before the ring has followed it fully, and the next trim overshoots.
