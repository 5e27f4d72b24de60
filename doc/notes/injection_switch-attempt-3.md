# Injection switch, attempt 3: 5 um switch and a wider pulse, lock range 1.002 % at ss

## 1. Change

From attempt 2 (the 5 um low-threshold switch and dummies), the width
resistor Rw of pulse_gen went from 0.5 to 1 um, which widens the pulse by
about 6 ps at tt and 7 ps at ss.

## 2. Runs

The runs were made on commit 182cece with the switch size and Rw changed in
the working files (not committed). switch_us is that of attempt 2, because
the ring is the same.

- `signoff sim signoff/injclock.toml pulse_gen --corner C --out build/sim/pg_3_C` for C = tt, ss, ff (schematic)
- `signoff sim signoff/injclock.toml fit --corner ss --out build/sim/fit_ss_3` (extracted ring)
- `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 0 --out build/sim/inj_3` (extracted ring)

## 3. Results

The figures of the runs are given below.

| Figure                            | tt     | ss     | ff     |
|-----------------------------------|--------|--------|--------|
| pulse width, pulse_gen bench (ps) | 116.5  | 143.2  | 95.76  |
| pulse width, fit (ps)             |        | 145.7  |        |
| switch_us (uS), attempt 2         | 1527   | 774.4  | 2893.6 |
| lock_range_pct                    |        | 1.002  |        |
| beta                              |        | 0.881  |        |
| spacing_error_deg, nominal        | 1.557  |        |        |

The pulse_gen bench's other rows held at every corner (range 1.219 ns at
ff, largest LSB 12.09 ps at ss, code_step_ok 1).

The pulse-cycle shift, read as in attempt 1, is given below for every
phase.

| Phase | Median offset (ps) | Pulse-cycle shift (ps) |
|-------|--------------------|------------------------|
| clk1  | -0.54              | -4.40                  |
| clk2  | 0.52               | -3.81                  |
| clk3  | -1.30              | -4.07                  |
| clk4  | -1.04              | -3.90                  |
| clk5  | -0.59              | -4.02                  |
| clk6  | -1.53              | -3.91                  |
| clk7  | -0.98              | -4.02                  |

## 4. Finding

The wider pulse brought the lock range at ss to 1.002 %, on the limit, with
the pulse 145.7 ps wide at ss in the fit, 4.3 ps inside the 150 ps row.
Neither figure has margin, so the design did not take this point.

## 5. Closed loop

The loop bench ran on the same working files at tt and ss, at the same
time as the ff run of attempt 4 (`signoff sim signoff/injclock.toml loop
--corner C --out build/sim/loop3_C`, extracted ring). Its figures are given
below.

| Figure                       | tt                   | ss                          |
|------------------------------|----------------------|-----------------------------|
| locked decks                 | 2 (code 87, then 88) | 1 (code 49)                 |
| lock error (ps)              | 14.24                | 23.05                       |
| pump drift (ps)              | 3.85                 | 3.59                        |
| spur (dBc)                   | -44.85               | -51.11                      |
| power (mW)                   | 4.953                | 3.928                       |
| settling, model and run (us) | 2.86, 1.74           | 6.30, not read              |
| settle agreement (%)         | 64.37                | not read                    |

At ss the bench exited with an error after its figures, because four
divided edges of the settling run fell before their cycle's step window
(the run had not settled 7.89 us after the step), so no row of the loop
bench was judged there. At tt the settling run settled in 61 % of the
model's time.
