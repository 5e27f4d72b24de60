#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise.py    phase noise estimate by source, from a noise run
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots/phase_noise.py [OUTPUT.png]
# The script runs the noise bench itself (about 40 s of CPU), so that the
# plot can't disagree with the design that it is drawn from. It reads the
# sources from the run folder and the parameter set that the run names in
# its log, and it fails where its own total differs from the run's.
# The PNG in this folder was written by make phase_noise at commit 54016d1
# (extracted ring, tests/cases/parameters_tt.json), 4.071 ps in all.

import json
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import noise             # noqa: E402
from model.parameters import Parameters  # noqa: E402

CORNER = "tt"
OUT    = pathlib.Path("build/noise_plot")
RUN    = OUT / "spec" / "noise" / CORNER

LABELS = {"ring": "ring devices", "vtoi": "vtoi and bias", "reference": "reference (-150 dBc/Hz)",
          "refbuf": "refbuf", "pulse": "pulse_gen", "pump": "charge_pump",
          "filter": "loop_filter R", "total": "total"}


def run_bench():
    shutil.rmtree(ROOT / OUT, ignore_errors=True)
    command = ["signoff", "sim", "signoff/injclock.toml", "noise", "--corner", CORNER,
               "--out", str(OUT)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        sys.exit(f"phase_noise: the noise bench failed (exit {result.returncode})")


def printed(log, name):
    found = re.findall(rf"^{name}\s*=\s*([0-9.eE+-]+)\s*$", log, re.M)
    if not found:
        sys.exit(f"phase_noise: {name} not printed in {RUN / 'command.log'}")
    return float(found[-1])


def main(output=ROOT / "doc/plots/phase_noise_tt.png"):
    run_bench()

    # sources and parameter set of the run
    log = (ROOT / RUN / "command.log").read_text()
    named = re.findall(r"^# parameters:\s*(\S+)", log, re.M)
    if not named:
        sys.exit("phase_noise: the run names no parameter set")
    sources = json.loads((ROOT / RUN / "noise_sources.json").read_text())
    parameters = Parameters.load(ROOT / "tests/cases" / named[-1])
    result = noise.estimate(parameters, sources, sources["band"], sources["vctrl"])
    total_ps = result["rms_s"] * 1e12
    if abs(total_ps - printed(log, "jitter_estimate_ps")) > 0.001:
        sys.exit(f"phase_noise: {total_ps:.3f} ps here against "
                 f"{printed(log, 'jitter_estimate_ps'):.3f} ps in the run")

    # plot
    frequency = result["frequency"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(frequency, result["free_running"], color="grey", linestyle=":",
                  label="ring free-running")
    for name in noise.SOURCES:
        share = result["shares"][name] * 1e12
        axes.semilogx(frequency, result["psd"][name], linewidth=1.0,
                      label=f"{LABELS[name]}, {share:.2f} ps")
    axes.semilogx(frequency, result["psd"]["total"], color="black", linewidth=1.6,
                  label=f"total, {total_ps:.2f} ps rms")
    axes.set_ylim(-170, -60)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate, {sources['corner']}, band {sources['band']}, "
                   f"{sources['vctrl']:.3f} V, injection on, beta {result['beta']:.2f}",
                   fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"parameters = {named[-1]}")
    print(f"jitter_estimate_ps = {total_ps:.3f}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
