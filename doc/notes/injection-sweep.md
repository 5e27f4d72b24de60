# Injection pulse width and switch sweep

## 1. Design

The injection pulse of pulse_gen starts when line_b rises through the
three-input gate and ends when the gate's second input falls. That input is
late_n, the end of the width delay: an inverter whose pull-down runs through
Rw into node_w (with the wire estimate Cww), a receiver and a second
inverter. The pulse drives the gate of the injection switch MI0 across
stage 0 of the ring, and the dummies MD1 to MD3 load the other stages
equally.

The sweep varied three things at each point:

- the node that closes the gate, late_n (three inversions, as drawn) or node_w (one inversion, which drops two gate delays)
- the length of Rw
- the width of MI0 and its dummies, in the schematic and in the drawn ring

## 2. Method

`make sweep_injection POINTS="..."` runs benches/injection_sweep.py. For
each point it rebuilds the netlists, rewrites Rw, the gate's input and the
switch widths in build/netlist, draws the ring with the point's switch
width, and runs two benches at once on the extracted ring:

- `signoff sim signoff/injclock.toml ring_inj --corner tt --samples 0`, the nominal deck, for spacing_error_deg
- `signoff sim signoff/injclock.toml fit --corner ss`, the fit's injection run, for lock_range_pct, beta and pulse_width_ps

Each point writes its runs to build/sweep/POINT and a row to
build/sweep/results.csv. The netlists and the layout are rebuilt from the
sources at the end. The pulse-cycle shift was read from the clocks that
each nominal run saved. For every phase it is the largest departure of one
edge's offset from the phase's median offset over the two measured
reference cycles, and the table gives the worst phase.

The runs were `make sweep_injection POINTS="late3_w6 node3_w6 late3_w45
node4_w6 node22_w6"` (node22_w6 was stopped before it gave figures) and
`make sweep_injection POINTS="node6_w6"`, on the branch at commit ee19a84
with node6_w6 added to the point table. Every figure below comes from the
extracted ring, except the widths at tt.

## 3. Results

The table below gives every point. Widths at tt come from a scratch deck of
pulse_gen alone at code 64 with a 3 um switch and 10 fF on inj (not kept),
and widths at ss from the fit. The first row is the drawn design before the
sweep, from the sign-off run of 57e7ce5, whose lock range is the model
bench's at tt.

| Point     | End of pulse | Rw L (um) | Switch W (um) | Width tt (ps) | Width ss (ps) | Spacing tt (deg)   | Pulse-cycle shift tt (ps) | Lock range ss (%) | beta ss |
|-----------|--------------|-----------|---------------|---------------|---------------|--------------------|---------------------------|-------------------|---------|
| late3_w3  | late_n       | 3         | 3             | 188.0         | not run       | 2.822              | not read                  | 0.81 at tt        |         |
| late3_w45 | late_n       | 3         | 4.5           | 188.0         | 258.2         | 3.616              | 11.1                      | 1.092             | 0.938   |
| late3_w6  | late_n       | 3         | 6             | 188.0         | 258.2         | 3.910              | 12.4                      | 1.287             | 0.808   |
| node6_w6  | node_w       | 6         | 6             | 226.4         | 213.5         | 3.121              | 9.5                       | 0.790             | 0.765   |
| node4_w6  | node_w       | 4.5       | 6             | not run       | 140.0         | 0.774              | 1.4                       | 0.313             | 0.089   |
| node3_w6  | node_w       | 3         | 6             | 114.6         | runt          | 0.510, not settled | 2.2                       | fit failed        |         |

At node3_w6 the ring_inj run ended after ten reference cycles with clk0
still moving by 1.56 ps a cycle, and in the fit at ss only 4 of 20 pulses
crossed half supply. In the scratch deck at tt the node_w pulse peaked at
1.42 V with Rw 3 um, and at 0.86 V and 0.64 V with Rw 1.5 and 0.5 um. On
late_n, Rw 1.5 and 0.5 um gave 172.3 and 164.3 ps, so the two inverters
after node_w set most of the drawn width. The nominal ring_inj runs took
136 to 255 s of CPU and the fits at ss 286 to 322 s.

## 4. Findings

At the drawn width the spacing grows with the switch, from 2.82 to 3.62 and
3.91 degrees for 3, 4.5 and 6 um, while the lock range at ss reaches 1.09 %
and 1.29 % at the two larger sizes. Only those two points hold the 1 % that
the loop needs with the pump's detuning, and neither reaches 1.5 % at ss.

A shorter pulse removes the shift. On node_w with the 6 um switch, the
shift falls from 9.5 ps with Rw 6 um to 1.4 ps with Rw 4.5 um, but the lock
range at ss falls with it from 0.79 % to 0.31 %. The pulse at ss then comes
through the gate's series stack too slowly to turn the switch fully on
before the gate closes, so the pulse that is just strong enough at ss is
the one that flattens the crossing at tt. No point reaches the 3.5 ps of
the injection's share at a 1 % lock range, so this sweep is the analysis
behind an out-of-reach record of phase_spacing.

The point of best spacing that holds 1 % at ss is late3_w45, with
pulse_gen's width path as drawn and the switch and its dummies at 4.5 um.
The design keeps the 3 um switch, because the loop bench on that point
missed the lock row at ss (record phase_spacing-attempt-4). A short
pulse with full swing at ss would need a faster rising edge through the
gate and output driver of pulse_gen, which this sweep did not try. The 20
samples at late3_w45 are recorded in the note on phase spacing, attempt 4.
