# Bias of the open bank plates

## 1. Failure

An open band switch left its capacitor's bottom plate floating. The plate
followed its node through the capacitor, swung below ground, and the
switch's drain junction rectified it, so the plate charged for microseconds
after every start or band change and the ring sped up while it did. The note
"Open band switches leave the bank plates floating" describes the effect in
the closed loop.

In a scratch transient at ss (the schematic in the loop bench's free-running
circuit, band 3, vctrl 1.019 V, 10 ps step limit, 150 ns) the free-running
ring, started with every open plate at 0 V, moved as the table below shows.
The plates of bits 3 and 4 of p0 still swung down to -0.34 V at 150 ns. A
band change from 31 to 3 at 5 ns gave the same picture.

| Start                      | 20 to 30 ns (MHz) | 140 to 150 ns (MHz) | Change   |
|----------------------------|-------------------|---------------------|----------|
| plates at 0 V, band 3      | 743.643           | 745.128             | +0.200 % |
| band 31 changed to 3, 5 ns | 740.828           | 742.908             | +0.281 % |

## 2. Fix

A PMOS of 0.42/0.15 µm now sits across every bank capacitor, 40 in all, with
its gate on the capacitor's band bit and its body at vddr. While the bit is
low the switch is off and the PMOS ties the plate to its own node, so the
plate keeps the node's mean level and the switch junction stays reverse
biased. While the bit is high the PMOS is off and the switch alone grounds
the plate, so the device never loads a closed capacitor and the ring needs
no new pin.

Its resistance is 21 to 26 kΩ over the corners with the node at 1.2 V and
0.25 to 1.3 MΩ with the node at 0.8 V (operating point of the device alone,
50 mV across it). That lies below 1/(2πfC) of a unit capacitor, about 75 kΩ
at 800 MHz at tt, while the node is high. A resistance placed across the
open capacitor carries only the current of the plate's junction capacitance,
which is a tenth or less of the capacitor's, so the node sees nearly the
same capacitance whatever its value, and the loss stays in the nanowatts.
What the node does see is the device's own junction and overlap capacitance,
about 1 fF for each plate as estimated from the frequency change below,
which is why it has the least size that the kit allows. A PMOS ten times
above 75 kΩ at the same gate drive would need a gate about 5 µm long, whose
channel would add some 17 fF to its node whenever the node is high (hand
estimate).

The same scratch transients with the biased plates gave the figures below.
From 20 ns on the plates held a mean about 80 mV above their node's mean and
never fell below 0.15 V.

| Start                      | 20 to 30 ns (MHz) | 140 to 150 ns (MHz) | Change   |
|----------------------------|-------------------|---------------------|----------|
| plates at 0 V, band 3      | 718.521           | 718.506             | -0.002 % |
| band 31 changed to 3, 5 ns | 718.518           | 718.507             | -0.002 % |

## 3. Cost

The bias capacitance slows every band by a few percent, the fastest most. At
ss, band 0 at vctrl 1.3 V ran at 904.8 MHz without the devices, 855.0 MHz
with them and 878.7 MHz with their junction areas set to zero (scratch
transients of 12 ns, schematic, plates started at 0 V). A high-threshold
PMOS of the same size gave 857.7 MHz, so the overlap and junction
capacitance dominate and not the channel.

The table below compares the specification's rows on the ring bench before
and after the change. Every figure comes from the schematic. The figures
before are those of the sign-off run in the project overview (Section 2,
Results), and the figures after
come from `signoff sim signoff/injclock.toml ring --corner C` at the corner
named, with the ring bench's shorter windows (Section 4).

| Figure            | tt before | tt after | ss before | ss after | ff before | ff after |
|-------------------|-----------|----------|-----------|----------|-----------|----------|
| low_mhz           | 392.4     | 388.7    | 267.2     | 264.9    | 585.1     | 578.9    |
| high_mhz          | 1166.2    | 1102.8   | 905.9     | 856.6    | 1513.0    | 1428.9   |
| overlap_pct       | 12.98     | 13.31    | 10.25     | 10.94    | 14.95     | 15.02    |

The same runs gave the figures below. Before the change only tt was run
(same command, old windows).

| Figure             | tt before | tt after | ss after | ff after |
|--------------------|-----------|----------|----------|----------|
| band_800           | 7         | 6        | 0        | 19       |
| vctrl_800 (V)      | 0.782     | 0.766    | 0.838    | 0.822    |
| kvco_mhz_per_v     | 253.0     | 253.7    | 172.9    | 250.9    |
| ring_ma            | 0.967     | 0.959    | 0.772    | 1.260    |
| buffer_ma          | 1.122     | 1.120    | 1.071    | 1.176    |

The rows hold at every corner, and the least overlap grew a little at each
of them. The top of the range
lost 5.4 % at tt and ss, so 800 MHz now falls in band 0 at ss, and the
margin kept for the extracted ring at ss shrank from 905.9 to 856.6 MHz.

## 4. Ring bench

The ring bench still starts every case from the operating point, with p0
high and n0 low. With the plate bias that start and the settled state of the
loop bench (open plates at their node's level) gave the same frequency
within 0.001 % at ss for bands 0, 3, 15, 16 and 31 at 0.5 and 1.3 V (scratch
decks of the ring bench's circuit, one for each start), so the bench keeps
its single deck for all cases.

Each case now runs for 9 ns plus 0.4 ns a band code (10 ns plus 0.5 ns
before), which still holds four periods after the 3 ns start-up at the
slowest case of ss (band 31 at 0.5 V, 3.78 ns). The bench printed cpu_s =
159.5, 137.0 and 218.6 at tt, ss and ff, 515 s in all, against 181, 171 and
248 s with the old windows (the same command on the new ring, on a loaded
machine). Over the three corners the shorter windows moved low_mhz by at
most 0.3 MHz, high_mhz by at most 0.1 MHz and overlap_pct by at most 0.11
points.
