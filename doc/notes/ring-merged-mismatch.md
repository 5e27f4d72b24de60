# Merged fingers carrying one finger's mismatch

## 1. Failure

The benches merge the extracted ring's parallel fingers into one instance
(note "Extracted ring: one device a finger"). The merged instance carried
m = N and no mult. The kit's device subcircuits divide the threshold draw
by the square root of l w mult, and m does not enter that expression, so a
merged device drew the spread of one finger for all N of them. The ring's
starving devices (2/0.3 and 1/0.3, 40 fingers) thus carried 6.3 times their
spread, and the five-finger devices of the stages 2.2 times. Every figure
of the phase spacing row up to attempt 4 was taken on that mismatch.

## 2. Fix

The merge in benches/ngspice.py writes mult = N beside m = N, for the FETs
and for the MIM units, whose capacitance draw is scaled by the square root
of their area times mult in the same way. In the kit's subcircuits mult
enters only the mismatch expressions and the device line inside carries no
mult, so the merged device conducts as N fingers, not N times N. A test of
the merge on a netlist with known fingers checks m and mult.

## 3. Check

`make mismatch` runs benches/mismatch.py, one deck of the kit's tt section
with its mismatch switch on (seed 1, 300 draws of each device, 9.9 s of
CPU). Each draw is an nfet at 0.9 V on its gate and drain, and the merged
devices are written by the bench's own merge. The target fails when the
merged device's Id σ/mean differs from that of the five separate fingers by
more than 20 %, or its mean Id by more than 5 %. The table gives the run of
the commit that added the target.

| Device                          | Id mean (µA) | Id σ/mean (%) |
|---------------------------------|--------------|---------------|
| five separate 0.8/0.15 fingers  | 133.03       | 9.44          |
| merged, m = 5 and mult = 5      | 133.06       | 9.80          |
| merged, m = 5 only              | 131.97       | 20.76         |
| one 4/0.15 device               | 183.53       | 4.88          |

The merged device lies 3.8 % above the separate fingers in σ/mean, and
without mult it read 2.2 times too high. One device of the same total width
is printed but is no reference. Beside 1/sqrt(l w mult) the kit's
nfet_01v8 scales its threshold draw by (0.035·7/w + 0.965)(0.056/(w l) +
0.999), which is 1.86 for a 0.8/0.15 finger and 1.12 for a 4/0.15 device,
and the wide device also carries 38 % more current at the same bias. Five
0.8 µm fingers therefore scatter about twice as much as one 4 µm device,
merged or not. The kit's pfet_01v8 applies such factors to its corner shift
only.
