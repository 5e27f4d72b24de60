# CPU of the flow bench, attempt 1

## 1. Change

The first run of the flow bench met its three rows but took 1497.1 s of CPU.
The detailed router's first pass left 690 violations, each of its first four
passes took about two minutes of CPU, and two shorts on met1 inside one
a221oi_1 (nets _0066_ and _0774_) took its stubborn pass 6 minutes 39 seconds
of CPU to clear. Global placement now pads every cell by two sites and
detailed placement by one (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and
CELL_PAD_IN_SITES_DETAIL_PLACEMENT), so that the router has room at the pins,
and the placement density is 0.60 in place of 0.55.

## 2. Run

Run: `signoff sim signoff/injclock.toml flow --out build/flowsim` on the
working tree of commit 8fa2210, two cores for the flow, eight cores shared
with other simulations. The run of `signoff sim` with an empty HOME on the
same commit gave the same figures.

## 3. Result

830.8 s of CPU (823.1 s with the empty HOME) against the budget of 480 s of
the architecture, Section 6. The router's first pass left 435 violations, it
converged in its fifth pass, and its passes took 4.0 minutes. Pin access,
which the stock flow runs once in global routing and again in detailed
routing, took 3.0 and 3.6 minutes and is now the largest part. The slack
moved from 0.428 to 0.452 ns (setup) and from 0.159 to 0.162 ns (hold), with
no routing violation.
