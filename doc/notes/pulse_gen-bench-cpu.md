# pulse_gen: CPU time of the bench

The pulse_gen bench stands behind the code_step row at every corner, and it
shares 5 minutes of CPU for three corners with the pfd bench (the
architecture, Section 6). It cost 250 s at tt, because it swept all 128 codes
with one transient each (about 1.7 s a code) and ran seven reference edges
for the code step. Including only the kit cells that the bench names, in
place of the whole standard-cell netlist, saved no measurable time, because
the time goes into the transients.

## 1. Change

The sweep now simulates 12 codes: 0 and 1, 31 and 32, 62 to 65, 95 and 96,
126 and 127. Those are both ends of the range, the carries of the two upper
bits, and the first step above each carry. In the full sweep at tt the step
falls smoothly from the bottom to the top of each half of the range, so its
largest value lies at 64 to 65 (or 0 to 1) and its smallest at the 63 to 64
carry, which was the outlier before the stage receivers were fixed. The
lsb_max_ps and lsb_min_ps figures cover only the sampled pairs.

The code step run now has five reference edges instead of seven. The code
moves from 64 to 63 while the second edge is in the line and back while the
fourth is, so both directions of a change during an edge are still checked.
pg_ua is averaged over the first cycle, which has no code change in it.

## 2. Runs

Both runs are `signoff sim signoff/injclock.toml pulse_gen --corner tt`, on
the schematic.

| Figure       | 128 codes, 7 edges | 12 codes, 5 edges |
|--------------|--------------------|-------------------|
| delay_min_ns | 1.243              | 1.243             |
| delay_max_ns | 2.603              | 2.603             |
| range_ns     | 1.36               | 1.36              |
| lsb_max_ps   | 11.02              | 11.02             |
| lsb_min_ps   | 10.49              | 10.49             |
| width_ps     | 203.6              | 203.6             |
| swing_pct    | 100.9              | 100.9             |
| pg_ua        | 60.32              | 60.24             |
| code_step_ok | 1                  | 1                 |
| CPU (s)      | 250                | 41.5              |

The CPU of the first run is the user time of signoff and ngspice, and that of
the second is the bench's own cpu_s (ngspice only). The sweep of 12 codes
took about 21 s and the code step run about 21 s.

The sampled pairs can miss an extreme step at a corner where the step no
longer falls smoothly within each half of the range. The full sweep was
therefore repeated at the slowest crossing (ss, 1.71 V, -40 C), with the
sweep deck of the crossing run (`build/crossings/pulse_gen/ss_cold`) edited
to all 128 codes and run by ngspice alone (225 s of CPU). Its largest step,
13.37 ps at 64 to 65, and its smallest, 12.62 ps at 126 to 127, both lie on
sampled pairs, and the bench's own run at that crossing printed 13.36 and
12.6 ps. The two runs differ by up to 0.5 ps in the pulse width at code 64
(275.6 against 276.1 ps), although each code starts from its own operating
point. The order of the codes differs between the runs, and the cause of the
difference was not traced.
