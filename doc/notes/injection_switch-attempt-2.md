# Injection switch, attempt 2: low-threshold 5 um switch, lock range 0.986 % at ss

## 1. Change

From attempt 1, the injection switch MI0 and its dummies MD1 to MD3 went
from 3 to 5 um, one finger of 5.0 um (a width that the kit bins at
L = 0.15), in the schematic and the layout script, and the pulse_gen bench
loaded inj with the 5 um switch. pulse_gen kept the sizes of attempt 1
(Rw 0.5 um). The ring's DRC and LVS passed.

## 2. Runs

The runs were made on commit 182cece with the switch size changed in the
working files (not committed).

- `signoff sim signoff/injclock.toml pulse_gen --corner C --out build/sim/pg_2_C` for C = tt, ss, ff (schematic)
- `signoff sim signoff/injclock.toml ring --corner C --out build/sim/ring_2_C` for C = tt, ss, ff (extracted ring)
- `signoff sim signoff/injclock.toml fit --corner ss --out build/sim/fit_ss_2` (extracted ring)
- `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 0 --out build/sim/inj_2` (extracted ring)

## 3. Results

The figures of the runs are given below, with switch_us read as in
attempt 1.

| Figure                            | tt     | ss     | ff     |
|-----------------------------------|--------|--------|--------|
| pulse width, pulse_gen bench (ps) | 110.2  | 135.8  | 90.74  |
| pulse width, fit (ps)             |        | 138.8  |        |
| switch_us (uS)                    | 1527   | 774.4  | 2893.6 |
| lock_range_pct                    |        | 0.986  |        |
| beta                              |        | 0.889  |        |
| spacing_error_deg, nominal        | 1.408  |        |        |

The pulse_gen bench's other rows held at every corner (range 1.219 ns at
ff, largest LSB 12.11 ps at ss, code_step_ok 1). The ring's highest
frequency at ss fell from 916.4 MHz with the 3 um switch to 896.9 MHz.

The pulse-cycle shift, read as in attempt 1, is given below for every
phase.

| Phase | Median offset (ps) | Pulse-cycle shift (ps) |
|-------|--------------------|------------------------|
| clk1  | -0.56              | -3.86                  |
| clk2  | 0.51               | -3.18                  |
| clk3  | -1.30              | -3.51                  |
| clk4  | -1.08              | -3.30                  |
| clk5  | -0.60              | -3.41                  |
| clk6  | -1.54              | -3.39                  |
| clk7  | -1.05              | -3.35                  |

## 4. Finding

The lock range at ss rose from 0.749 to 0.986 %, still below 1 %, while the
pulse cycle's clk0 edge moved 3.2 to 3.9 ps against the injection's share
of 3.5 ps. The stronger switch moves the pulse cycle's edge further.
