# PFD: flags held in reset with the divider

## 1. Failure

While div_rst held the divider, the PFD's phase flip-flops kept running. The
reference edge that came during the hold set up, and no divided edge cleared
it, so the first comparison after the release paired the first divided edge
with a reference edge one period earlier and read late by nearly a whole
reference period. The tristate PFD kept that pairing, so a ring fast by a
fraction x closed the gap at x times 10 ns a cycle, and a ring up to about
3.6 % fast read slow over the 32 counted cycles of a band step. The band
search then ended one band fast (note "model: band search reads a slightly
fast ring as slow").

The table below gives the band that the band search and the test at vlow
ended on in the model before the fix, with the fitted table of each corner
scaled so that band 7 runs fast at vmid by the given fraction. Band 8 is
slow at vmid in every case, so band 7 is the right band. Each entry is one
start-up of `analysis.Loop` (model, Python port of the logic).

| Ring at vmid against 800 MHz | tt | ss | ff |
|------------------------------|----|----|----|
| +1 %                         | 6  | 6  | 5  |
| +3 %                         | 6  | 7  | 6  |

After the fix, every entry is band 7.

The pfd testbench shows the same fault on the schematic. With C1 of the
reset gate tied to vss in the netlist (the PFD as it was), release_ok was 0
at tt. A flag was set during each of the three holds, and after the hold
with an early divided edge (a fast ring) lead read 0.

## 2. Fix

The reset gate is now an a221oi_2 whose C1 input takes div_rst through a
dlygate4sd3_1, so the flip-flops' reset is asserted when both flags are
set, while both driven flags are high, or while the delayed div_rst is set.
div_rst is the logic's output that also drives the divider's rst. The
reference edge that clears div_rst reaches the flip-flops while their reset
is still held, so the first comparison after the release pairs the first
divided edge with the next reference edge. lead and wide keep the last
comparison through the hold.

The port list of the pfd is given in the table below. div_rst is the only
new port.

| Port    | Direction | Function                                           |
|---------|-----------|----------------------------------------------------|
| vdd     | supply    | 1.8 V                                              |
| vss     | supply    | ground                                             |
| ref     | in        | buffered reference (refb)                          |
| div     | in        | divided clock                                      |
| div_rst | in        | holds both phase flip-flops in reset while high    |
| up, upb | out       | pump up switch and its complement                  |
| dn, dnb | out       | pump down switch and its complement                |
| lead    | out       | divided edge first at the last comparison, held    |
| wide    | out       | last comparison wider than the window, held        |

The reset must end later after the reference edge than the flip-flop's
removal time, or that edge sets up again. The kit's timing library gives
0.30 ns at tt and 0.62 ns at ss (1.60 V, 100 °C) for fast edges. A kit
dfrtp_1 clocked by ref drops div_rst only 0.23, 0.34 and 0.17 ns after the
reference edge at the PFD (tt, ss, ff, pfd testbench), so the delay gate
holds the reset for its own delay longer, 0.50 ns at tt and 0.97 ns at ss
(1.60 V) in the same library. The reset then still ends long before the first
divided edge, which follows the divider's release by N ring cycles.

In the model, a step with div_rst clears both detectors (the flags and the
pump's), and the reference edge at the divider's release is not compared.

## 3. Results

Every figure below comes from `signoff sim signoff/injclock.toml pfd
--corner CORNER --out build/sim_pfd_CORNER` on the schematic, with the run
cache emptied before each run. The release deck holds div_rst across two
reference edges with div idle and then releases it with the divided edge
1 ns late, holds it across one edge with div idle and then 1 ns early, and
across one edge with div toggling and then 1 ns late. release_ok is 1 when
up and dn stay low from 2 ns after div_rst rises to the first comparison,
the first flag of that comparison is as wide as its error within 0.5 ns,
both flags are low 2 ns after its later edge, and lead reads its sign.

| Figure              | tt    | ss    | ff    |
|---------------------|-------|-------|-------|
| release_ok          | 1     | 1     | 1     |
| lead_ok, wide_ok    | 1, 1  | 1, 1  | 1, 1  |
| reset_ps            | 213.6 | 309.7 | 146.5 |
| dead_zone_ps        | 10    | 20    | 20    |
| cpu_s               | 82.8  | 109.6 | 104.6 |

The bench before the change, on the PFD before the change, gave reset
pulses of 208.0, 299.8 and 143.9 ps and the same dead zones, which come
from the pump's offset (it charges up at zero error). Its CPU time was
75.4, 75.2 and 77.2 s. Both sets of CPU times were taken with other
simulations sharing the machine, and the release deck alone took 12.6 s
at tt against 27.4 s at a 20 ps step limit. With the a221oi_2, the output
also discharges the internal nodes of its pull-up stack at the falling
edge, which lengthens the pulse by 9.9 ps at ss and 2.6 ps at ff. Three
other mappings of the same function were simulated in the bench's error
deck before the delay gate was added, with div_rst driven by the kit flop,
as the table below shows.

| Reset gate and inputs (A1 A2, B1 B2)       | ss (ps) | ff (ps) |
|--------------------------------------------|---------|---------|
| a221oi_2, qup qdn, up dn (chosen)          | 310.5   | 144.9   |
| a221oi_2, qdn qup, up dn                   | 312.1   | 145.5   |
| a221oi_2, up dn, qup qdn                   | 274.8   | 132.1   |
| a221oi_1, up dn, qup qdn                   | 308.2   | 142.3   |

None holds both ends, because the kit flip-flop's reset path spreads by
2.1 from ff to ss against a window of 2 (note "PFD: reset pulse spread wider
than its window"). The chosen mapping keeps the pulse nearest to what it was
at every corner.

The logic bench (`signoff sim signoff/injclock.toml logic --out
build/sim_logic`, RTL closed around the model) passed all 36 cases. Its
case search_reads_fast_ring scales the tt table so that a band runs 1 % or
3 % fast at vmid and the next slower band is slow there by more than 1 %.
The search ended on that band in both cases (band 4 at 1 %, band 7 at 3 %).
The Python port of the logic around the model before the fix ended the same
two cases on bands 3 and 6. The model's cold
start at N = 8 (`python3 -m model.analysis tests/cases/parameters_CORNER.json
--ratio 8`) now ends on band 7 at tt, 0 at ss and 20 at ff, where it ended
on 6, 0 and 18 before.

## 4. Open items

The reset pulse at ss is 9.7 ps over its window, and at ff 3.5 ps under
it. The fitted parameter sets in tests/cases come from the PFD before the
change. The loop bench, whose div_rst now holds the PFD as well as the
divider, has not been run with it.
