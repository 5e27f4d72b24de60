# Fine time step only in the measured window

## 1. Failure

The injected run was meant to use a 6.25 ps step limit (200 steps a period at 800 MHz) in the last eight reference cycles and a coarser limit before them. The step limit is a parameter of the tran command and resume takes none, so the limit can't change at the start of the window. With 6.25 ps over the whole run the bench took 157 to 175 s of CPU time at the typical corner, over its two-minute budget.

## 2. Fix

The injected run uses a 10 ps limit throughout. The nominal typical corner was run at both limits with the same cells, and the figure moved by less than 0.01 degree, as the table below shows.

| Step limit | spacing_error_deg | CPU time |
|------------|-------------------|----------|
| 6.25 ps    | 2.112             | 157 s    |
| 10 ps      | 2.106             | 110 s    |
