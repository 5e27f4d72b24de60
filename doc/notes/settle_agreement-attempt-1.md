# Settling agreement, attempt 1

## 1. Change

This is the first attempt at the row. The loop bench now runs the 45 degree
step in the specification's two runs: the settling run (phase-domain stand-in
for vtoi, ring, buffers and divider, fitted at the corner, with the reference
buffer, pfd, charge_pump, loop_filter, pulse_gen and bias on transistors)
and ten reference cycles on transistors appended to the locked run. The
model's settling time comes from `model.analysis.settle_time` on the fit of
the same bench run, at the band, code and vctrl of the model's start-up.

## 2. Runs

Runs: `signoff sim signoff/injclock.toml loop --corner tt --out
build/work/loop/final_tt` and the same at ss (final_ss), schematic, on the
cells of 15:24. The settling run lasts 1.3 times the model's settling time
after the step, plus 20 comparisons.

| Corner | Model (us), model | Settling run (us), behavioural run | Error (%)  |
|--------|-------------------|------------------------------------|------------|
| tt     | 3.36              | not settled, above 4.38            | above 23.3 |
| ss     | 4.09              | not settled, above 5.33            | above 23.3 |

## 3. Result

Missed at both corners. Neither settling run returned within 10 ps of its
pre-step error, because the loop was off its pump null before the step and
the null-seeking mode decays over microseconds (the note on the slow null
of the settling run). The figure is a lower bound, and the row stays
pending.
