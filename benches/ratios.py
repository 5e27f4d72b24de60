#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# ratios.py    loop figures at one divide ratio, outside CI
# ----------------------------------------------------------------------------

import math
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fit                          # noqa: E402
import loop                         # noqa: E402
import ngspice                      # noqa: E402
from model import analysis          # noqa: E402

RATIOS            = (6, 7, 8)
TRANSISTOR_CORNER = "tt"

def cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

def own_cpu():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime

def figure(name, value, form="{:.4g}"):
    print(f"{name} = {form.format(value)}")

# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_figures(parameters):
    ratio = loop.RATIO
    start = analysis.startup(parameters, ratio)
    margin, crossover = analysis.phase_margin_deg(parameters, start["band"], start["vctrl"], ratio)
    relock = analysis.relock_us(parameters, ratio, start)
    print(f"# model: phase-domain model on the block fits at {loop.TARGET_HZ / 1e6:.0f} MHz")
    figure("model_phase_margin_deg", margin)
    figure("model_crossover_mhz", crossover / 1e6)
    figure("model_lock_time_us", analysis.lock_time_us(parameters, ratio, start))
    figure("model_relock_us", relock["relock_us"])
    figure("model_relock_up_us", relock["step_up_us"])
    figure("model_relock_down_us", relock["step_down_us"])
    figure("model_band", start["band"], "{:d}")
    figure("model_code", start["code"], "{:d}")
    figure("model_vctrl_v", start["vctrl"])

    # The settling time is printed for reference, and a loop that is not
    # steady at the start's controls is reported rather than ending the run.
    try:
        settle = analysis.settle_time(parameters, ratio=ratio, start=start)
        figure("model_settle_us", settle["settle_us"])
    except RuntimeError as failure:
        print(f"# model settling not read: {failure}")
    return start, relock["relock_us"]

# ----------------------------------------------------------------------------
# Locked run on transistors
# ----------------------------------------------------------------------------
# The start and the locked deck are the loop bench's. The step
# run is left out, because the 45 degree step is judged at N = 8 only.

def start_setting(parameters, folder, band, code, vctrl):
    setting, residual, trimmed, free = loop.locked_start(parameters, folder, band, code, vctrl)
    print(f"ring_settled_mhz = {free / 1e6:.2f}")
    print(f"vctrl_start = {trimmed:.4f}")
    print(f"code_start = {setting['code']}")
    print(f"start_model_error_ps = {residual * 1e12:.2f}")
    return setting

def transistor_loop(parameters, folder, start):
    started = cpu()
    setting = start_setting(parameters, folder, start["band"], start["code"], start["vctrl"])
    result = loop.locked_deck(parameters, setting, step_run=False)
    print("# locked run: whole clock on transistors (ring extracted), 0.1 ns reference step")
    figure("code_locked", result["code"], "{:d}")
    figure("lock_error_ps", result["lock"] * 1e12, "{:.2f}")
    figure("final_error_ps", result["final"] * 1e12, "{:.2f}")
    figure("settled_cycles", result["held"], "{:d}")
    figure("pump_drift_ps", abs(result["drift"]) * 1e12, "{:.2f}")
    figure("power_mw", result["power"] * 1e3, "{:.3f}")
    figure("spur_dbc", result["spur"], "{:.2f}")
    figure("locked_mhz", result["frequency"] / 1e6, "{:.2f}")
    figure("cpu_locked_s", result["cpu"], "{:.1f}")
    figure("cpu_transistor_s", cpu() - started, "{:.1f}")

    failures = []
    if abs(result["final"] - parameters.pump_null_s) > 0.25 / loop.TARGET_HZ:
        failures.append("the divided edge settled off the pump null by more than a quarter period")
    if result["held"] < loop.WINDOW or abs(result["drift"]) > loop.DRIFT_LIMIT:
        failures.append("not at equilibrium, vctrl still drifts or the error has not settled")
    return failures

# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    sys.stdout.reconfigure(line_buffering=True)
    if loop.RATIO not in RATIOS:
        raise ngspice.SimulationError(f"INJCLOCK_RATIO {loop.RATIO} is not one of {RATIOS}")
    corner = ngspice.environment()["SIGNOFF_CORNER"]
    folder = fit.folder()
    figure("ratio", loop.RATIO, "{:d}")
    figure("target_mhz", loop.TARGET_HZ / 1e6, "{:.0f}")

    # fit at the ratio's frequency
    parameters, spent = fit.fit(corner, loop.TARGET_HZ)
    parameters.save(folder / "parameters.json",
                    f"benches/fit.py at {loop.TARGET_HZ / 1e6:.0f} MHz, called by "
                    f"benches/ratios.py at {corner} (extracted ring)")
    figure("fit_band", parameters.fit["band_800"], "{:.0f}")
    figure("fit_vctrl_v", parameters.fit["vctrl_800"])
    figure("fit_beta", parameters.fit["beta"])
    figure("fit_kvco_mhz_per_v", parameters.fit["kvco_mhz_per_v"])
    figure("fit_icp_ua", parameters.icp(loop.RATIO) * 1e6)
    figure("cpu_fit_s", sum(spent.values()), "{:.1f}")

    # model
    # The model runs in this process, so its time is the bench's own.
    started = own_cpu()
    try:
        start, relock = model_figures(parameters)
    except RuntimeError as failure:
        sys.exit(f"ratios: model at N = {loop.RATIO}: {failure}")
    figure("cpu_model_s", own_cpu() - started, "{:.1f}")
    failures = []
    if not math.isfinite(relock):
        failures.append(f"model: no injection lock within {analysis.RELOCK_CYCLES} reference "
                        "cycles after the supply step")

    # The locked run at N = 8 is the loop bench's own.
    if corner == TRANSISTOR_CORNER and loop.RATIO != 8:
        failures += transistor_loop(parameters, folder, start)
    else:
        print(f"# locked run on transistors: N = 6 and 7 at {TRANSISTOR_CORNER} only")
    figure("cpu_s", cpu() + own_cpu(), "{:.1f}")
    if failures:
        sys.exit(f"ratios at N = {loop.RATIO}: " + "; ".join(failures))

if __name__ == "__main__":
    ngspice.bench(main)
