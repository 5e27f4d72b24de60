# Fit: pump offset decks over the CPU budget

## 1. Failure

The pump testbench finds the pump's null and the arbiter's balance with three transients at a 5 ps step limit (skew, coarse and fine errors). At tt they took 17, 54 and about 60 s, which alone is over the fit's two minutes a corner.

## 2. Fix

The fit runs one transient of the same PFD and pump circuit at the locked control voltage, with a 50 ps step limit and trtol=1. Errors at the pins are the set errors plus the skew, taken as the median over the cycles, because single crossings between coarse points scatter by 1 to 2 ps. The arbiter's balance is where up and dn reach the latch together, and the held lead must change sign across it, or the fit fails. Eight more cycles bracket the wide window. On the same ten errors at tt the null read 3.49 ps at 5 ps (61 s), 3.08 ps at 25 ps and 2.95 ps at 50 ps with trtol=1 (17 and 12 s).

Runs: scratch decks of `pfd.circuit` with the coarse errors of the pump testbench, tt, schematic, build/work/fit/p5, pa and pb.
