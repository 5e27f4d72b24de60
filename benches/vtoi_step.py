#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vtoi_step.py    ring frequency after a small vctrl step
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import resource
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fit                          # noqa: E402
import ngspice                      # noqa: E402
from model import measure           # noqa: E402
from model.parameters import Parameters     # noqa: E402

# deck
SETTLE      = 40e-9                 # start-up tail of the vtoi before the step
AFTER       = 50e-9
STEP_V      = 0.025
RAMP        = 20e-12
STEP        = 10e-12

# response
BASELINE    = 5e-9                  # before the step
LATE        = 5e-9                  # each of the two late windows
SETTLE_AT   = 5e-9
ONE_POLE    = 0.02                  # largest misfit of the one-pole fit, of the change
DRIFT       = 0.01                  # largest drift of the baseline or the end, of the change
RESOLUTION  = 1e-4                  # least change, of the frequency


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# ----------------------------------------------------------------------------
# Step deck
# ----------------------------------------------------------------------------
# The fit's free-running oscillator, its vctrl source replaced by a ramp of
# 20 ps after the settling time. The ring starts from its operating point,
# and the vtoi's lines take the same slow tail from the static ring current
# to the oscillating one as they do after a step, a drift of about 5 MHz.
# After 30 ns that drift still moved the baseline by 0.9 % of the change at
# ss, so the step waits 40 ns (0.24 %).

def deck(vctrl, vdd):
    text = fit.oscillator(vdd, False)
    line = f"vctrl  vctrl 0 {fit.VMID}"
    if text.count(line) != 1:
        raise ngspice.SimulationError("vtoi_step: the oscillator's vctrl source not found")
    source = (f"vctrl  vctrl 0 pwl(0 {vctrl:.5f} {SETTLE:.5e} {vctrl:.5f} "
              f"{SETTLE + RAMP:.5e} {vctrl + STEP_V:.5f})")
    return text.replace(line, source)


def crossings(band, vctrl, name="vtoi_step"):
    """Zero crossings of p0 - n0 in the step deck at band and vctrl."""
    vdd = ngspice.supply()
    control = [ngspice.save(fit.FREE)] + fit.band_alters(band, vdd) + [
        f"tran {STEP:.4g} {SETTLE + AFTER:.6g}", f"wrdata {name}.dat " + " ".join(fit.FREE)]
    ngspice.run(name, deck(vctrl, vdd), "\n".join(control), kit=("sky130_fd_sc_hd__dfrtp_1",))
    table = ngspice.read_table(fit.folder() / f"{name}.dat")
    return measure.crossings(table["time"], table["v(p0)"] - table["v(n0)"], 0.0, "both")


# ----------------------------------------------------------------------------
# Response
# ----------------------------------------------------------------------------
# Every pair of crossings two apart spans one period, and its inverse is the
# mean frequency over that span. The one-pole fit therefore compares each
# span with the mean of the model over the same span, which keeps the spans
# that straddle the step.

def windows(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{edges.size} ring crossings, or not in order")
    return edges[:-2], edges[2:], 1 / (edges[2:] - edges[:-2])


def one_pole_mean(start, stop, moment, base, change, tau):
    """Mean over each span of base + change (1 - exp(-(t - moment) / tau))
    after moment, base before it."""
    def integral(time):
        late = np.maximum(time - moment, 0.0)
        return base * time + change * (late - tau * (1 - np.exp(-late / tau)))
    return (integral(stop) - integral(start)) / (stop - start)


def response(edges, moment, after=AFTER):
    """Time constant, fast fraction, mean delay and settling of the
    frequency after a step at moment, from the ring's zero crossings."""
    edges = np.asarray(edges, dtype=float)
    start, stop, frequency = windows(edges)
    middle = (start + stop) / 2
    end = moment + after
    if stop[-1] < end - 0.5 * LATE or start[0] > moment - BASELINE:
        raise ValueError("the crossings do not cover the baseline and the run after the step")

    # baseline and final value
    before = frequency[(start >= moment - BASELINE) & (stop <= moment)]
    early = frequency[(middle >= end - 2 * LATE) & (middle < end - LATE)]
    late = frequency[(middle >= end - LATE) & (middle <= end)]
    if min(before.size, early.size, late.size) < 3:
        raise ValueError("too few periods before the step or at the end of the run")
    halves = before[before.size // 2:].mean() - before[:before.size // 2].mean()
    base, final = before.mean(), late.mean()
    change = final - base
    if abs(change) < RESOLUTION * base:
        raise ValueError(f"frequency change {change / 1e6:.4f} MHz below the resolution")
    if abs(halves) > DRIFT * abs(change):
        raise ValueError(f"baseline drifts {100 * halves / change:.2f} % of the change "
                         "before the step")
    if abs(late.mean() - early.mean()) > DRIFT * abs(change):
        raise ValueError(f"frequency still moves {100 * (late.mean() - early.mean()) / change:.2f}"
                         f" % of the change in the last {LATE * 1e9:.0f} ns, not settled")

    # fraction of the change along the run
    after_step = start >= moment
    fraction = (frequency - base) / change
    first = float(fraction[np.flatnonzero(after_step)[0]])
    reached = np.flatnonzero(after_step & (fraction >= 1 - np.exp(-1)))
    if reached.size == 0:
        raise ValueError("the frequency never reaches 63 % of its change after the step")
    pair = slice(reached[0] - 1, reached[0] + 1)
    t63 = max(float(np.interp(1 - np.exp(-1), fraction[pair], middle[pair])) - moment, 0.0)
    settle = 100 * abs(1 - float(np.interp(moment + SETTLE_AT, middle, fraction)))

    # Mean delay, the area above the normalised response, which sets its
    # phase at low frequency. It is read from the phase that the ring lost
    # against an instant step, counted in crossings up to the late windows.
    counted = np.flatnonzero((edges >= moment) & (edges <= end - LATE))
    cycles = (counted[-1] - counted[0]) / 2 + base * (edges[counted[0]] - moment)
    delay = (final * (edges[counted[-1]] - moment) - cycles) / change

    # one-pole fit
    used = start >= moment - BASELINE

    def misfit(values):
        return (one_pole_mean(start[used], stop[used], moment, values[0], values[1],
                              values[2]) - frequency[used]) / change

    scale = [abs(change), abs(change), max(t63, STEP)]
    solution = optimize.least_squares(misfit, [base, change, scale[2]], x_scale=scale,
                                      bounds=([-np.inf, -np.inf, 1e-13], np.inf))
    if not solution.success:
        raise ValueError(f"one-pole fit failed: {solution.message}")
    fitted = solution.x
    worst = float(np.max(np.abs(misfit(fitted))))

    described = worst <= ONE_POLE and 0 < fitted[2] <= after / 4
    return dict(tau_s=float(fitted[2]) if described else t63, one_pole=described,
                fit_tau_s=float(fitted[2]), misfit=worst, t63_s=t63, delay_s=float(delay),
                first_fraction=first,
                settle_pct=settle, change_hz=float(change), base_hz=float(base))


# ----------------------------------------------------------------------------
# Locked point
# ----------------------------------------------------------------------------
# The fit's ring table and the logic's band search give the band and vctrl
# of 800 MHz, as the model bench finds them.

def locked_point(corner):
    target = fit.TARGET_HZ
    cases, measured = fit.ring_table()
    g, u, w, _ = fit.fit_bands(cases, measured)
    values = {field.name: 0.0 for field in dataclasses.fields(Parameters)
              if field.default is dataclasses.MISSING}
    values.update(corner=corner, vdd=ngspice.supply(), reference_hz=fit.REFERENCE_HZ,
                  ring_vctrl_v=list(fit.TABLE_VCTRL), ring_hz=fit.band_table(g, u, w))
    table = Parameters(**values)
    band = fit.search_band(table, target)
    vctrl = fit.vctrl_for(table, band, target)
    if vctrl is None:
        raise ngspice.SimulationError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    return band, vctrl


def step(band, vctrl, name="vtoi_step"):
    return response(crossings(band, vctrl, name), SETTLE)


def report(result):
    method = "one-pole fit" if result["one_pole"] else "63 % time, the one-pole fit misses"
    print(f"# vtoi_tau_ns by {method} (fit {result['fit_tau_s'] * 1e9:.3f} ns, misfit "
          f"{100 * result['misfit']:.2f} % of the change, 63 % at {result['t63_s'] * 1e9:.3f} ns)")
    print(f"vtoi_tau_ns = {result['tau_s'] * 1e9:.4g}")
    print(f"vtoi_first_period_pct = {100 * result['first_fraction']:.2f}")
    print(f"vtoi_settle_5ns_pct = {result['settle_pct']:.3f}")
    print(f"vtoi_mean_delay_ns = {result['delay_s'] * 1e9:.4g}")
    print(f"vtoi_tau_one_pole = {int(result['one_pole'])}")
    print(f"vtoi_misfit_pct = {100 * result['misfit']:.2f}")
    print(f"vtoi_change_mhz = {result['change_hz'] / 1e6:.4f}")


def main():
    started = cpu()
    corner = ngspice.environment()["SIGNOFF_CORNER"]
    band, vctrl = locked_point(corner)
    located = cpu()
    result = step(band, vctrl)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"step_mv = {STEP_V * 1e3:.1f}")
    report(result)
    print(f"step_cpu_s = {cpu() - located:.1f}")
    print(f"cpu_s = {cpu() - started:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
