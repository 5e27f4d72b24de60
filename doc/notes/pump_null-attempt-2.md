# Pump null, attempt 2: faster div edge and smaller steering gates

## 1. Change

Two changes were tried on scratch copies of the netlists, neither in the
schematics. The divider's output inverter (1/0.15 and 2/0.15) was widened to
4/0.15 and 8/0.15, or followed by a kit clkbuf_4 like the one that drives
ref. Separately, every steering and hold transmission gate of the pump was
halved (NMOS 4 to 2 µm, PMOS 7 to 3.5 µm), which halves the channel charge
that each gate releases at every edge.

## 2. Runs

Scratch decks (build/work/pump/exp.py, schematic, 10 µA ideal bias, vctrl
held by a source, no receivers in the PFD). div came from the divider clocked
at 800 MHz through a phase_buffer.

| Corner, vctrl | Divider output        | Pump gates | div rise, 10 to 90 % (ps) | Null (ps) |
|---------------|-----------------------|------------|---------------------------|-----------|
| tt, 0.97 V    | 1/0.15 and 2/0.15     | as drawn   | 109                       | -9.6      |
| tt, 0.97 V    | 4/0.15 and 8/0.15     | as drawn   |                           | -2.3      |
| ss, 1.03 V    | 1/0.15 and 2/0.15     | as drawn   | 131                       | -16.6     |
| ss, 1.03 V    | 4/0.15 and 8/0.15     | as drawn   | 88                        | -16.1     |
| ss, 1.03 V    | followed by clkbuf_4  | as drawn   | 82                        | -16.5     |
| ss, 1.03 V    | 4/0.15 and 8/0.15     | halved     | 88                        | -13.4     |

ref rises in 42 ps at ss after its clkbuf_4.

## 3. Result

A stronger divider output brings the typical corner within 3 ps, but the
slow corner stays at -13 to -17 ps. Neither output stage gives div an edge
as fast as ref at ss, because the divider's last dynamic node drives them
slowly, and a kit buffer after a slow edge passes part of that slew on.
Halving the steering gates gains 2.7 ps at ss. The row is still missed at the
slow corner, and the circuit was left as committed.
