# Logic: setup on the calibration's target

## 1. Failure

The tracking window's hold-off added four flops and a few gates to the
sequencer. The flow bench (`signoff sim signoff/injclock.toml flow`) then
missed setup at the slow corner, although the new logic is not on the
failing path. The table below gives the flow bench's worst slacks.

| Logic                                | Run                                  | Setup slack (ns) | Hold slack (ns) |
|--------------------------------------|--------------------------------------|------------------|-----------------|
| before the hold-off                  | benches/flow.py on a copy of d292e0f | 0.452            | 0.162           |
| with the hold-off                    | flow bench at 2bf0bd6                | -1.266           | 0.147           |
| cal_fast from count_q, counting kept | flow bench, not committed            | -0.226           | 0.144           |
| cal_fast from count_q and lead alone | flow bench at 362a356                | 0.681            | 0.158           |

Every run had no routing violations.

## 2. Cause

The worst path runs from the timer through the decode of counting, the
count's adder and the comparison that gives cal_fast, and on through the
code's adder to target_d. Synthesis shares the adders of code_up and
code_down under cal_fast, so the whole carry chain follows the reading. The
path held only 0.452 ns before, and the mapping that the larger sequencer
received put slower cells on it.

## 3. Fix

cal_fast is used only at the last count of a calibration reading, where
counting is always set, so it is now taken from count_q and lead alone
(count_q above 8, or equal to 8 with lead). The decision is the same at
every use, and the model computes it the same way. The lockstep cases and
pytest passed unchanged, and the worst path now ends at state_q.
