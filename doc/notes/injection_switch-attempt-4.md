# Injection switch, attempt 4: low-threshold 7 um switch, lock range 1.061 % at ss

## 1. Change

From attempt 2, the injection switch MI0 and its dummies MD1 to MD3 went
from 5 to 7 um, one finger of 7.0 um (a width that the kit bins at
L = 0.15), and pulse_gen kept Rw at 0.5 um, the sizes of attempt 1. The
pulse_gen bench loads inj with the 7 um switch. The ring's DRC and LVS pass
(`signoff run signoff/ring.toml --only drc,lvs` after `make layout`). This
is the design at commit 94ca2e8.

## 2. Runs

The fit at ss, the nominal ring_inj run and the ring bench at ss ran on a
copy of commit 182cece with the 7 um switch, whose sources match 94ca2e8
but for a schematic comment. The other runs were made at 94ca2e8.

- `signoff sim signoff/injclock.toml pulse_gen --corner C --out build/sim/pg_4_C` for C = tt, ss, ff (schematic)
- `signoff sim signoff/injclock.toml ring --corner C` for C = tt, ss, ff (extracted ring)
- `signoff sim signoff/injclock.toml fit --corner ss --out build/sim/fit_ss_7` (extracted ring), and again at 94ca2e8 (`--out build/sim/fit_ss_4`) with the same figures
- `signoff sim signoff/injclock.toml fit --corner tt --out build/sim/fit_tt_4` (extracted ring)
- `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 0 --out build/sim/inj_7` (extracted ring)
- `signoff sim signoff/injclock.toml loop --corner C --out build/sim/loop_C` for C = tt and ss, at once (extracted ring)

## 3. Results

The figures of the block runs are given below, with switch_us read as in
attempt 1.

| Figure                            | tt     | ss     | ff     |
|-----------------------------------|--------|--------|--------|
| pulse width, pulse_gen bench (ps) | 110.3  | 136.0  | 90.89  |
| pulse width, fit (ps)             | 111.7  | 137.8  |        |
| switch_us (uS)                    | 2226.6 | 1098.1 | 4434.6 |
| lock_range_pct                    | 1.160  | 1.061  |        |
| beta                              | 0.954  | 0.966  |        |
| spacing_error_deg, nominal        | 1.583  |        |        |

The pulse_gen bench's other rows held at every corner: range 1.36, 1.49
and 1.219 ns at tt, ss and ff, largest LSB 11.02, 12.1 and 9.845 ps, and
code_step_ok 1. The ring's highest frequency at ss is 874.3 MHz, against
916.4 MHz with the 3 um switch, and the 800 MHz band at ss is band 0 at
vctrl 0.829 V.

The pulse-cycle shift, read as in attempt 1, is given below for every
phase.

| Phase | Median offset (ps) | Pulse-cycle shift (ps) |
|-------|--------------------|------------------------|
| clk1  | -0.52              | -4.56                  |
| clk2  | 0.65               | -3.99                  |
| clk3  | -1.29              | -4.23                  |
| clk4  | -0.84              | -4.14                  |
| clk5  | -0.37              | -4.15                  |
| clk6  | -1.38              | -4.14                  |
| clk7  | -0.62              | -4.21                  |

The pulse moves the clk0 edge that follows it by 4.0 to 4.6 ps, against the
injection's share of 3.5 ps and the 10 to 13 ps of the drawn 3 um standard
switch with its 188 ps pulse.

## 4. Closed loop

The table below gives the loop bench's figures against those of the
sign-off run of 61a9250 (3 um standard switch, 188 ps pulse at tt).

| Figure                        | tt, 61a9250 | tt, 7 um lvt           | ss, 61a9250               | ss, 7 um lvt |
|-------------------------------|-------------|------------------------|---------------------------|--------------|
| locked decks                  | 1           | 2 (code 87, then 88)   | 1                         | 1 (code 49)  |
| lock error (ps)               | 17.09       | 10.33                  | 19.26                     | 22.11        |
| pump drift (ps)               | 7.42        | 0.38                   | 3.04                      | 1.61         |
| spur (dBc)                    | -47.41      | -60.78                 | -44.62                    | -44.00       |
| power (mW)                    | 4.896       | 4.881                  | 3.871                     | 3.987        |
| settling, model and run (us)  | 2.83, 2.46  | 4.78, not settled at 5.99 | 2.59, not settled at 3.25 | 5.97, 6.48 |
| settle agreement (%)          | 15.04       | above 20.20            | above 20.31               | 7.87         |
| slow mode, run and model (us) | 3.38, 2.68  | 3.88, 3.69             | 4.66, 3.97                | 4.16, 5.34   |

At tt the first locked deck (code 87) left the pump drifting by
-11.02 ps, and the bench's tuning moved the code to 88. The lock, spur,
power and pump rows hold at both corners, with the lock error at ss
2.89 ps inside its 25 ps row. The settling after the 45-degree step takes
about twice as long as with the 3 um standard switch at both corners. The
settle agreement row now holds at ss and misses at tt, where the run had
not settled 1.25 times the model's time after the step.

At ff the bench stopped before its settling run, with "pump_null_s must be
shorter than divider_delay_s" (`signoff sim signoff/injclock.toml loop
--corner ff --out build/sim/loop_ff`, at the same time as the runs of
attempt 3). The cause is the device bypass of the settling decks (note
"Settling probe at ff broken by device bypass"). In a copy of commit
9ba1fe3 whose settling decks run without bypass, and which is otherwise the
same, the bench at ff gave the figures below (`--out
build/sim/loop_ff_nobypass`, extracted ring, 37.6 minutes of CPU).

| Figure                        | ff, 7 um lvt, settling without bypass |
|-------------------------------|---------------------------------------|
| locked decks                  | 2 (code 61, then 64)                  |
| lock error (ps)               | 8.87                                  |
| pump drift (ps)               | 6.62                                  |
| spur (dBc)                    | -49.51                                |
| power (mW)                    | 6.165                                 |
| settling, model and run (us)  | 4.06, 4.81                            |
| settle agreement (%)          | 15.59                                 |
| slow mode, run and model (us) | 3.17, 2.51                            |

The first locked deck (code 61) left a lock error of 32.86 ps with the pump
drifting by -31.84 ps, and the bench's tuning moved the code to 64.
