# CPU of the flow bench, attempt 2

## 1. Change

Pin access took about two thirds more CPU than wall time with two threads,
so the flow was run with NUM_CORES = 1 to see whether the threads' own
overhead made up the CPU time that attempt 1 left.

## 2. Run

Run: `python3 benches/flow.py` with NUM_CORES = 1 on commit 8fa2210, empty
HOME, eight cores shared with other simulations. The run was stopped in the
detailed router's second pass, once both pin access steps had been timed.

## 3. Result

Pin access took 2 minutes 49 seconds of CPU in global routing and 3 minutes
34 seconds in detailed routing, against 3.0 and 3.6 minutes with two
threads, and the router's first pass 1 minute 11 seconds against 1 minute
14 seconds. One thread saves almost no CPU and doubles the wall time, so the
bench stays at two. Pin access on the kit's cells costs about 3 minutes of
CPU each time the flow runs it, which alone takes 6 of the 8 minutes of the
budget.
