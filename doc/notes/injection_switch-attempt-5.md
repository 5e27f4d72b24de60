# Injection switch, attempt 5: 7 um low-threshold switch as seven 1 um fingers, lock range 0.956 % at ss

## 1. Change

Attempt 4 (7 um low-threshold switch, one 7.0 um finger, short pulse) was
drawn in the old ring layout. The ring was then redrawn with every matched
device at one orientation (note "Ring layout with every device at one orientation"), and the
switch of attempt 4 was put into that layout. The redrawn stage holds the
switch and its dummy in a slot sized for fingers of 1 um, so the switch and
its dummies MI0, MD1 to MD3 were drawn as seven 1.0 um fingers (7 um in
all, L = 0.15), with the short-pulse pulse_gen of attempts 1 to 4.

One finger of 5.0 or 7.0 um, the kit's wider bins, was tried first in the
same layout with switch_fingers set to 1. Both broke the layout: the wider
finger overlaps the stage's neighbouring rows, and the ring's DRC and LVS
failed (5.0 um: a met3 width error at (9.957, -5.083), and vss shorted to
vbn and band3 to band4 through the substrate; 7.0 um: 33 met3 spacing
errors, and vddr shorted to vss). `signoff run signoff/ring.toml --only
drc,lvs` after `make layout`, on copies of commit 4a77239.

## 2. Runs

At commit 4a77239 (branch of the switch merged into the redrawn ring):

- `signoff run signoff/ring.toml --only drc,lvs` after `make layout`: DRC zero, LVS match
- `signoff sim signoff/injclock.toml ring --corner ss` (extracted ring)
- `signoff sim signoff/injclock.toml fit --corner ss` (extracted ring)

## 3. Results

| Figure                          | attempt 4 (old layout, one 7.0 um finger) | attempt 5 (redrawn, seven 1.0 um fingers) |
|---------------------------------|-------------------------------------------|-------------------------------------------|
| ring's highest frequency, ss    | 874.3 MHz                                 | 858.9 MHz                                 |
| switch_us, ss                   | 1098.1 uS                                 | 733 uS                                    |
| lock_range_pct, ss              | 1.061                                     | 0.956                                     |
| beta, ss                        | 0.966                                     | 0.57                                      |

The seven narrow fingers conduct a third less than one wide finger of the
same total width. The kit fits each width bin on its own, and at ss with
the source at half the supply and 10 mV across it, the low-threshold nfet
gave 106, 128, 144, 155 and 157 uS per um at W = 1.0, 1.65, 3.0, 5.0 and
7.0 um (DC decks of single devices, one finger each). The seven fingers
also add their drain and gate capacitance to p0 and n0 and to the dummies'
nodes, which took the top of the ring at ss to 858.9 MHz, below the plan's
880 MHz margin for the extracted ring.

Both the lock range at ss (at least 1 %) and the ring's top margin missed,
so this switch was not taken into the design. The design keeps the
low-threshold switch at 3 um, three 1.0 um fingers, with the earlier
pulse_gen (phase spacing, attempt 6).
