# Pump null, attempt 1: equal receivers on the PFD clocks

## 1. Change

Two inverters were placed on each clock input of the PFD ahead of its kit
flop, equal for ref and div, so that both flops would be clocked by the same
edge whatever the slew at the pins. Three sizings were tried (first stage,
then second stage, NMOS/PMOS width in µm at L = 0.15 µm).

| Sizing | First stage | Second stage |
|--------|-------------|--------------|
| A      | 0.84 / 2.0  | 1.0 / 2.5    |
| B      | 1.0 / 1.5   | 0.65 / 1.5   |
| C      | 0.84 / 2.0  | 0.42 / 1.0   |

## 2. Runs

Scratch decks (build/work/pump/exp.py, not a signoff bench) on the schematic,
with a 10 µA ideal bias and vctrl held by a source at the locked level. div
came either from the divider, clocked at 800 MHz through a phase_buffer, or
from a kit buffer of equal or smaller drive. The null is the error at the PFD
pins where the line through the per-cycle pump charges crosses zero.

| Corner, vctrl | div driven by         | No receiver (ps) | A (ps) | B (ps) | C (ps) |
|---------------|-----------------------|------------------|--------|--------|--------|
| tt, 0.97 V    | divider               | -9.6             | -8.2   | -4.4   | -3.9   |
| tt, 0.97 V    | kit clkbuf_1          | +4.8             | -4.5   | -1.6   | -2.2   |
| tt, 0.97 V    | kit clkbuf_4, as ref  |                  |        |        | +6.5   |
| ss, 1.03 V    | divider               | -16.6            | -11.7  |        | -19.0  |
| ss, 1.03 V    | kit clkbuf_4, as ref  |                  |        |        | -4.7   |
| ff, 0.96 V    | divider               |                  |        |        | -5.7   |

## 3. Result

The receivers do not remove the dependence on the pin edge. With sizing C
the null still moves by 10 ps at tt and 14 ps at ss between a div driven like
ref and div from the divider, and the slow corner got worse. The change was
taken out of the schematic. The timing at the slow corner also showed a
second part of the offset in the pump itself (see attempt 2).
