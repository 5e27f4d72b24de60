# ----------------------------------------------------------------------------
# test_loop_step.py    step run checks and settling-run stand-in figures
# ----------------------------------------------------------------------------

import math
import pathlib
import sys

import numpy as np
import pytest

# The repository root goes first, because benches/ holds a model.py of its own.
ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import loop                         # noqa: E402
import ngspice                      # noqa: E402
import step                         # noqa: E402

PERIOD = 1 / 100e6
RING   = PERIOD / 8


# ----------------------------------------------------------------------------
# Step run
# ----------------------------------------------------------------------------

def step_case(error=-1.25e-9, ring_per_cycle=8, start=1.0, end=0.98, lead=1.0):
    reference = 20e-9 + np.arange(12) * PERIOD + 1.25e-9
    feedback = reference[:10] + error
    ring = feedback[0] - 2.5 * RING + np.arange(ring_per_cycle * 11) * PERIOD / ring_per_cycle
    return reference, feedback, ring, np.full(9, lead), start, end


def test_step_known_answer():
    checks = step.step_checks(*step_case())
    assert checks["count_ok"] and checks["early"] and checks["lead_ok"] and checks["falls"]
    assert np.all(checks["counts"] == 8)
    assert checks["error"][0] == pytest.approx(-1.25e-9, abs=1e-15)


def test_step_late_divided_clock_caught():
    checks = step.step_checks(*step_case(error=+0.3e-9))
    assert not checks["early"]


def test_step_vctrl_rising_caught():
    checks = step.step_checks(*step_case(start=0.98, end=1.0))
    assert not checks["falls"]


def test_step_lead_clear_caught():
    checks = step.step_checks(*step_case(lead=0.0))
    assert not checks["lead_ok"]


def test_step_wrong_count_caught():
    checks = step.step_checks(*step_case(ring_per_cycle=9))
    assert not checks["count_ok"]
    assert np.all(checks["counts"] == 9)


def test_step_garbled_input_fails():
    reference, feedback, ring, lead, start, end = step_case()
    ring[5] = np.nan
    with pytest.raises(ValueError):
        step.step_checks(reference, feedback, ring, lead, start, end)
    with pytest.raises(ValueError):
        step.step_checks(reference, feedback[:2], ring[:20], lead, start, end)
    with pytest.raises(ValueError):
        step.step_checks(reference, feedback[::-1], ring, lead, start, end)


# ----------------------------------------------------------------------------
# Stand-in figures
# ----------------------------------------------------------------------------

def table(pull, frequency=800e6, sign=1):
    error = np.linspace(-0.25, 0.25, 33)[1:-1] / frequency
    after = np.arctan(np.tan(2 * np.pi * frequency * error) * np.exp(-pull)) / (2 * np.pi * frequency)
    return error, sign * (after - error)


def test_shape_single_sine_is_the_arctangent_map():
    for pull in (0.6, 1.3):
        error, correction = table(pull)
        shape, misfit = step.shape_from_table(800e6, error, correction)
        assert shape[0] == pytest.approx(pull, abs=0.01)
        assert np.all(np.abs(shape[1:]) < 0.01)
        assert misfit < 0.05e-12


def test_shape_known_tilt():
    known = np.array([1.4, -0.3, 0.1, 0.4, -0.1, 0.05])
    error = np.linspace(-0.25, 0.25, 33)[:-1]
    correction = (step.flow(error, known) - error) / 800e6
    shape, misfit = step.shape_from_table(800e6, error / 800e6, correction)
    assert shape == pytest.approx(known, abs=1e-3)
    assert misfit < 0.01e-12


def test_injection_map_of_the_fit_gives_the_table_back():
    error, correction = table(1.1)
    shape, _ = step.shape_from_table(800e6, error, correction)
    assert step.injection_map(error + 30e-12, 30e-12, 800e6, shape) == pytest.approx(
        correction, abs=0.2e-12)


def test_shape_repelling_table_fails():
    error, correction = table(1.0, sign=-1)
    with pytest.raises(ValueError):
        step.shape_from_table(800e6, error, correction)


def test_shape_garbled_table_fails():
    error, correction = table(1.0)
    with pytest.raises(ValueError):
        step.shape_from_table(800e6, error, correction[:-1])
    correction[3] = np.inf
    with pytest.raises(ValueError):
        step.shape_from_table(800e6, error, correction)


def divided_error(phase, reference_pfd, delay):
    # first rising divided edge after 0 s, where the phase passes a multiple of 8
    count = math.floor(phase / 8) + 1
    edge = (8 * count - phase) / 800e6 + delay
    return (edge - reference_pfd + PERIOD / 2) % PERIOD - PERIOD / 2


def test_initial_phase_known_answer():
    crossing, reference_pfd, delay = 4.2e-9, 2.648e-9, 0.3375e-9
    for target in (0.0, 14.5e-12, -300e-12):
        phase = step.initial_phase(crossing, reference_pfd, delay, target)
        assert 0 <= phase < 8
        # a stage 0 crossing at the given time
        assert (800e6 * crossing + phase) % 0.5 == pytest.approx(0, abs=1e-9)
        # the divided edge within a quarter ring period of the target
        assert abs(divided_error(phase, reference_pfd, delay) - target) <= RING / 4


# ----------------------------------------------------------------------------
# Locked run's start
# ----------------------------------------------------------------------------

def start_case(ring_direction=-1, tap_direction=-1):
    from model.parameters import Parameters
    parameters = Parameters.load(ROOT / "tests" / "cases" / "parameters_synthetic.json")
    ring = dict(first=0.07e-9, half=RING / 2 * 1.001, direction=ring_direction)
    tap = dict(direction=tap_direction, delay=78e-12)
    band, code, vctrl = 6, 70, 0.8
    plant, _ = loop.analysis.locked_plant(parameters, band, code, vctrl, loop.RATIO)
    setting, residual = loop.start_setting(parameters, ring, tap, band, code, vctrl)
    return parameters, ring, tap, plant.injection_centre_s, setting, residual


def test_start_puts_a_crossing_on_the_first_pulse():
    parameters, ring, _, stable, setting, residual = start_case()
    pulse = setting["start"] + loop.EDGE / 2 + parameters.pulse_delay(70) + stable
    index = (pulse - ring["first"]) / ring["half"]
    assert index == pytest.approx(round(index), abs=1e-6)
    assert abs(setting["start"] - loop.START) <= ring["half"] / 2 + 1e-15
    assert abs(residual) <= RING / 4


def test_start_release_midway_between_tap_edges():
    parameters, _, tap, stable, setting, residual = start_case()
    reference = setting["start"] + PERIOD + loop.EDGE / 2
    crossing = reference + parameters.reference_delay_s + parameters.pump_null_s + residual \
        - parameters.divider_delay_s
    release = reference - loop.EDGE / 2 + loop.RELEASE + setting["shift"] + loop.EDGE / 2
    assert crossing + tap["delay"] - release == pytest.approx(1.5 * RING, abs=1e-15)


def test_start_polarity_follows_the_crossing_directions():
    first = start_case(-1, -1)[4]["polarity"]
    assert start_case(1, -1)[4]["polarity"] == -first
    assert start_case(1, 1)[4]["polarity"] == first


# ----------------------------------------------------------------------------
# Locked window
# ----------------------------------------------------------------------------

def window_case(slope, last=None):
    from types import SimpleNamespace
    time = np.linspace(0, 200e-9, 20001)
    zero = 0.86 + slope * time
    if last is not None:
        zero = np.where(time > 168e-9, zero + last * (time - 168e-9), zero)
    edges = 20e-9 + np.arange(17) * PERIOD
    return {"time": time, "v(xdut.xfilter.zero)": zero}, edges, SimpleNamespace(c1_f=34.6e-12)


def test_integrator_current_known_answer():
    data, edges, parameters = window_case(-1.8e3)
    assert loop.integrator_current(data, edges, parameters) == pytest.approx(-62.28e-9, rel=1e-6)


def test_integrator_current_reads_the_last_period_alone():
    data, edges, parameters = window_case(0.0, last=1e3)
    assert loop.integrator_current(data, edges, parameters) == pytest.approx(34.6e-9, rel=1e-6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_start_code_is_the_calibration_result(corner):
    from model.parameters import Parameters
    from model import sequencer
    parameters = Parameters.load(ROOT / "tests" / "cases" / f"parameters_{corner}.json")
    start = loop.analysis.startup(parameters, loop.RATIO)
    trace = start["trace"]
    calibrating = np.flatnonzero(trace["state"] == sequencer.CALIBRATE)
    assert calibrating.size
    assert not np.any(trace["state"] == sequencer.TRACK)
    assert np.all(trace["code"][calibrating[-1] + 1:] == start["code"])


def test_fit_injection_deck_runs_at_the_loop_step():
    import fit
    assert fit.INJ_STEP == pytest.approx(loop.TIME_STEP, rel=1e-12)


# ----------------------------------------------------------------------------
# CPU split of the locked deck
# ----------------------------------------------------------------------------

REPORT = """
pause
Transient analysis time = 400.5
end
Total analysis time (seconds) = 500
Transient analysis time = 520.25
"""


def test_pause_known_answer():
    assert loop.analysis_after_pause(REPORT) == pytest.approx(119.75)


def test_pause_missing_or_reversed_fails():
    with pytest.raises(ngspice.SimulationError):
        loop.analysis_after_pause(REPORT.replace("\nend\n", "\n"))
    with pytest.raises(ngspice.SimulationError):
        loop.analysis_after_pause(REPORT.replace("520.25", "300"))
    with pytest.raises(ngspice.SimulationError):
        loop.analysis_after_pause("Transient analysis time = x")


def test_injection_map_known_answer():
    errors = np.array([-100e-12, -20e-12, 30e-12, 80e-12])
    single = [math.log(2)] + [0.0] * (2 * step.HARMONICS - 1)
    correction = step.injection_map(errors, 30e-12, 800e6, single)
    # half the angle's tangent is left, so small offsets lose about half
    assert correction[2] == pytest.approx(0.0, abs=1e-18)
    assert correction[1] == pytest.approx(25e-12, rel=0.05)
    assert correction[3] == pytest.approx(-25e-12, rel=0.05)
    assert correction[0] > 0 > correction[3]


def test_window_misses_counts_early_divided_edges():
    reference = step.START + np.arange(60) / 100e6
    feedback = reference - 10e-12
    assert step.window_misses(reference, feedback, 12) == 0
    late = feedback.copy()
    late[14] = reference[14] - 1.2e-9          # inside the slip cycles' early window
    assert step.window_misses(reference, late, 12) == 0
    late[55] = reference[55] - 1.2e-9          # past them
    assert step.window_misses(reference, late, 12) == 1


# ----------------------------------------------------------------------------
# Settling comparison
# ----------------------------------------------------------------------------

def synthetic_settling(offset, e0=18e-12, tau=4e-6, final=-13e-12, length=6e-6):
    """Comparisons a reference period apart: a steady error offset from the
    final value, a slip of 20 cycles after the step, then an exponential
    tail with a small ripple."""
    times = np.arange(-20, round(length / PERIOD)) * PERIOD
    errors = np.full(times.size, final + offset)
    after = times >= 0
    errors[after] = -1.25e-9
    tail = times >= 20 * PERIOD
    errors[tail] = final + e0 * np.exp(-(times[tail] - 20 * PERIOD) / tau)
    errors[tail] += 0.3e-12 * np.sin(1.7 * np.arange(tail.sum()))
    return errors, times


def test_final_value_measure_synthetic_tail():
    settled = []
    for offset in (0.0, 1e-12):
        errors, times = synthetic_settling(offset)
        measured = step.analysis.settling(errors, times, 0.0)
        settled.append(measured["settle"])
        assert measured["tau"] == pytest.approx(4e-6, rel=0.05)
        assert measured["final"] == pytest.approx(-13e-12, abs=0.2e-12)
    # the ripple moves the last crossing of the 10 ps band by its own size
    earliest = 20 * PERIOD + 4e-6 * math.log(18 / 10.3)
    latest = 20 * PERIOD + 4e-6 * math.log(18 / 9.7)
    assert earliest <= settled[0] <= latest
    assert abs(settled[1] / settled[0] - 1) < 0.05


def test_model_and_run_share_one_parameter_set(monkeypatch):
    from model.parameters import Parameters
    parameters = Parameters.load(ROOT / "tests" / "cases" / "parameters_synthetic.json")
    start = step.analysis.startup(parameters, step.RATIO)
    band, code, vctrl = start["band"], start["code"], start["vctrl"]
    setting = step.behavioural_setting(parameters, band, code, vctrl)
    measured = dict(reference=parameters.reference_delay_s + 4e-12,
                    pulse=parameters.pulse_delay(code) + 9e-12, width=190e-12,
                    lag=3e-12, null=parameters.pump_null_s - 2e-12, drift=0.1e-12)
    probed, run_parameters = step.equilibrium(parameters, setting, measured)
    assert run_parameters.pump_null_s == measured["null"]
    assert run_parameters.reference_delay_s == measured["reference"]
    assert run_parameters.pulse_delay(code) == pytest.approx(measured["pulse"])

    # the settling chain hands the model and the hand figure the run's parameters
    seen = []
    real_settle_time, real_hand_tau = step.analysis.settle_time, step.analysis.hand_tau
    monkeypatch.setattr(step, "start_at_null", lambda p, s: (probed, run_parameters, measured))
    monkeypatch.setattr(step, "settle_run", lambda s, cycles: dict(started=s))
    monkeypatch.setattr(step.analysis, "settle_time",
                        lambda p, *a: seen.append(p) or real_settle_time(p, *a))
    monkeypatch.setattr(step.analysis, "hand_tau",
                        lambda p, *a: seen.append(p) or real_hand_tau(p, *a))
    settle, model, _, used, _ = loop.settle_chain(parameters, band, code, vctrl)
    assert len(seen) == 2 and all(p is run_parameters for p in seen)
    assert settle["started"] is used is probed

    # the run's start error is the model's own pre-step error on those parameters
    assert model["pre_step_error_s"] == pytest.approx(probed["model_error"], abs=0.05e-12)
    raw = real_settle_time(parameters, band, code, probed["v0"])
    assert abs(raw["pre_step_error_s"] - probed["model_error"]) > 1e-12
