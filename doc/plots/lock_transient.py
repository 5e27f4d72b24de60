#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock_transient.py    plot the locked run of the loop bench
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots/lock_transient.py RUN_FOLDER OUTPUT.png
# RUN_FOLDER is the loop bench's folder of one corner under build/signoff,
# holding loop_run.dat, the one locked deck whose figures the bench printed.
# The PNG in this folder was written by this script from the loop bench at
# tt on the extracted ring in the sign-off run of be12f8a (.ci/run on a
# clean clone, build/signoff/injclock/spec/loop/tt, code 83).
# The deck ends with the ten cycles of the step run, which are cut off at
# the first comparison that the 45 degree step moves.

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop                         # noqa: E402
import ngspice                      # noqa: E402


def main(folder, output):
    run = pathlib.Path(folder) / "loop_run.dat"
    if not run.is_file():
        sys.exit(f"{folder}: no loop_run.dat")
    data = ngspice.read_table(run)
    edges, error = loop.errors(data)
    stepped = np.flatnonzero(error < -loop.STEP_45 / 2)
    cut = stepped[0] if stepped.size else error.size
    edges, error = edges[:cut], error[:cut]
    keep = data["time"] <= edges[-1]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)

    top.plot(edges * 1e9, error * 1e12, "o-", markersize=3)
    top.axhline(25, color="grey", linestyle="--", linewidth=0.8)
    top.axhline(-25, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylim(-130, 40)
    top.set_ylabel("error at PFD (ps)")

    bottom.plot(data["time"][keep] * 1e9, data["v(vctrl)"][keep] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")

    top.set_title("Transistor loop, 0.1 ns reference step, injection on")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"largest error over the last 16 cycles = {np.max(np.abs(error[-16:])) * 1e12:.2f} ps")


if __name__ == "__main__":
    main(*sys.argv[1:3])
