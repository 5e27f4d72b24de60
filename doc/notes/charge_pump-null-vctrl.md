# Charge pump: null moves with vctrl

## 1. Failure

The charge pump testbench now fits the pump's null at the locked vctrl of
the corner and at 0.5, 0.9 and 1.3 V, with div driven through an inverter of
the divider's output size. The null moves by tens of picoseconds across the
window, far more than the static mismatch explains (at most 2 % of 40 µA
over a 300 ps reset pulse, about 6 ps). The table gives the runs
`signoff sim signoff/injclock.toml charge_pump --corner tt` and `--corner ss`
on the schematic.

| vctrl (V) | Null, tt (ps) | Null, ss (ps) |
|-----------|---------------|---------------|
| 0.5       | -36.8         | -47.1         |
| 0.9       | -7.5          | -14.9         |
| 0.97      | -5.1          |               |
| 1.03      |               | -20.1         |
| 1.3       | -8.6          | +18.3         |

The testbench at ff (`--corner ff`) gave -8.2 ps at 0.96 V and -37.5 ps at
its worst.

The slope of charge against error is also 44 to 50 µA against an Icp of
40 µA, so part of the charge follows the pulse width through the dump node
and the source drains rather than through the steered current alone.

## 2. Cause

The dump node does not follow vctrl exactly. The replica amplifier is a
follower whose output must sink the difference of the up and down currents,
so its input error is that difference over the input pair's
transconductance. An operating point of the pump alone (both currents to the
dump node, 10 µA ideal bias, schematic) gave the errors below. Each up and
down pulse then moves the large drain of the up source, or the drain of the
down sink, between the two voltages, and the charge that this shares is
added to the steered charge.

| vctrl (V) | dump - vctrl, tt (mV) | dump - vctrl, ss (mV) |
|-----------|-----------------------|-----------------------|
| 0.5       | 13.4                  | 15.0                  |
| 0.9       | -1.1                  | -1.7                  |
| 1.03      | -4.8                  | -5.7                  |
| 1.3       | -13.0                 | -17.3                 |

Scratch decks at ss (0.5 V, both clocks from a kit clkbuf_4, schematic)
confirmed it. The null was -29.4 ps as drawn and +8.5 ps with the dump node
held by an ideal source at vctrl, about 2.5 ps for every millivolt of dump
error.

## 3. Status

Not fixed. The error must fall by about a factor of five at the ends of the
window. Either the amplifier needs more gain than one five-transistor stage
(a second stage, or a larger input pair transconductance), or the up and down
currents need a higher output resistance so that less difference is left for
the amplifier to sink. Cascodes leave little headroom at 1.3 V and 1.71 V.
