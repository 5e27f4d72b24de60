# ----------------------------------------------------------------------------
# analysis.py    lock, relock, settling and phase margin from the model
# ----------------------------------------------------------------------------

import argparse
import copy
import math

import numpy as np
from scipy import optimize
from scipy.optimize import brentq

from model import sequencer as logic
from model.parameters import Parameters, table_value
from model.plant import LEAD_IN, Plant
from model.sequencer import Sequencer, Synchroniser
from model.signals import PRESET_NONE, Controls

SETTLE_BAND_S       = 10e-12        # settled: error within this of the tail's final value
PRE_STEP_COMPARISONS = 4            # comparisons averaged into the pre-step error
SETTLED_AT_END      = 20            # comparisons that must end the run inside the band
STEADY_S            = 1e-12         # error spread that counts as steady before the step

STARTUP_CYCLES      = 20000
SUPPLY_STEP_V       = 0.09
SUPPLY_STEP_S       = 1e-6
RELOCK_LEAD_CYCLES  = 100
RELOCK_CYCLES       = 3000
SETTLE_WARMUP       = 2000
SETTLE_CYCLES       = 2000
STEP_FRACTION       = 1 / 8         # 45 degrees of the reference


# ----------------------------------------------------------------------------
# Phase margin, injection off
# ----------------------------------------------------------------------------

def filter_impedance(s, r_ohm, c1_f, c2_f):
    series = c1_f * c2_f / (c1_f + c2_f)
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * series))


def ring_gain(s, kvco_hz_v, vtoi_tau_s):
    """Ring phase per volt of vctrl, the vtoi's pole included."""
    return 2 * np.pi * kvco_hz_v / (s * (1 + s * vtoi_tau_s))


def open_loop(frequency_hz, icp_a, kvco_hz_v, r_ohm, c1_f, c2_f, ratio, reference_hz,
              vtoi_tau_s=0.0):
    """Loop gain in radians per radian. The PFD and pump give Icp / (2 pi)
    per radian and the ring 2 pi Kvco / (s (1 + s tau)), tau being the vtoi's
    pole, and the sampling PFD adds half a reference period of delay."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    pump = icp_a / (2 * np.pi)
    ring = ring_gain(s, kvco_hz_v, vtoi_tau_s)
    delay = np.exp(-s / (2 * reference_hz))
    return pump * filter_impedance(s, r_ohm, c1_f, c2_f) * ring / ratio * delay


def margin(icp_a, kvco_hz_v, r_ohm, c1_f, c2_f, ratio, reference_hz, vtoi_tau_s=0.0):
    def gain(log_hz):
        return abs(open_loop(10 ** log_hz, icp_a, kvco_hz_v, r_ohm, c1_f, c2_f,
                             ratio, reference_hz, vtoi_tau_s)) - 1
    low, high = 2.0, math.log10(reference_hz)
    if not gain(low) > 0 > gain(high):
        raise ValueError("loop gain does not cross unity below the reference")
    crossover = 10 ** brentq(gain, low, high, xtol=1e-12)
    phase = np.angle(open_loop(crossover, icp_a, kvco_hz_v, r_ohm, c1_f, c2_f,
                               ratio, reference_hz, vtoi_tau_s), deg=True)
    return 180.0 + float(phase), crossover


def phase_margin_deg(parameters, band, vctrl, ratio=8):
    p = parameters
    kvco = p.kvco(band, vctrl)
    if not kvco > 0:
        raise ValueError(f"Kvco at band {band}, {vctrl} V is {kvco}")
    return margin(p.pump_gain(ratio), kvco, p.r_ohm, p.c1_f, p.c2_f, ratio, p.reference_hz,
                  p.vtoi_tau_s)


# ----------------------------------------------------------------------------
# Closed loop around the logic
# ----------------------------------------------------------------------------

class Loop:
    """Plant, synchroniser and sequencer, stepped together."""

    def __init__(self, parameters, ratio=8, **registers):
        self.sequencer = Sequencer()
        self.sequencer.enable = True
        self.sequencer.inj_enable = True
        self.sequencer.nsel = ratio - 6
        for name, value in registers.items():
            setattr(self.sequencer, name, value)
        self.synchroniser = Synchroniser()
        self.controls = self.sequencer.controls
        self.plant = Plant(parameters, self.controls)
        self.cycles = 0
        self.trace = Trace()

    def step(self, supply_offset=0.0):
        observation = self.plant.step(self.controls, supply_offset=supply_offset)
        self.trace.add(self.plant, self.controls, observation, self.sequencer.state)
        lead, wide = self.synchroniser.step(observation.lead, observation.wide)
        self.controls = self.sequencer.step(lead, wide)
        self.cycles += 1
        return observation

    def injection_locked(self):
        s = self.sequencer
        return (s.state in (logic.LOCKED, logic.TRACK) and s.locked and s.injecting
                and self.plant.locked_injection)


class Trace:
    FIELDS = ("time_s", "state", "band", "code", "cp_en", "inj_en", "vctrl",
              "ring_hz", "error_s", "pulled_s", "lead", "wide")

    def __init__(self):
        self.rows = []

    def add(self, plant, controls, observation, state):
        self.rows.append((plant.reference_s, state, controls.band, controls.code,
                          controls.cp_en, controls.inj_en, observation.vctrl,
                          observation.ring_hz, observation.error_s, observation.pulled_s,
                          observation.lead, observation.wide))

    def arrays(self):
        columns = list(zip(*self.rows)) if self.rows else [()] * len(self.FIELDS)
        return {name: np.asarray(column, dtype=float)
                for name, column in zip(self.FIELDS, columns)}


def startup(parameters, ratio=8, cycles=STARTUP_CYCLES):
    """Cold start from reset until the logic reports lock with a calibrated
    injection and the ring holds to the pulses. Returns band, code, vctrl,
    cycles, trace and the loop itself, from which other runs start."""
    loop = Loop(parameters, ratio)
    while not loop.injection_locked():
        if loop.cycles >= cycles:
            raise RuntimeError(f"no injection lock within {cycles} cycles at N = {ratio}, "
                               f"logic in {loop.sequencer.state_name}")
        loop.step()
    controls = loop.controls
    return {"band": controls.band, "code": controls.code, "vctrl": loop.plant.vctrl,
            "cycles": loop.cycles, "trace": loop.trace.arrays(), "loop": loop}


def lock_time_us(parameters, ratio=8, start=None):
    start = start or startup(parameters, ratio)
    return start["cycles"] / parameters.reference_hz * 1e6


# ----------------------------------------------------------------------------
# Relock after a supply step
# ----------------------------------------------------------------------------

def relock_after_step(parameters, offset, ratio=8, start=None):
    start = start or startup(parameters, ratio)
    loop = copy.deepcopy(start["loop"])
    loop.sequencer.auto_relock = True
    loop.trace = Trace()
    for _ in range(RELOCK_LEAD_CYCLES):
        loop.step()
    for _ in range(round(SUPPLY_STEP_S * parameters.reference_hz)):
        loop.step(supply_offset=offset)

    # back once the lock holds to the end of the run
    end = loop.plant.time_s
    back = None
    for _ in range(RELOCK_CYCLES):
        loop.step()
        if not loop.injection_locked():
            back = None
        elif back is None:
            back = loop.plant.time_s
    relock = math.inf if back is None else (back - end) * 1e6
    return relock, loop.trace.arrays()


def relock_us(parameters, ratio=8, start=None):
    """Worse of a +90 mV and a -90 mV, 1 us step on vddr, from the step's
    end until the logic and the ring are back in injection lock."""
    start = start or startup(parameters, ratio)
    up, _ = relock_after_step(parameters, +SUPPLY_STEP_V, ratio, start)
    down, _ = relock_after_step(parameters, -SUPPLY_STEP_V, ratio, start)
    return {"relock_us": max(up, down), "step_up_us": up, "step_down_us": down}


# ----------------------------------------------------------------------------
# Settling after a 45 degree reference step
# ----------------------------------------------------------------------------

def locked_plant(parameters, band, code, vctrl, ratio=8):
    """Plant started with the pulse on a ring crossing and the divider one
    pump null from the reference, at fixed controls with injection on."""
    p = parameters
    controls = Controls(band=band, code=code, nsel=ratio - 6, cp_en=True, inj_en=True,
                        preset=PRESET_NONE)
    frequency = p.ring_frequency(band, vctrl)
    pulse = LEAD_IN / p.reference_hz + p.pulse_delay(code)
    phase = -frequency * pulse % 0.5
    plant = Plant(p, controls, vctrl=vctrl, ring_phase=phase, divider_error_s=p.pump_null_s)
    return plant, controls


# The slip ends at the last comparison more than SLIP_S from the pre-step
# error. The tail after it, from TAIL_SKIP_S on, is fitted as a final value
# plus one exponential, and the settling time is read against that final
# value rather than the pre-step mean, because at ss the band lies at about
# half the residual error, where an offset of 1 ps in the mean moved the
# figure by 14 to 16 %.
SLIP_S              = 100e-12
TAIL_SKIP_S         = 0.4e-6        # the filter's faster mode, about R C1, dies out first
TAIL_POINTS         = 8
NULL_SPAN_S         = 20e-12        # pump gain: charge across the null, either side


def exponential_tail(times, errors):
    """Final value, amplitude and time constant of e = final + amplitude
    exp(-t / tau), by least squares from a log-linear start."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size < TAIL_POINTS:
        raise ValueError(f"{times.size} comparisons in the tail, need {TAIL_POINTS}")
    times = times - times[0]
    span = times[-1]
    if not span > 0:
        raise ValueError("tail comparisons share one time")

    # fitted in units of the tail's spread and span, which keeps the
    # solver's tolerances meaningful at picoseconds over microseconds
    middle = float(np.mean(errors))
    scale = max(float(np.ptp(errors)), 1e-15)
    level = (errors - middle) / scale
    moment = times / span

    # start: last quarter as the final value, slope of the log above it
    final = float(np.mean(level[-max(level.size // 4, 1):]))
    above = level - final
    sign = np.sign(above[0]) or 1.0
    keep = above * sign > 0
    tau = 1 / 3
    if keep.sum() >= 2:
        slope = np.polyfit(moment[keep], np.log(np.abs(above[keep])), 1)[0]
        if slope < 0:
            tau = min(-1 / slope, 10.0)

    def residual(x):
        return x[0] + x[1] * np.exp(-moment / x[2]) - level

    fitted = optimize.least_squares(residual, [final, above[0], tau], max_nfev=2000,
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12,
                                    bounds=([-np.inf, -np.inf, 1e-3], [np.inf, np.inf, 100.0]))
    if not fitted.success:
        raise ValueError(f"tail fit failed: {fitted.message}")
    final, amplitude, tau = fitted.x
    misfit = float(np.sqrt(np.mean(residual(fitted.x) ** 2)))

    # standard error of the final value, from the fit's Jacobian
    jacobian = fitted.jac
    freedom = max(level.size - 3, 1)
    covariance = np.linalg.pinv(jacobian.T @ jacobian) * np.sum(fitted.fun ** 2) / freedom
    sigma = float(np.sqrt(max(covariance[0, 0], 0.0)))
    return dict(final=float(middle + final * scale), amplitude=float(amplitude * scale),
                tau=float(tau * span), misfit=misfit * scale, final_sigma=sigma * scale)


def settling(errors, times, step_time, band=SETTLE_BAND_S):
    """Settling after a reference step, against the final value of the
    fitted tail. Returns the time from the step to the last comparison
    more than band from that value (inf where one of the last
    SETTLED_AT_END lies outside it), the pre-step mean, the slip's
    duration and the tail's final value, amplitude and time constant."""
    errors = np.asarray(errors, dtype=float)
    times = np.asarray(times, dtype=float)
    before = np.flatnonzero(times < step_time)
    after = np.flatnonzero(times >= step_time)
    if before.size < PRE_STEP_COMPARISONS or after.size < SETTLED_AT_END:
        raise ValueError(f"{before.size} comparisons before the step and {after.size} after")
    if not np.all(np.isfinite(errors[np.concatenate((before[-PRE_STEP_COMPARISONS:], after))])):
        raise ValueError("comparison missing around the step")
    pre = float(np.mean(errors[before[-PRE_STEP_COMPARISONS:]]))

    slipping = after[np.abs(errors[after] - pre) > SLIP_S]
    slip = float(times[slipping[-1]] - step_time) if slipping.size else 0.0
    tail = after[times[after] - step_time > slip + TAIL_SKIP_S]
    fitted = exponential_tail(times[tail], errors[tail])

    outside = after[np.abs(errors[after] - fitted["final"]) > band]
    if outside.size == 0:
        settle = 0.0
    elif outside[-1] > after[-SETTLED_AT_END]:
        settle = math.inf
    else:
        settle = float(times[outside[-1]] - step_time)
    return dict(settle=settle, pre=pre, slip=slip, **fitted)


def hand_tau(parameters, band, code, vctrl, ratio=8):
    """Slow mode of the pump loop with injection on (the architecture,
    Section 6), from the fitted parameters, and the factors that set it."""
    p = parameters
    period = 1 / p.reference_hz
    frequency = ratio * p.reference_hz
    plant, _ = locked_plant(p, band, code, vctrl, ratio)
    centre = plant.injection_centre_s
    errors = np.asarray(p.injection_error_s)
    corrections = np.asarray(p.injection_correction_s)
    span = 0.5 * float(np.min(np.diff(errors)))
    ends = table_value([centre - span, centre + span], errors, corrections, "injection table")
    beta = -float(ends[1] - ends[0]) / (2 * span)
    gain = p.pump_gain_near_null(ratio, NULL_SPAN_S)
    latency = p.divider_delay_s - p.pump_null_s
    pulse = p.pulse_delay(code) - p.reference_delay_s
    kvco = p.kvco(band, vctrl)
    tau = slow_mode_tau(p.c1_f + p.c2_f, frequency, kvco, gain, beta, latency + pulse,
                        period, p.r_ohm * p.c1_f)
    return dict(tau_s=tau, beta=beta, gain_a=gain, latency_s=latency, pulse_s=pulse,
                seen=1 / beta - (latency + pulse) / period, kvco_hz_v=kvco)


def slow_mode_tau(c_total, frequency, kvco, gain, beta, offset, period, zero=0.0):
    """tau = C_tot f0 / (Kvco Icp (1/beta - offset/T)) + R C1. The PFD samples
    the ring offset before the next pulse, after the drift of T - offset."""
    return c_total * frequency / (kvco * gain * (1 / beta - offset / period)) + zero


def settle_time(parameters, band=None, code=None, vctrl=None, ratio=8, start=None):
    """Injection on and held by fixed controls (no relock), reference moved
    by 45 degrees of its period. Returns the time from the step to the last
    reference edge whose error lies more than SETTLE_BAND_S from the final
    value of the fitted tail."""
    p = parameters
    if None in (band, code, vctrl):
        start = start or startup(p, ratio)
        band = start["band"] if band is None else band
        code = start["code"] if code is None else code
        vctrl = start["vctrl"] if vctrl is None else vctrl
    plant, controls = locked_plant(p, band, code, vctrl, ratio)
    # A code off the model's balance leaves the ring detuned but held, so
    # the check is for a steady error with every pulse landing.
    warmup = [plant.step(controls) for _ in range(SETTLE_WARMUP)][-SETTLED_AT_END:]
    errors = np.array([observation.error_s for observation in warmup])
    pulled = np.array([observation.pulled_s for observation in warmup])
    quarter = 0.25 / (ratio * p.reference_hz)
    if not (np.ptp(errors) < STEADY_S and np.all(np.abs(pulled) < quarter / 2)):
        raise RuntimeError(f"loop not steady at band {band}, code {code} before the step")

    times, errors, trace = [], [], Trace()
    step = STEP_FRACTION / p.reference_hz
    for cycle in range(PRE_STEP_COMPARISONS + 1 + SETTLE_CYCLES):
        shift = step if cycle == PRE_STEP_COMPARISONS + 1 else 0.0
        observation = plant.step(controls, reference_shift_s=shift)
        if shift:
            step_time = plant.reference_s
        times.append(plant.reference_s)
        errors.append(observation.error_s)
        trace.add(plant, controls, observation, logic.LOCKED)

    measured = settling(errors, times, step_time)
    arrays = trace.arrays()
    arrays["time_s"] = arrays["time_s"] - step_time
    return {"settle_us": measured["settle"] * 1e6, "pre_step_error_s": measured["pre"],
            "final_error_s": measured["final"], "band": band, "code": code, "vctrl": vctrl,
            "slip_us": measured["slip"] * 1e6, "tau_us": measured["tau"] * 1e6,
            "trace": arrays}


# ----------------------------------------------------------------------------
# Figures at one parameter set
# ----------------------------------------------------------------------------

def figures(parameters, ratio=8):
    start = startup(parameters, ratio)
    margin_deg, crossover = phase_margin_deg(parameters, start["band"], start["vctrl"], ratio)
    relock = relock_us(parameters, ratio, start)
    settle = settle_time(parameters, ratio=ratio, start=start)
    return {
        "phase_margin_deg": margin_deg,
        "crossover_mhz":    crossover / 1e6,
        "lock_time_us":     lock_time_us(parameters, ratio, start),
        "relock_us":        relock["relock_us"],
        "relock_up_us":     relock["step_up_us"],
        "relock_down_us":   relock["step_down_us"],
        "settle_us":        settle["settle_us"],
        "band":             start["band"],
        "code":             start["code"],
        "vctrl_v":          start["vctrl"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures at one parameter set")
    parser.add_argument("parameters", help="Parameters JSON file")
    parser.add_argument("--ratio", type=int, default=8, choices=(6, 7, 8))
    args = parser.parse_args(argv)
    for name, value in figures(Parameters.load(args.parameters), args.ratio).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
