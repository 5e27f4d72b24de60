# Charge pump: null moved by the divider's slow output edge

## 1. Failure

The charge pump testbench put the pump's null 2.5 ps from zero error at the
typical corner, while the loop settled 14.5 ps away. The testbench drove div
through a kit clkbuf_1, whose edge at the PFD pin rises in 36 ps (10 to 90 %).
In the loop, div comes from the divider's output inverter (1/0.15 and 2/0.15
with 10 fF of wire), which rises in 95 ps, against 31 ps for ref after the
kit clkbuf_4. A kit flop clocked by a slower edge answers later after the 50 %
crossing at its pin, so the pump's zero net charge needs div earlier than ref.

Scratch decks at the typical corner (vctrl 0.97 V, 10 µA ideal bias, vctrl
held by a source, schematic) gave the null below.

| div driven by                                         | Null (ps) |
|-------------------------------------------------------|-----------|
| kit clkbuf_1, as in the old testbench                 | +4.8      |
| the divider itself, clocked by a phase_buffer tap     | -9.6      |

The 14.4 ps between the two is the loop's 14.5 ps. The slow corner (1.03 V)
gave -16.6 ps with the divider.

## 2. Fix

The pfd and charge pump testbenches now drive div through an inverter of the
divider's output size with its 10 fF wire, driven in turn by a kit inv_1.
This gives part of the loop's edge but not all of it, because the divider's
last dynamic node drives its output inverter more slowly than an inv_1 does.
The table below compares the charge pump testbench
(`signoff sim signoff/injclock.toml charge_pump --corner CORNER`, schematic)
with the scratch decks that use the divider itself.

| Corner, vctrl | Testbench null (ps) | Divider deck null (ps) | Loop (ps) |
|---------------|---------------------|------------------------|-----------|
| tt, 0.97 V    | -5.1                | -9.6                   | 14.5      |
| ss, 1.03 V    | -20.1               | -16.6                  | 30.3      |
| ff, 0.96 V    | -8.2                |                        | 9.9       |

The loop's figures are magnitudes from its calibration at its own vctrl
(1.058 V at tt), with the loop filter's ripple and the bias cell in place,
so they are not expected to match to a picosecond. The null depends
strongly on vctrl (see the note on the null against vctrl). The circuit fix
is taken up in the pump null attempts and is not in place.
