# Kick linearity read at the wrong phase

## 1. Failure

The impulse sensitivity is taken from charge kicks into p0, and a second run at half the charge checks that the shift scales with the charge. In the first version the half-charge run stepped through the cycle on its own schedule and its shifts were compared with the full-charge curve at the same nominal phases. In a scratch run of the kick deck at the typical corner (schematic, band 9, vctrl 1.058 V, 10 fC kicks) the check reported 11 % and 24 % of error and stopped the bench. The shifts of the first kicks agreed within 2 %. The later kicks of the two runs did not land at the same phase, because every kick moves the ring and the half-charge run had moved it half as far (10 ps against 20 ps after two kicks). On the rising edge of p0 the sensitivity changes by about 150 rad/pC per cycle, so 10 ps of offset alone gives 10 % of apparent error.

## 2. Fix

The kick train now starts two kick steps ahead of the rising edge of p0, where the sensitivity peaks, and the half-charge run repeats only the first two kicks of the same train. The first kick lands at exactly the same phase in both runs and the second within a few picoseconds. The check then read 1.7 % in the same scratch run, and 2.5 % to 3.8 % in the runs of `signoff sim signoff/injclock.toml noise` at tt, ss and ff. It still stops the bench above 10 %.
