#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vtoi_step.py    ring frequency after a small vctrl step
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fit                          # noqa: E402
import ngspice                      # noqa: E402


def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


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
    cases, measured = fit.ring_table()
    table, _, _, _ = fit.ring_parameters(corner, cases, measured)
    band, vctrl = fit.locked_point(table)
    located = cpu()
    result = fit.vtoi_step(band, vctrl)
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"step_mv = {fit.VTOI_STEP_V * 1e3:.1f}")
    report(result)
    print(f"step_cpu_s = {cpu() - located:.1f}")
    print(f"cpu_s = {cpu() - started:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
