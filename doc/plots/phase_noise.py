#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# phase_noise.py    plot the phase noise estimate by source
# ----------------------------------------------------------------------------
# Usage: python3 doc/plots/phase_noise.py SOURCES.json OUTPUT.png [PARAMETERS.json]
# SOURCES.json is noise_sources.json as the noise bench writes it into its
# run folder, or the record of the run at tt in tests/cases/noise_sources_tt.json.
# PARAMETERS.json defaults to tests/cases/parameters_synthetic.json. The PNG
# in this folder was written by this script from the noise bench's run at tt
# on the extracted ring (signoff sim signoff/injclock.toml noise --corner tt),
# with tests/cases/parameters_tt.json, the fit of the same ring.

import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt     # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import noise             # noqa: E402
from model.parameters import Parameters  # noqa: E402

LABELS = {"ring": "ring devices", "vtoi": "vtoi and bias", "reference": "reference (-150 dBc/Hz)",
          "refbuf": "refbuf", "pulse": "pulse_gen", "pump": "charge_pump",
          "filter": "loop_filter R", "total": "total"}


def main(sources_path, output, parameters_path=ROOT / "tests/cases/parameters_synthetic.json"):
    sources = json.loads(pathlib.Path(sources_path).read_text())
    parameters = Parameters.load(parameters_path)
    result = noise.estimate(parameters, sources, sources["band"], sources["vctrl"])
    frequency = result["frequency"]

    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    axes.semilogx(frequency, result["free_running"], color="grey", linestyle=":",
                  label="ring free-running")
    for name in noise.SOURCES:
        share = result["shares"][name] * 1e12
        axes.semilogx(frequency, result["psd"][name], linewidth=1.0,
                      label=f"{LABELS[name]}, {share:.2f} ps")
    axes.semilogx(frequency, result["psd"]["total"], color="black", linewidth=1.6,
                  label=f"total, {result['rms_s'] * 1e12:.2f} ps rms")
    axes.set_ylim(-170, -60)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate, {sources['corner']}, injection on, "
                   f"beta {result['beta']:.2f}", fontsize=10)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"jitter_estimate_ps = {result['rms_s'] * 1e12:.3f}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: phase_noise.py SOURCES.json OUTPUT.png [PARAMETERS.json]")
    main(*sys.argv[1:4])
