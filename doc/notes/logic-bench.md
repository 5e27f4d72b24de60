# Logic bench and reset test

## 1. Bench

The logic bench (`benches/logic.py`, command bench `logic` with no corners)
runs the cocotb cases of `tb/test_logic.py` on Icarus through cocotb's Python
runner, and the reset test `tb/reset_tb.sv` on Icarus alone. It prints
failures, cases, reset_unknown_outputs and cpu_s, and lists every failed case
by name on a line that starts with `miss:`. A missing simulator, a crash, or
results that cannot be read end it with a non-zero exit.

Each case closes the RTL around the phase-domain plant (`model/plant.py`),
stepped once a reference cycle by `tb/harness.py`. Just before each rising
edge the harness reads band, code, nsel, cp_en, inj_en, preset and div_rst,
which the logic set after the previous edge, and steps the plant with them
for the cycle that contains the next reference edge and its pulse. It then
applies the edge and drives lead and wide 1 ns later with that step's
comparison, which the PFD holds until the next one. The logic's own
synchroniser adds its two edges of latency. The register port is driven as a
host would, and with no access pending it reads status every cycle.

The plant takes its parameters from `tests/cases/parameters_tt.json`,
`parameters_ss.json` and `parameters_ff.json`, the fitted files. A case whose
file is missing fails.

The bench also compares each port of the logic with the pin of the block that
it drives or reads in `$SIGNOFF_NETLIST` (band on the ring, code and inj_en on
pulse_gen, nsel and rst on the divider, nsel and cp_en on charge_pump, preset
on loop_filter, lead and wide on pfd). A width that differs is a failure.

## 2. Cases

Every case checks on each cycle that both presets are never selected at once
and that the code moves by at most one LSB between two cycles with injection
on. The cases and their own checks are listed below.

| Case                                | Parameters    | Checks                                                                                   |
|-------------------------------------|---------------|------------------------------------------------------------------------------------------|
| cold_start_case                     | tt, ss, ff at N = 6, 7, 8 | injection within 2500 cycles of enable, then locked, no flag, plant injection locked, error within 25 ps of the pump null, ring within 20 ps of the injection's stable point after each pulse, vctrl in the ring table, band and code read back |
| calibration_passes                  | tt, ss, ff    | one try, pump held throughout, start at code 64, held error at the final code within 1.5 LSB of lead's balance, then the locked checks |
| target_at_band_edge                 | tt, reshaped  | the search's band is fast at vmid and vlow and cannot slow to 800 MHz: the test at vlow takes the next slower band, one lock attempt, then the locked checks |
| calibration_cannot_succeed          | tt            | pulse delay one period early: cal_fail, at least two retries 2048 cycles apart, pump on and locked with wide low between them |
| supply_step_relock                  | tt, ss, ff at +90 and -90 mV | 1 us step: injection dropped, back within 8 us of the step's end, no register write, then the locked checks |
| unreachable_band                    | tt, every band at one frequency | each time-out moves the band one step toward that band's majority, lock_fail set, never locked |
| overrides_and_read_back             | tt            | band_set and code_set used with no search or calibration, registers read back, a divsel write restarts |
| inj_enable_cleared_in_calibration   | tt            | cleared mid-calibration: inj_en low, pump on, code frozen for 4296 cycles, no flag, then set: calibration and lock |
| inj_enable_cleared_while_locked     | tt            | as above, cleared while locked                                                             |
| tracking_follows_drift              | tt, ss, ff    | pulse delay ramped by 4 LSB and supply by 20 mV over 7 windows: no injection break, no loss of lock, code moves by the drift within 2 LSB, each window decided by the comparison after its skipped pulse |
| tracking_holds_without_drift        | tt, ss, ff    | 6 windows 4096 cycles apart, each decided by the comparison after its skipped pulse, the last two moves opposite, code within 4 LSB of the calibrated one |
| small_step_in_window                | tt, ss, ff    | supply step at 0.8 of the fast lock range 80 cycles before a window: no pull or error jump past a quarter ring period, no injection break, wide never set |
| reset_mid_calibration               | tt            | reset values while rst_n is low, ctrl cleared, idle until enabled, then a cold start     |

The unreachable band uses the tt parameters with every band's row set to
its value at the middle of the table, so that no vctrl reaches 800 MHz and
the target lies between two bands. The band edge reshapes the tt table: each
band is slowed by 5 % per band number to widen the steps, the rows are made
five times flatter below vmid, and the table is scaled so that 800 MHz lies
70 % of the way down the gap below one band. A copy of the sequencer without
the test at vlow failed this case (no lock in 2500 cycles, two attempts).

## 3. Reset test

The reset test starts from the unknown state of power-up, and then loads
every register of the logic with all ones and with eight random patterns from
a fixed seed, each by force and release, and clocks the logic with random
inputs. It then asserts rst_n
between edges and checks every output bit with `$isunknown` right away, after
three clocks in reset and after two clocks out of it, 30 checks in all. It
also compares the outputs with their reset values. Removing the reset of the
band register in a copy gave 10 unknown output bits and 12 wrong values.

## 4. Results

The figures below come from `signoff sim signoff/injclock.toml logic` with
the fitted parameters of the three corners in `tests/cases/`.

| Figure                 | Value |
|------------------------|-------|
| failures               | 0     |
| cases                  | 34    |
| reset_unknown_outputs  | 0     |
| cpu_s                  | 67    |

The cold starts and relocks of that run are given below. Cycles run from the
ctrl write to the first status read that shows injecting, and the relock from
the end of the 90 mV, 1 us step (up, then down) to the same read.

| Corner | N = 6: cycles, band, code | N = 7: cycles, band, code | N = 8: cycles, band, code | Relock after +90 mV, -90 mV (us) |
|--------|---------------------------|---------------------------|---------------------------|----------------------------------|
| tt     | 980, 15, 85               | 982, 9, 51                | 970, 7, 85                | 6.43, 6.69                       |
| ss     | 1017, 5, 45               | 1005, 2, 77               | 980, 0, 45                | 6.77, 7.10                       |
| ff     | 988, 31, 37               | 962, 25, 87               | 963, 18, 59               | 6.28, 6.30                       |

In each relock the lock count of 64 cycles ended 1.4 to 2.2 us after the
step's end, and the wait before calibration (2.56 us) and the calibration
(2.32 us) followed. The ss corner needs band 0 at N = 8 and band 31
serves N = 6 at ff, so both ends of the bank are in use.

A copy of the project with `tests/faults/logic_calibration_direction.patch`
applied gave 32 failures in 34 cases. Only calibration_cannot_succeed and
unreachable_band passed, which need no calibration to pass.

A copy of the sequencer that decided the tracking window one edge early,
reading the comparison at the skipped pulse's own edge, walked the code by one
LSB in each of six windows at every corner and failed
tracking_holds_without_drift.

The first run with the fitted parameters failed every ff case at N = 8. The
first calibration step of 32 LSB moved the held comparison by 300 ps, past
the 250 ps wide window of ff, and the loss counter, then active during
calibration, declared a loss and sent the logic back to the pump. The counter
is now held during calibration.

## 5. Synthesis

Yosys reads the RTL with read_verilog -sv and with read_slang and infers no
latch. Generic synthesis of injclock_logic gives 1294 cells, 124 of them
flops. Mapped to sky130_fd_sc_hd at tt it gives 1012 cells and 8167 um2.
