#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    phase-domain model figures from the fitted blocks
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fit                          # noqa: E402
import ngspice                      # noqa: E402
import noise                        # noqa: E402
from model import analysis          # noqa: E402
from model import noise as phase_noise   # noqa: E402

RATIOS        = (6, 7, 8)
JITTER_CORNER = "tt"


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def figure(name, value, form="{:.4g}"):
    print(f"{name} = {form.format(value)}")


def model(parameters):
    """Start-up at every ratio, phase margin at each locked point, and the
    relock after the supply step at N = 8."""
    starts = {ratio: analysis.startup(parameters, ratio) for ratio in RATIOS}
    margins = {ratio: analysis.phase_margin_deg(parameters, start["band"], start["vctrl"], ratio)
               for ratio, start in starts.items()}
    relock = analysis.relock_us(parameters, 8, starts[8])
    if not relock["relock_us"] < float("inf"):
        raise RuntimeError(f"no injection lock within {analysis.RELOCK_CYCLES} reference "
                           "cycles after the supply step")
    return starts, margins, relock


def main():
    started = cpu()
    corner = ngspice.environment()["SIGNOFF_CORNER"]

    # fit
    parameters, steps = fit.fit(corner)
    parameters.save(fit.folder() / "parameters.json",
                    f"benches/fit.py within signoff sim signoff/injclock.toml model --corner "
                    f"{corner} (extracted ring)")

    # loop figures
    starts, margins, relock = model(parameters)
    worst = min(margins, key=lambda ratio: margins[ratio][0])
    locked = starts[8]

    # Jitter at the locked point of N = 8, at the typical corner only, where
    # the specification states it. The noise decks cost about a minute.
    noise_started = cpu()
    jitter = None
    if corner == JITTER_CORNER:
        sources = noise.measure(locked["band"], locked["vctrl"], trim=True, code=locked["code"])
        jitter = phase_noise.estimate(parameters, sources, sources["band"], sources["vctrl"], 8)
    noise_cpu = cpu() - noise_started

    print("# model figures: phase-domain model fitted to block simulations of the netlists "
          "that signoff hands over (the ring extracted, where its layout key is set)")
    figure("phase_margin_deg", margins[worst][0])
    figure("phase_margin_ratio", worst, "{:d}")
    for ratio in RATIOS:
        figure(f"phase_margin_n{ratio}_deg", margins[ratio][0])
        figure(f"crossover_n{ratio}_mhz", margins[ratio][1] / 1e6)
    figure("relock_us", relock["relock_us"])
    figure("relock_up_us", relock["step_up_us"])
    figure("relock_down_us", relock["step_down_us"])
    figure("lock_time_us", starts[8]["cycles"] / parameters.reference_hz * 1e6)
    for ratio in (6, 7):
        figure(f"lock_time_n{ratio}_us", starts[ratio]["cycles"] / parameters.reference_hz * 1e6)
    figure("locked_band", locked["band"], "{:d}")
    figure("locked_code", locked["code"], "{:d}")
    figure("locked_vctrl_v", locked["vctrl"])

    if jitter is not None:
        print("# jitter: an estimate from simulated sensitivities and .noise, "
              "not a noise simulation (ngspice's devices are silent in transient)")
        figure("jitter_estimate_ps", jitter["rms_s"] * 1e12)
        for source, seconds in jitter["shares"].items():
            figure(f"jitter_{source}_ps", seconds * 1e12)
    else:
        print(f"# jitter: estimated at {JITTER_CORNER} only, where the specification states it")

    print("# fit of the block simulations at this corner")
    for name, value in parameters.fit.items():
        figure(f"fit_{name}", value)
    figure("fit_cpu_s", sum(steps.values()), "{:.1f}")
    figure("noise_cpu_s", noise_cpu, "{:.1f}")
    figure("cpu_s", cpu() - started, "{:.1f}")


if __name__ == "__main__":
    try:
        ngspice.bench(main)
    except RuntimeError as failure:
        sys.exit(f"model: {failure}")
