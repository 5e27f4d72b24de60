# model: band search reads a slightly fast ring as slow

## 1. Failure

While div_rst holds the divider, reference edges still set the PFD's up
flag and no divided edge clears it. The first comparison after the release
therefore spans from that stale up flag to the first divided edge, close to
a whole reference period (+8.9 ns in the trial of band 7 at N = 8 with the
synthetic set). The tristate PFD keeps this phase from then on, so a ring
that is fast by a fraction x eats it at x times 10 ns a cycle. lead holds a
majority of the 32 counted cycles only if the error crosses zero within
about 32 cycles of the release, which needs x above about 1/32.

A start-up of the model with the synthetic set and every band of the ring
table set to one frequency, at tt and N = 8, gave the results below. Each
row is one start-up of `analysis.Loop` stopped at the end of the band
search. A ring up to 3 % fast read slow in every trial.

| Ring against 800 MHz | Band chosen | Reading                  |
|----------------------|-------------|--------------------------|
| +0.5 % to +2.5 %     | 0 to 2      | slow in most trials      |
| +3.0 %               | 9           | mixed                    |
| +3.5 % to +5 %       | 30, 31      | fast in every trial      |
| -1 %, -3 %           | 0           | slow in every trial      |

With the synthetic set the search chose band 7 at N = 8, although band 8
is the last band faster than 800 MHz at vmid (805.6 MHz, 0.7 % fast). The
loop then locked at vctrl 0.810 V in place of about 0.88 V. The vlow test
has the same blind zone, so a band that is still up to about 3 % fast at
vlow is not moved to the next slower band.

## 2. Status

The sequencer follows the algorithm of the architecture, Section 4, and is
not changed, because the logic and its reference must stay the same. The
bias can leave the locked vctrl as far below vmid as one band step plus
3 % of frequency, and below vlow by up to 3 % of frequency. This is still
inside the vctrl window with the synthetic set, but it has not been checked
against fitted parameters at ss and ff. Clearing the PFD together with the
divider, or counting lead over a longer window after the release, would
remove it.

## 3. After the lockstep port

The table above was made with the first sequencer, which took each
comparison two edges after it was made. The sequencer now follows the RTL
and takes it three edges later, so the first counted comparison comes 12
cycles after the divider release, and a ring up to about 3.6 % fast reads
slow. With the synthetic set the search now ends on band 6 at N = 8. With
the fitted sets the model locks at every corner (bands 6, 0 and 18 at tt,
ss and ff, vctrl 0.77, 0.84 and 0.78 V, from `python3 -m model.analysis
tests/cases/parameters_CORNER.json --ratio 8`). The bias stays open in the
pending list until the PFD is cleared together with the divider.

## 4. Closed

The PFD's phase flip-flops are now held in reset while div_rst is set
(note "PFD: flags held in reset with the divider"), and the model clears both
detectors on the same signal. The logic bench case search_reads_fast_ring
with the ring 1 % and 3 % fast at a band edge ends in the right band.
