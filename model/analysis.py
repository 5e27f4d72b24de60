# ----------------------------------------------------------------------------
# analysis.py    lock, relock, settling and phase margin from the model
# ----------------------------------------------------------------------------

import argparse
import copy
import math

import numpy as np
from scipy.optimize import brentq

from model import sequencer as logic
from model.parameters import Parameters
from model.plant import LEAD_IN, Plant
from model.sequencer import Sequencer, Synchroniser
from model.signals import PRESET_NONE, Controls

SETTLE_BAND_S       = 10e-12        # settled: error within this of its pre-step value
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


def settling(errors, times, step_time, band=SETTLE_BAND_S):
    errors = np.asarray(errors, dtype=float)
    times = np.asarray(times, dtype=float)
    before = np.flatnonzero(times < step_time)
    after = np.flatnonzero(times >= step_time)
    if before.size < PRE_STEP_COMPARISONS or after.size < SETTLED_AT_END:
        raise ValueError(f"{before.size} comparisons before the step and {after.size} after")
    if not np.all(np.isfinite(errors[np.concatenate((before[-PRE_STEP_COMPARISONS:], after))])):
        raise ValueError("comparison missing around the step")
    pre = float(np.mean(errors[before[-PRE_STEP_COMPARISONS:]]))
    outside = after[np.abs(errors[after] - pre) > band]
    if outside.size == 0:
        return 0.0, pre
    if outside[-1] > after[-SETTLED_AT_END]:
        return math.inf, pre
    return float(times[outside[-1]] - step_time), pre


# The slip ends at the last comparison more than SLIP_S from the pre-step
# error, and the slow mode's time constant is fitted to the log of the error
# over the comparisons that follow, down to TAIL_FLOOR_S, where the ripple of
# single crossings would bias it.
SLIP_S              = 100e-12
TAIL_SKIP_S         = 0.1e-6
TAIL_FLOOR_S        = 4e-12
NULL_SPAN_S         = 20e-12        # pump gain: charge across the null, either side


def tail(errors, times, step_time, pre):
    """Slip's duration and the slow mode's time constant after the step."""
    errors = np.asarray(errors, dtype=float) - pre
    times = np.asarray(times, dtype=float) - step_time
    after = np.isfinite(errors) & (times >= 0)
    errors, times = errors[after], times[after]
    slipping = np.flatnonzero(np.abs(errors) > SLIP_S)
    slip = float(times[slipping[-1]]) if slipping.size else 0.0
    keep = times > slip + TAIL_SKIP_S
    sign = np.sign(np.median(errors[keep])) if keep.any() else 0.0
    keep &= (errors * sign > TAIL_FLOOR_S)
    if keep.sum() < 5:
        return slip, math.nan
    slope = np.polyfit(times[keep], np.log(np.abs(errors[keep])), 1)[0]
    return slip, (-1 / slope if slope < 0 else math.inf)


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
    beta = -float(np.interp(centre + span, errors, corrections)
                  - np.interp(centre - span, errors, corrections)) / (2 * span)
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
    reference edge whose error lies more than SETTLE_BAND_S from the pre-step
    error."""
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

    settle, pre = settling(errors, times, step_time)
    slip, tau = tail(errors, times, step_time, pre)
    arrays = trace.arrays()
    arrays["time_s"] = arrays["time_s"] - step_time
    return {"settle_us": settle * 1e6, "pre_step_error_s": pre, "band": band,
            "code": code, "vctrl": vctrl, "slip_us": slip * 1e6, "tau_us": tau * 1e6,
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
