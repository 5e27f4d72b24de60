# Injection switch, attempt 1: low-threshold 3 um switch, lock range 0.749 % at ss

## 1. Change

The injection switch MI0 and its dummies MD1 to MD3 moved from the kit's
standard nfet to its low-threshold nfet (sky130_fd_pr__nfet_01v8_lvt) at
3/0.15, drawn as one 3.0 um finger. The kit bins that device at L = 0.15
for a few finger widths only, and 3.0 um is one of them. The drawn gate is
painted as nfetlvt, and the ring's DRC and LVS pass.

pulse_gen was changed so that the pulse can be shorter than a stage delay
at ss with full swing. The mask (reference and enable) left the gate's
series stack and now acts at the end of the width delay, where a NOR of
node_w_x and mask_n forms late_m. The gate is then a NAND of line_b and
late_m with two series pull-downs in place of three. The sizes are given in
the table below, against those before.

| Device                         | Before (um)       | After (um)        |
|--------------------------------|-------------------|-------------------|
| Mwp, Mwn (width delay input)   | 2, 1              | 2, 3              |
| Rw (length)                    | 3                 | 0.5               |
| Mwxp, Mwxn                     | 2, 1              | 3, 1.5            |
| late inverter, then NOR        | 1, 0.5            | 3 (two series), 3 |
| gate pull-ups (line_b, late)   | 1, 1 (and 1 mask) | 1, 4              |
| gate pull-downs                | 2, 2, 2           | 4, 4              |
| Moutp, Moutn                   | 3, 1.5            | 8, 4              |

The pulse_gen bench now loads inj with the ring's switch (the kit's
low-threshold nfet at the ring's size) in place of a 4 um standard nfet,
with the channel at mid-supply and 10 fF of wire as before.

## 2. Runs

Every run below was made at commit 458f010, except the ring bench, which
ran at 182cece (the same design with the switch print added).

- `signoff sim signoff/injclock.toml pulse_gen --corner C --out build/sim/pg_1_C` for C = tt, ss, ff (schematic)
- `signoff sim signoff/injclock.toml ring --corner C --out build/sim/ring_1_C` for C = tt, ss, ff (extracted ring)
- `signoff sim signoff/injclock.toml fit --corner ss --out build/sim/fit_ss_1` (extracted ring)
- `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 0 --out build/sim/inj_1` (extracted ring)

## 3. Results

The figures of the runs are given below. switch_us is the conductance of
the switch with its source at half the supply, 10 mV across it and its
gate at the supply.

| Figure                            | tt     | ss     | ff     |
|-----------------------------------|--------|--------|--------|
| pulse width, pulse_gen bench (ps) | 110.3  | 135.8  | 90.83  |
| pulse width, fit (ps)             |        | 138.9  |        |
| switch_us (uS)                    | 853.4  | 431.5  | 1618   |
| lock_range_pct                    |        | 0.749  |        |
| beta                              |        | 0.743  |        |
| spacing_error_deg, nominal        | 0.940  |        |        |

The pulse_gen bench's other rows held at every corner: range 1.36, 1.49
and 1.219 ns at tt, ss and ff, largest LSB 11.03, 12.1 and 9.845 ps, and
code_step_ok 1. Before the change the widths were 203.6, 255.9 and
169.3 ps.

The pulse-cycle shift was read from the clocks saved by the nominal run,
over its last two reference cycles. For every phase it is the largest
departure of its offset against clk0's 45-degree grid from that phase's
median offset. The table below gives it for every phase.

| Phase | Median offset (ps) | Pulse-cycle shift (ps) |
|-------|--------------------|------------------------|
| clk1  | -0.50              | -2.29                  |
| clk2  | 0.77               | -2.15                  |
| clk3  | -1.11              | -2.17                  |
| clk4  | -0.63              | -2.17                  |
| clk5  | -0.08              | -2.17                  |
| clk6  | -1.09              | -2.12                  |
| clk7  | -0.28              | -2.19                  |

Every phase departs in the same ring cycle (the clk0 edge 2.14 ns after the
reference cycle's start, the one that follows the pulse) and by nearly the
same amount, so it is clk0's own edge that the pulse moves, by about
2.2 ps. That is inside the injection's share of 3.5 ps, where the drawn
3 um standard switch left 10 to 13 ps.

## 4. Finding

The shorter pulse removes most of the flattened crossing, but the lock
range at ss fell to 0.749 %, below the 1 % that the loop needs with the
pump's detuning. The fit's lock range is the largest phase correction of
one pulse over the reference period, so 1 % is a correction of 100 ps,
which a pulse of 139 ps must reach with a stronger switch.
