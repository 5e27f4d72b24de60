# logic: bench exited in the fault's copy before its first case

## 1. Failure

In the sign-off run of commit 83b47e8 the planted logic slip was not caught.
The logic bench in the fault's copy stopped with "no results from the
cases", and cases.log showed `ImportError: cannot import name 'measure' from
partially initialized module 'model'`, raised from benches/model.py. The
bench is started as `python3 benches/logic.py`, so the benches folder is
first on Python's path, and it put the project root in front only when the
root was not on the path already. In the copy the root was on the path,
behind the benches folder, and the simulator's Python, which inherits that
path, took benches/model.py for the model package.

## 2. Fix

The bench now puts tb and the root at the front of the path and leaves the
benches folder out before it starts the simulator, and the harness puts the
root first unless it is first already. Run with the root on PYTHONPATH, as
in the copy, `signoff sim signoff/injclock.toml logic` failed before the fix
and gave 0 failures of 34 cases after it; on a clean clone with the slip
applied it gave 32 failures.
