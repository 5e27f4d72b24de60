#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    closed loop on transistors with injection on
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import fit                          # noqa: E402
import ngspice                      # noqa: E402
import step                         # noqa: E402
from circuit import samplers, start_conditions, start_state   # noqa: E402
from model import analysis          # noqa: E402
from model import measure           # noqa: E402

REFERENCE_HZ = 100e6
RATIO        = int(os.environ.get("INJCLOCK_RATIO", "8"))   # N, 6 to 8
TARGET_HZ    = REFERENCE_HZ * RATIO
EDGE         = 100e-12
START        = 2.5e-9               # first reference edge, before the start moves it
RELEASE      = 0.3e-9               # div_rst falls this long after the second reference edge
ENABLE_CYCLE = 2                    # cp_en rises before this reference edge
STEP_CYCLE   = 3                    # reference phase step before this edge
STEP         = 0.1e-9               # reference phase error, R7
STEP_45      = step.STEP            # the step test's reference step, 45 degrees
WINDOW       = 16                   # lock window, reference cycles
LOCKED       = 22                   # reference cycles of the locked run
SETTLE_BAND  = 5e-12                # settled: within this of the final error
DRIFT_LIMIT  = 10e-12               # pump charge per cycle over Icp, in the window
TIME_STEP    = 1 / (150 * TARGET_HZ)  # 8.33 ps

# At 150 steps a ring cycle the divided edges of an 8-cycle deck of the whole
# clock lay 3.2 ps from a run at 400 steps, against 1.6 ps at 200 steps. The
# locked run's lock error moved by -0.5, -0.5 and -0.2 ps (tt, ss, ff) from
# its figures at 200 steps and the spur by at most 0.41 dB, for 0.75 times
# the time points (note "CPU of the sign-off run, attempt 4"). 100 steps
# moved the lock error by 9 ps.

# KLU gives the same waveforms as the default solver on the whole clock
# (edges within 1e-7 ps over 25 ns) for 14 % less CPU. Bypass is left off,
# because it moved the ring's edges by 55 ps over the same run.
SOLVER       = ".options klu"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reference_edges(start, cycles, steps=()):
    # steps: (cycle, delay) pairs, each delaying that edge and every later one
    edges = []
    for cycle in range(cycles):
        moment = start + cycle / REFERENCE_HZ + sum(d for at, d in steps if cycle >= at)
        edges += [(moment, 1), (moment + 0.5 / REFERENCE_HZ, 0)]
    return edges


def deck(setting, cycles):
    vdd = ngspice.supply()
    start = setting.get("start", START)
    reference = reference_edges(start, cycles, setting.get("steps", ()))
    release = start + 1 / REFERENCE_HZ + RELEASE + setting.get("shift", 0.0)
    release = [(release, 1)] if setting["release"] else []
    enable = setting.get("enable_cycle", ENABLE_CYCLE)
    enable = [(start + (enable - 0.5) / REFERENCE_HZ, 1)] if setting["pump"] else []
    controls = " ".join(ngspice.bits(setting["band"], 5) + ngspice.bits(setting["code"], 7))
    nsel = " ".join(ngspice.bits(RATIO - 6, 2))
    levels = start_state(setting["band"], setting["polarity"], vdd)
    return f"""
vvdd vdd 0 {{vdd}}
vvddr vddr 0 {{vdd}}
vref refsource 0 {ngspice.pwl(reference, 0, vdd, EDGE)}
rref refsource ref 50
vrst rstsource 0 {ngspice.pwl(release, vdd, 0, EDGE) if release else vdd}
rrst rstsource div_rst 50
vcpen cpsource 0 {ngspice.pwl(enable, 0, vdd, EDGE) if enable else 0}
rcpen cpsource cp_en 50
xdut vdd vddr 0 ref vdd {controls} vdd cp_en {nsel} 0 0 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 lead wide vctrl injclock
{samplers()}
xleadff ref lead 0 0 vdd vdd leadq sky130_fd_sc_hd__dfxtp_1
xwideff ref wide 0 0 vdd vdd wideq sky130_fd_sc_hd__dfxtp_1
.ic v(vctrl)={setting['vctrl']:.4f} v(xdut.xfilter.zero)={setting['vctrl']:.4f}
{start_conditions(levels, "xdut.")}
{SOLVER}
"""


VECTORS = ["v(xdut.refb)", "v(xdut.div)", "v(vctrl)", "v(xdut.xfilter.zero)",
           "v(xdut.p0)", "v(xdut.n0)", "v(lead)", "i(vvdd)", "i(vvddr)"]


def simulate(name, setting, cycles, step, pause=None):
    """Transient of the whole clock. With pause, ngspice stops there, reports
    the analysis time so far and resumes, which splits the CPU time of one
    deck between the locked run and the step run appended to it."""
    circuit = deck(setting, cycles)
    stop = START + 1e-9 + (cycles - 0.5) / REFERENCE_HZ
    lines = [ngspice.save(VECTORS), f"tran {step:.4g} {stop:.6g}"]
    if pause is not None:
        lines = [f"stop when time > {pause:.6g}"] + lines + [
            "echo pause", "rusage all", "delete all", "resume"]
    lines += ["echo end", "rusage all", f"wrdata {name}.dat " + " ".join(VECTORS)]
    with ngspice.metered() as meter:
        log = ngspice.run(name, circuit, "\n".join(lines), ["spice/injclock.spice"],
                          kit=("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"))
    data = ngspice.read_table(pathlib.Path(ngspice.environment()["SIGNOFF_DIR"]) / f"{name}.dat")
    data["cpu_s"] = meter.seconds
    if pause is not None:
        data["cpu_after_pause_s"] = analysis_after_pause(log)
    return data


def analysis_after_pause(log):
    """Transient analysis time spent after the pause, from the two reports."""
    marks = {}
    for mark in ("pause", "end"):
        block = log.split(f"\n{mark}\n", 1)
        found = re.search(r"Transient analysis time = ([0-9.eE+-]+)", block[-1]) \
            if len(block) == 2 else None
        if found is None:
            raise ngspice.SimulationError(f"no analysis time reported at the {mark}")
        marks[mark] = float(found.group(1))
    if not marks["end"] >= marks["pause"] >= 0:
        raise ngspice.SimulationError(f"analysis times out of order: {marks}")
    return marks["end"] - marks["pause"]


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def errors(data):
    vdd = ngspice.supply()
    reference = measure.crossings(data["time"], data["v(xdut.refb)"], vdd / 2)
    feedback = measure.crossings(data["time"], data["v(xdut.div)"], vdd / 2)
    feedback = feedback[feedback > reference[0] + 0.5 / REFERENCE_HZ]
    return feedback, measure.phase_error(reference, feedback, 1 / REFERENCE_HZ)


def ring_frequency(data, start, stop):
    keep = (data["time"] > start) & (data["time"] < stop)
    differential = data["v(xdut.p0)"][keep] - data["v(xdut.n0)"][keep]
    return measure.frequency(data["time"][keep], differential, 0.0)


def cycle_means(data, vector, edges):
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        keep = (data["time"] >= begin) & (data["time"] < end)
        means.append(np.trapezoid(data[vector][keep], data["time"][keep]) / (end - begin))
    return np.array(means)


def pump_drift(data, edges, parameters):
    # Net pump charge per reference cycle, as the phase error that would give
    # it, with C1, C2 and Icp of this corner's fit. The charge on C1 and C2
    # together is read 2 ns before each edge, when no pump current flows,
    # because the vctrl ripple recovers through R C2 and its mean is still
    # building up in the first cycles.
    moments = np.asarray(edges) - 2e-9
    charge = (parameters.c1_f * np.interp(moments, data["time"], data["v(xdut.xfilter.zero)"])
              + parameters.c2_f * np.interp(moments, data["time"], data["v(vctrl)"]))
    return np.polyfit(np.arange(len(charge)), charge, 1)[0] / parameters.icp(RATIO)


def integrator_current(data, edges, parameters):
    # Mean current through R into C1 over the window's last reference
    # period, read 2 ns before its two edges as in pump_drift. A lock figure
    # taken while C1 still slews shows here.
    moments = np.asarray(edges[-2:]) - 2e-9
    zero = np.interp(moments, data["time"], data["v(xdut.xfilter.zero)"])
    return parameters.c1_f * (zero[1] - zero[0]) / (moments[1] - moments[0])


# ----------------------------------------------------------------------------
# Start from the model
# ----------------------------------------------------------------------------
# The model's start-up gives band, code and vctrl from the block fits. The
# ring starts from a fixed state rather than in lock, so the first pulse
# catches whichever crossing lies near its stable point, and the divider
# counts from the second tap edge after its release. The fit's supply decks
# start the ring from the same state at the table's 800 MHz point, one band
# from the model's at tt, which gives the ring's crossings ahead of the first
# pulse, and the fit's injection run gives the crossing direction behind a
# rising tap edge. The reference start, the ring's polarity and the release
# follow, so that the divided edge lands on the model's lock without a deck of
# its own. The release falls midway between tap edges, far from the divider's
# sampling window.

def start_setting(parameters, ring, tap, band, code, vctrl):
    """Setting of the locked run at band, code and vctrl, and the model's
    divided edge from the pump null that it should give."""
    period = 1 / TARGET_HZ
    plant, _ = analysis.locked_plant(parameters, band, code, vctrl, RATIO)
    stable = plant.injection_centre_s
    delay = parameters.pulse_delay(code)

    # reference start that puts a free-running crossing on the first pulse's stable point
    index = int(round((START + EDGE / 2 + delay + stable - ring["first"]) / ring["half"]))
    start = ring["first"] + index * ring["half"] - EDGE / 2 - delay - stable
    caught = ring["direction"] * (1 if index % 2 == 0 else -1)

    # half periods from the caught crossing to the one behind the divided edge
    lag = delay + stable + parameters.divider_delay_s - parameters.reference_delay_s
    halves = int(round((parameters.pump_null_s - lag) / (period / 2)))
    residual = lag + halves * period / 2 - parameters.pump_null_s
    polarity = tap["direction"] * caught * (1 if halves % 2 == 0 else -1)

    # release 1.5 periods ahead of the tap edge behind the divided edge of reference edge 1
    counted = start + 1 / REFERENCE_HZ + EDGE / 2 + delay + stable + halves * period / 2
    release = counted + tap["delay"] - 1.5 * period - EDGE / 2
    shift = release - (start + 1 / REFERENCE_HZ + RELEASE)
    return dict(band=band, code=code, vctrl=vctrl, polarity=polarity, release=True,
                start=start, shift=shift), residual


# The vtoi's gate lines settle over tens of nanoseconds after the start
# state, because the headers' and footers' gate capacitance couples the ring's
# swing into them and only the vtoi's diodes restore it. The ring slows by
# about 0.4 % meanwhile, so the fit's decks, which read the ring within 5 ns
# of its start, give it fast (note "Ring read before its bias settled"). One
# deck runs the ring free at the model's band and vctrl until it has settled,
# and vctrl moves by the error over the table's gain.

SETTLED_STOP = 40e-9                # settled deck: end, and the read span before it
SETTLED_SPAN = 10e-9


def settled_vctrl(parameters, band, vctrl):
    fit.free_run("settled", band, vctrl, [f"tran {fit.STEP:.4g} {SETTLED_STOP:.4g}",
                                          "wrdata settled.dat " + " ".join(fit.FREE)])
    free = fit.free_frequency(ngspice.read_table(fit.folder() / "settled.dat"),
                              SETTLED_STOP - SETTLED_SPAN)
    return vctrl - (free - TARGET_HZ) / parameters.kvco(band, vctrl), free


# ----------------------------------------------------------------------------
# Locked run and the transistor step run
# ----------------------------------------------------------------------------
# One deck. The 0.1 ns error is set at STEP_CYCLE and settles, the locked
# window is the last WINDOW cycles before the 45 degree step, and the ten
# cycles after the step are the transistor step run, started in lock. The
# pump runs from ENABLE_CYCLE, the second comparison after the release.

def locked(setting, tag, cycles, parameters, step_run=True):
    # Without the step run the deck still ends a cycle past the window, so
    # that the window's last divided edge and the spur's record are as above.
    steps = ((STEP_CYCLE, STEP), (cycles, STEP_45)) if step_run else ((STEP_CYCLE, STEP),)
    total = cycles + (step.STEP_CYCLES if step_run else 1)
    run = dict(setting, pump=True, steps=steps)
    moment = setting.get("start", START) + cycles / REFERENCE_HZ
    data = simulate(f"loop_{tag}", run, total, TIME_STEP, pause=moment - 2e-9)

    # locked window
    feedback, error = errors(data)
    before = feedback < moment
    feedback, error = feedback[before], error[before]
    final = np.median(error[-WINDOW:])
    settled = np.nonzero(np.abs(error - final) >= SETTLE_BAND)[0]
    settle_index = settled[-1] + 1 if len(settled) else 0
    window = feedback[-WINDOW - 1:]
    vdd = ngspice.supply()
    power = -vdd * (cycle_means(data, "i(vvdd)", window) + cycle_means(data, "i(vvddr)", window))
    drift = pump_drift(data, window, parameters)
    integrator = integrator_current(data, window, parameters)

    # The spur's record starts two steps early, so that it holds all WINDOW
    # reference periods rather than one fewer when cut to whole periods.
    keep = (data["time"] >= window[0] - 2 * TIME_STEP) & (data["time"] <= window[-1])
    spur = measure.spur_dbc(data["time"][keep], data["v(xdut.p0)"][keep],
                            REFERENCE_HZ, TARGET_HZ)
    result = dict(error=error, lock=float(np.max(np.abs(error[-WINDOW:]))), final=float(final),
                  held=len(error) - settle_index, power=float(np.mean(power)),
                  drift=float(drift), integrator=float(integrator), spur=float(spur),
                  frequency=ring_frequency(data, window[0], window[-1]),
                  cpu=data["cpu_s"] - data["cpu_after_pause_s"],
                  cpu_step=data["cpu_after_pause_s"], simulated=moment - 2e-9)

    # step run
    result["step"] = step_figures(data, moment) if step_run else None
    return result


def step_figures(data, moment):
    vdd = ngspice.supply()
    time = data["time"]
    reference = measure.crossings(time, data["v(xdut.refb)"], vdd / 2)
    feedback = measure.crossings(time, data["v(xdut.div)"], vdd / 2)
    feedback = feedback[feedback > moment - 1.5e-9]
    reference = reference[reference > moment - 1.5 / REFERENCE_HZ]
    ring = measure.crossings(time, data["v(xdut.p0)"] - data["v(xdut.n0)"], 0.0)

    # lead of comparison k is held until just before reference edge k + 1
    compared = reference[reference > moment][:-1]
    lead = np.interp(compared + 1 / REFERENCE_HZ - 1e-9, time, data["v(lead)"]) / vdd
    zero = data["v(xdut.xfilter.zero)"]
    return step.step_checks(reference, feedback, ring, lead,
                            float(np.interp(moment, time, zero)), float(zero[-1]))


def settle_chain(parameters, band, code, vctrl):
    """Settling run from the model's steady state on the run's own
    parameters, with the model's settling and the hand figure on those
    same parameters."""
    setting = step.behavioural_setting(parameters, band, code, vctrl)
    setting, start, measured = step.start_at_null(parameters, setting)
    model = analysis.settle_time(start, band, code, setting["v0"])
    if not math.isfinite(model["settle_us"]):
        raise ngspice.SimulationError("model: the error had not settled at the end of its run")
    hand = analysis.hand_tau(start, band, code, setting["v0"])
    cycles = step.settle_cycles(model)
    print(f"# settling run: {cycles} reference cycles, started")
    settle = step.settle_run(setting, cycles)
    return settle, model, hand, setting, measured


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def locked_start(parameters, folder, band, code, vctrl):
    """Setting of the locked deck at the model's band and calibrated code,
    its model residual, and the trimmed vctrl with the settled ring's
    frequency behind it."""
    ring = fit.start_crossings()
    direction, delay = fit.tap_crossing(ngspice.read_table(folder / "injected.dat"))
    trimmed, free = settled_vctrl(parameters, band, vctrl)
    tap = dict(direction=direction, delay=delay)
    setting, residual = start_setting(parameters, ring, tap, band, code, trimmed)
    return setting, residual, trimmed, free


def locked_chain(parameters, folder, band, code, vctrl):
    setting, residual, trimmed, free = locked_start(parameters, folder, band, code, vctrl)
    return setting, residual, trimmed, free, locked_deck(parameters, setting)


def locked_deck(parameters, setting, step_run=True):
    """The one locked deck, LOCKED cycles at the setting's code, whatever
    its figures."""
    also = " and the step run" if step_run else ""
    print(f"# locked run: {LOCKED} reference cycles{also}, started")
    result = locked(setting, "run", LOCKED, parameters, step_run)
    result["code"] = setting["code"]
    return result


def main():
    sys.stdout.reconfigure(line_buffering=True)
    corner = ngspice.environment()["SIGNOFF_CORNER"]
    folder = pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])
    print(f"# fit of the block decks at {corner}, started")
    parameters, spent = fit.fit(corner, TARGET_HZ)
    cpu_fit = sum(spent.values())
    parameters.save(folder / "parameters.json",
                    f"benches/fit.py, called by benches/loop.py at {corner} (extracted ring)")
    start = analysis.startup(parameters, RATIO)
    band, code, vctrl = start["band"], start["code"], start["vctrl"]
    print("# start: model start-up on the block fits at this corner")
    print(f"band_800 = {band}")
    print(f"code_model = {code}")
    print(f"vctrl_model = {vctrl:.4f}")
    print(f"pump_null_model_ps = {parameters.pump_null_s * 1e12:.2f}")

    # The settling run and the locked deck are independent, so each runs in
    # its own ngspice beside the other.
    chains, chain_cpu = ngspice.side_by_side([
        ("locked", lambda: locked_chain(parameters, folder, band, code, vctrl)),
        ("settle", lambda: settle_chain(parameters, band, code, vctrl)),
    ], 2)
    (setting, residual, trimmed, free, result), \
        (settle, model, hand, settle_setting, measured) = chains

    print("# start: ring crossings of the fit's supply decks, tap edges of its injection run, "
          f"vctrl from the ring settled {SETTLED_STOP * 1e9:.0f} ns")
    print(f"ring_settled_mhz = {free / 1e6:.2f}")
    print(f"vctrl_800 = {trimmed:.4f}")
    print(f"vctrl_trim_mv = {(trimmed - vctrl) * 1e3:.2f}")
    print(f"start_polarity = {setting['polarity']}")
    release = setting["start"] + 1 / REFERENCE_HZ + RELEASE + setting["shift"]
    print(f"start_release_ns = {release * 1e9:.3f}")
    print(f"code_start = {setting['code']}")
    print(f"start_model_error_ps = {residual * 1e12:.2f}")
    steps = result["step"]

    print("# locked run: whole clock on transistors, 0.1 ns reference step")
    print(f"code_800 = {result['code']}")
    print(f"lock_error_ps = {result['lock'] * 1e12:.2f}")
    print(f"final_error_ps = {result['final'] * 1e12:.2f}")
    print(f"settled_cycles = {result['held']}")
    print(f"pump_drift_ps = {abs(result['drift']) * 1e12:.2f}")
    print(f"pump_drift_signed_ps = {result['drift'] * 1e12:.2f}")
    print(f"integrator_na = {result['integrator'] * 1e9:.3f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"spur_dbc = {result['spur']:.2f}")
    print(f"locked_mhz = {result['frequency'] / 1e6:.2f}")
    print("# step run: whole clock on transistors, ten cycles after the 45 degree step")
    print(f"step_count_ok = {int(steps['count_ok'])}")
    print(f"step_sign_ok = {int(steps['early'] and steps['lead_ok'] and steps['falls'])}")
    print(f"step_first_error_ps = {steps['error'][0] * 1e12:.1f}")

    print("# settling run: behavioural ring and divider, pfd, charge_pump, loop_filter, "
          "pulse_gen and bias on transistors; model and hand figure on the run's own "
          "parameters (probed delays and pump null, the stand-in's injection)")
    print(f"settle_start_drift_ps = {measured['drift'] * 1e12:.3f}")
    print(f"settle_probes = {len(measured['tries'])}")
    print(f"settle_start_error_ps = {settle_setting['model_error'] * 1e12:.2f}")
    print(f"settle_pulse_shift_ps = {(measured['pulse'] - parameters.pulse_delay(code)) * 1e12:.2f}")
    print(f"settle_shape_misfit_ps = {settle_setting['shape_misfit'] * 1e12:.2f}")
    print(f"settle_window_misses = {settle['misses']}")
    print(f"settle_pre_error_ps = {settle['pre'] * 1e12:.2f}")
    print(f"settle_final_error_ps = {settle['final'] * 1e12:.2f}")
    print(f"settle_model_final_error_ps = {model['final_error_s'] * 1e12:.2f}")
    print(f"settle_end_error_ps = {settle['error'][-1] * 1e12:.2f}")
    print(f"settle_tail_misfit_ps = {settle['misfit'] * 1e12:.2f}")
    print(f"settle_final_sigma_ps = {settle['final_sigma'] * 1e12:.2f}")
    for name, value in (("settle_run_slip_us", settle["slip"] * 1e6),
                        ("settle_run_tau_us", settle["tau"] * 1e6),
                        ("settle_model_slip_us", model["slip_us"]),
                        ("settle_model_tau_us", model["tau_us"]),
                        ("settle_hand_tau_us", hand["tau_s"] * 1e6),
                        ("settle_hand_beta", hand["beta"]),
                        ("settle_hand_gain_ua", hand["gain_a"] * 1e6),
                        ("settle_hand_seen", hand["seen"])):
        print(f"{name} = {value:.3f}")
    model_us = model["settle_us"]
    if math.isfinite(settle["settle"]):
        run_us = settle["settle"] * 1e6
        print(f"settle_run_us = {run_us:.3f}")
    else:
        # An unsettled run bounds the disagreement from below.
        run_us = (settle["compared"][-analysis.SETTLED_AT_END] - settle["step_time"]) * 1e6
        print(f"# settling run not settled {run_us:.3f} us after the step, so "
              "settle_error_pct below is a lower bound")
    print(f"settle_model_us = {model_us:.3f}")
    disagreement = 100 * abs(model_us - run_us) / run_us
    if abs(measured["drift"]) < step.PROBE_DRIFT:
        print(f"settle_error_pct = {disagreement:.2f}")
    else:
        # A run that starts off its null drifts before the step, so the
        # row's figure is left out and shown beside it, not in its place.
        print(f"# settling run started {measured['drift'] * 1e12:.2f} ps a cycle off its "
              f"pump null after {len(measured['tries'])} probes, against "
              f"{step.PROBE_DRIFT * 1e12:.1f} ps, so settle_error_pct is not given; "
              f"the disagreement read {disagreement:.2f} %")
    print(f"cpu_fit_s = {cpu_fit:.1f}")
    print(f"cpu_locked_s = {result['cpu']:.1f}")
    print(f"cpu_step_s = {result['cpu_step']:.1f}")
    print(f"cpu_settle_s = {chain_cpu['settle']:.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"cpu_s_per_us = {result['cpu'] / (result['simulated'] * 1e6):.1f}")

    failures = []
    if settle["misses"]:
        failures.append(f"settling run: {settle['misses']} divided edges before their "
                        "cycle's step window, so its settling time is not read")
    if result["held"] < WINDOW or abs(result["drift"]) > DRIFT_LIMIT:
        failures.append("not at equilibrium, vctrl still drifts or the error has not settled")
    if not steps["count_ok"]:
        failures.append(f"step run: ring cycles between divided edges {list(steps['counts'])}")
    if not (steps["early"] and steps["lead_ok"] and steps["falls"]):
        failures.append("step run: the correction after the step has the wrong sign")
    if failures:
        sys.exit("loop: " + "; ".join(failures))


if __name__ == "__main__":
    ngspice.bench(main)
