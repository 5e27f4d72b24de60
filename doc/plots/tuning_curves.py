#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning_curves.py    plot the ring's tuning curves at three corners
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots/tuning_curves.py [OUTPUT.png]
# Runs the tuning bench at tt, ss and ff on the extracted ring, two corners at
# a time, into build/tuning_CORNER, then draws every band against vctrl.
# Given --plot-only, it draws from the folders already there. The PNG in this
# folder was written by make tuning at commit ed4dcd0 on the extracted ring
# (249.0, 246.9 and 314.4 s of CPU at tt, ss and ff).

import io
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402
import numpy as np                  # noqa: E402
from PIL import Image               # noqa: E402

ROOT        = pathlib.Path(__file__).resolve().parents[2]
CORNERS     = ("tt", "ss", "ff")
WORKERS     = 2
OUTPUT      = ROOT / "doc/plots/tuning_curves.png"
TARGETS_MHZ = (600.0, 700.0, 800.0)


# ----------------------------------------------------------------------------
# Sweeps
# ----------------------------------------------------------------------------

def simulate(corner):
    command = ["signoff", "sim", "signoff/injclock.toml", "tuning",
               "--corner", corner, "--out", f"build/tuning_{corner}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / f"build/tuning_{corner}.log").write_text(result.stdout + result.stderr)
    return corner, result.returncode


def table(corner):
    found = sorted((ROOT / f"build/tuning_{corner}").rglob("tuning.csv"))
    if not found:
        sys.exit(f"build/tuning_{corner}: no tuning.csv")
    data = np.loadtxt(found[-1], delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] == 0:
        sys.exit(f"{found[-1]}: empty")
    return data


# ----------------------------------------------------------------------------
# Plot
# ----------------------------------------------------------------------------

def draw(output):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(9, 3.6), sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, corner in zip(axes, CORNERS):
        data = table(corner)
        for band in np.unique(data[:, 0]).astype(int):
            rows = data[data[:, 0] == band]
            axis.plot(rows[:, 1], rows[:, 2], "-", marker=".", markersize=2,
                      linewidth=0.7, color=colours(band / 31))
        axis.axhspan(600, 800, color="grey", alpha=0.15, linewidth=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
        axis.set_xlim(0.5, 1.3)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    bar = figure.colorbar(plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, 31)),
                          ax=axes, fraction=0.03, pad=0.02)
    bar.set_label("band")
    figure.suptitle("Extracted ring, 32 bands, tuning bench", y=1.02)
    # a 256-colour palette keeps the PNG near a third of its RGBA size
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=80, bbox_inches="tight")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(256).save(output, optimize=True)


def summary():
    for corner in CORNERS:
        data = table(corner)
        bands = np.unique(data[:, 0]).astype(int)
        low = np.array([data[data[:, 0] == band][:, 2].min() for band in bands])
        high = np.array([data[data[:, 0] == band][:, 2].max() for band in bands])
        holding = {target: [int(band) for band in bands if low[band] <= target <= high[band]]
                   for target in TARGETS_MHZ}
        spans = 100 * (high - low) / low
        print(f"{corner}: " + ", ".join(
            f"{target:g} MHz in bands {min(found)} to {max(found)}" if found else f"{target:g} MHz in no band"
            for target, found in holding.items())
            + f", span {spans.min():.1f} to {spans.max():.1f} %")


def main(arguments):
    plot_only = "--plot-only" in arguments
    names = [argument for argument in arguments if not argument.startswith("--")]
    output = pathlib.Path(names[0]) if names else OUTPUT

    if not plot_only:
        with ThreadPoolExecutor(WORKERS) as pool:
            failed = [corner for corner, code in pool.map(simulate, CORNERS) if code]
        if failed:
            sys.exit("tuning bench failed at " + " ".join(failed)
                     + ", see build/tuning_CORNER.log")

    draw(output)
    summary()
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
