# ----------------------------------------------------------------------------
# test_analysis.py    model figures on the synthetic parameter set
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib

import numpy as np
import pytest

from model import analysis
from model import sequencer as logic
from model.parameters import Parameters, table_value

SYNTHETIC = pathlib.Path(__file__).resolve().parent / "cases" / "parameters_synthetic.json"
PS        = 1e-12

# loop budget of the architecture, Section 3
ICP       = 40e-6
KVCO      = 200e6
R         = 13.2e3
C1        = 27.6e-12
C2        = 1.38e-12


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(SYNTHETIC)


@pytest.fixture(scope="module")
def start(parameters):
    return analysis.startup(parameters)


def linear_ring(parameters, kvco):
    grid = parameters.ring_vctrl_v
    rows = [[800e6 + kvco * (v - 0.9) for v in grid] for _ in parameters.ring_hz]
    return dataclasses.replace(parameters, ring_hz=rows)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def test_phase_margin_of_loop_budget():
    margin, crossover = analysis.margin(ICP, KVCO, R, C1, C2, 8, 100e6)
    assert margin == pytest.approx(61.78, abs=0.05)
    assert crossover == pytest.approx(2.001e6, rel=1e-3)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_phase_margin_tracks_pump_current(scale):
    margin, crossover = analysis.margin(ICP * scale, KVCO, R, C1, C2, 8, 100e6)
    assert abs(margin - 61.78) > 2
    assert (crossover > 2.001e6) == (scale > 1)


def test_phase_margin_with_vtoi_pole():
    # By hand: the pole at 10 ns takes atan(2 pi 2.0 MHz 10 ns) = 7.2 degrees
    # at the crossover, which it barely moves
    margin, crossover = analysis.margin(ICP, KVCO, R, C1, C2, 8, 100e6, vtoi_tau_s=10e-9)
    hand = 61.78 - math.degrees(math.atan(2 * math.pi * 2.001e6 * 10e-9))
    assert margin == pytest.approx(hand, abs=2.0)
    assert crossover < 2.001e6


def test_phase_margin_from_parameters_with_pole(parameters):
    ring = dataclasses.replace(linear_ring(parameters, KVCO), vtoi_tau_s=10e-9)
    assert analysis.phase_margin_deg(ring, 9, 1.0)[0] == pytest.approx(
        analysis.margin(ICP, KVCO, R, C1, C2, 8, 100e6, vtoi_tau_s=10e-9)[0], abs=0.05)


def test_phase_margin_from_parameters(parameters):
    margin, crossover = analysis.phase_margin_deg(linear_ring(parameters, KVCO), 9, 1.0)
    assert margin == pytest.approx(61.78, abs=0.05)

    # C2 drawn ten times too large moves the third pole onto the crossover
    slip = dataclasses.replace(linear_ring(parameters, KVCO), c2_f=10 * C2)
    assert analysis.phase_margin_deg(slip, 9, 1.0)[0] < 45


def test_pump_table_gain_and_excess(parameters):
    p = dataclasses.replace(parameters)
    assert p.pump_gain(8) == pytest.approx(p.icp(8), rel=1e-9)
    errors, excess = p.pump_excess()
    assert np.all(np.abs(excess) < 1e-21)
    steeper = dataclasses.replace(p, pump_charge_c=[1.5 * q for q in p.pump_charge_c])
    assert steeper.pump_gain(6) == pytest.approx(1.5 * p.icp(6), rel=1e-9)
    errors, excess = steeper.pump_excess()
    assert excess == pytest.approx(0.5 * p.icp(8) * (errors - p.pump_null_s), rel=1e-6)


def test_steeper_pump_settles_sooner(parameters, start):
    steeper = dataclasses.replace(parameters,
                                  pump_charge_c=[1.5 * q for q in parameters.pump_charge_c])
    base = analysis.settle_time(parameters, start["band"], start["code"], start["vctrl"])
    fast = analysis.settle_time(steeper, start["band"], start["code"], start["vctrl"])
    assert fast["settle_us"] < base["settle_us"]


def test_phase_margin_refuses_flat_ring(parameters):
    with pytest.raises(ValueError):
        analysis.phase_margin_deg(linear_ring(parameters, 0.0), 9, 1.0)


# ----------------------------------------------------------------------------
# Start-up and relock
# ----------------------------------------------------------------------------

def test_startup_locks_from_reset(parameters, start):
    trace = start["trace"]
    assert trace["state"][0] == logic.IDLE
    assert start["loop"].sequencer.state == logic.LOCKED
    assert start["loop"].injection_locked()
    assert analysis.lock_time_us(parameters, start=start) == pytest.approx(
        start["cycles"] / parameters.reference_hz * 1e6)
    assert 2 < analysis.lock_time_us(parameters, start=start) < 15
    assert parameters.ring_frequency(start["band"], start["vctrl"]) == pytest.approx(
        800e6, rel=2e-3)


def test_startup_fails_loudly_without_lock(parameters):
    with pytest.raises(RuntimeError):
        analysis.startup(parameters, cycles=200)


def test_relock_after_supply_steps(parameters, start):
    result = analysis.relock_us(parameters, start=start)
    assert result["relock_us"] == max(result["step_up_us"], result["step_down_us"])
    assert 0.5 < result["step_up_us"] < 8 and 0.5 < result["step_down_us"] < 8


def test_relock_leaves_start_untouched(parameters, start):
    cycles = start["loop"].cycles
    analysis.relock_after_step(parameters, analysis.SUPPLY_STEP_V, start=start)
    assert start["loop"].cycles == cycles


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settling_known_answer():
    times = np.arange(60) * 100e-9
    errors = np.full(60, 14.5 * PS)
    errors[10:] += 300 * PS * np.exp(-np.arange(50) / 4.0)
    measured = analysis.settling(errors, times, times[10])
    # 300 exp(-k/4) > 10 up to k = 13
    assert measured["settle"] == pytest.approx(13 * 100e-9)
    assert measured["pre"] == pytest.approx(14.5 * PS)
    assert measured["final"] == pytest.approx(14.5 * PS, abs=1e-3 * PS)
    assert measured["tau"] == pytest.approx(400e-9, rel=1e-3)


def test_settling_unsettled_and_garbled():
    times = np.arange(40) * 100e-9
    errors = np.full(40, 14.5 * PS)
    errors[30:] += 50 * PS
    assert analysis.settling(errors, times, times[10])["settle"] == math.inf
    errors[8] = np.nan
    with pytest.raises(ValueError):
        analysis.settling(errors, times, times[10])
    with pytest.raises(ValueError):
        analysis.settling(errors[:12], times[:12], times[10])


def test_tail_too_short_fails():
    times = np.arange(40) * 10e-9
    errors = np.zeros(40)
    errors[10:] = -1e-9
    errors[35:] = 20 * PS
    with pytest.raises(ValueError):
        analysis.settling(errors, times, times[10])


def discrete_slow_mode(beta, offset, gain, kvco, c_total, cycles=3000):
    """Ring drift, pulse and PFD sample once a reference period, the PFD
    reading the ring offset before the next pulse. Returns the sampled
    errors and their times."""
    period, frequency = 10e-9, 800e6
    detuning, after = 2e6, 0.0
    times, errors = [], []
    for cycle in range(cycles):
        drift = period * detuning / frequency
        sampled = after + drift * (1 - offset / period)
        after = (1 - beta) * (after + drift)
        detuning -= kvco * gain * sampled / c_total
        times.append(cycle * period)
        errors.append(sampled)
    return np.array(errors), np.array(times)


@pytest.mark.parametrize("beta, offset", [(1.0, 2.5e-9), (0.8, 2.0e-9), (0.6, 0.5e-9)])
def test_slow_mode_with_sampling_offset(beta, offset):
    gain, kvco, c_total = 35e-6, 300e6, 35e-12
    errors, times = discrete_slow_mode(beta, offset, gain, kvco, c_total)
    errors = np.concatenate((np.zeros(10), errors))
    times = np.concatenate((times[0] - np.arange(10, 0, -1) * 10e-9, times))
    tau = analysis.settling(errors, times, times[10])["tau"]
    expected = analysis.slow_mode_tau(c_total, 800e6, kvco, gain, beta, offset, 10e-9)
    assert tau == pytest.approx(expected, rel=0.01)

    # without the offset the formula misses by about beta times its share of the period
    naive = analysis.slow_mode_tau(c_total, 800e6, kvco, gain, beta, 0.0, 10e-9)
    assert 1 - naive / tau > 0.5 * beta * offset / 10e-9


def test_settling_reports_slip_and_tail():
    times = np.arange(400) * 10e-9
    errors = np.zeros(400)
    errors[10:20] = -1e-9
    errors[20:] = 30 * PS * np.exp(-(times[20:] - times[20]) / 1e-6)
    measured = analysis.settling(errors, times, times[10])
    assert measured["slip"] == pytest.approx(times[19] - times[10])
    assert measured["tau"] == pytest.approx(1e-6, rel=1e-4)
    assert measured["final"] == pytest.approx(0.0, abs=0.01 * PS)


def linearised(parameters, beta, kvco):
    """Linear ring, injection and pump around the synthetic set's point,
    with no vtoi pole, on which the slow-mode formula should hold."""
    period = 1 / 800e6
    errors = np.linspace(-period / 4, period / 4, 81)
    null = parameters.pump_null_s
    pump = np.linspace(null - 200 * PS, null + 200 * PS, 9)
    icp = parameters.icp(8)
    return dataclasses.replace(
        linear_ring(parameters, kvco),
        injection_error_s=list(errors), injection_correction_s=list(-beta * errors),
        pump_error_s=list(pump), pump_charge_c=list(icp * (pump - null)), vtoi_tau_s=0.0)


@pytest.mark.parametrize("beta, kvco", [(0.6, 250e6), (0.9, 150e6)])
def test_slow_mode_against_model_tail(parameters, start, beta, kvco):
    p = linearised(parameters, beta, kvco)
    band, code = start["band"], start["code"]
    vctrl = 0.9
    model = analysis.settle_time(p, band, code, vctrl)
    hand = analysis.hand_tau(p, band, code, vctrl)
    assert hand["beta"] == pytest.approx(beta, rel=1e-6)
    assert hand["gain_a"] == pytest.approx(p.icp(8), rel=1e-6)
    assert model["tau_us"] * 1e-6 == pytest.approx(hand["tau_s"], rel=0.05)


def test_table_read_outside_fails(parameters):
    errors, charges = parameters.pump_error_s, parameters.pump_charge_c
    assert float(table_value(errors[0], errors, charges)) == pytest.approx(charges[0])
    for outside in (errors[0] - 1 * PS, errors[-1] + 1 * PS):
        with pytest.raises(ValueError):
            table_value(outside, errors, charges)

    # a null within the span of the table's end makes the gain unreadable
    for null in (errors[0] + 10 * PS, errors[-1] - 10 * PS):
        shifted = dataclasses.replace(parameters, pump_null_s=null)
        with pytest.raises(ValueError):
            shifted.pump_gain_near_null(8, analysis.NULL_SPAN_S)


def test_settle_after_reference_step(parameters, start):
    result = analysis.settle_time(parameters, start=start)
    trace = result["trace"]
    at = np.flatnonzero(trace["time_s"] >= 0)[0]

    # a later reference leaves the divided edge one ring period early
    jump = trace["error_s"][at] - result["pre_step_error_s"]
    assert jump == pytest.approx(-1.25e-9, abs=20 * PS)
    assert trace["wide"][at] and trace["lead"][at]
    assert 0.5 < result["settle_us"] < 8

    # the ring slips one cycle against the injection, then C1 discharges
    assert abs(trace["error_s"][-1] - result["pre_step_error_s"]) < analysis.SETTLE_BAND_S
    assert trace["vctrl"][at + 1] < trace["vctrl"][at - 1]


def test_settle_from_given_operating_point(parameters, start):
    given = analysis.settle_time(parameters, start["band"], start["code"], start["vctrl"])
    derived = analysis.settle_time(parameters, start=start)
    assert given["settle_us"] == pytest.approx(derived["settle_us"], rel=0.1)


def test_figures_complete(parameters):
    figures = analysis.figures(parameters)
    for name in ("phase_margin_deg", "lock_time_us", "relock_us", "settle_us"):
        assert math.isfinite(figures[name])


def test_command_prints_figures(capsys):
    analysis.main([str(SYNTHETIC), "--ratio", "8"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["phase_margin_deg"]) == pytest.approx(58.19, abs=0.05)
    assert float(lines["band"]) == 8


def test_command_fails_on_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        analysis.main([str(tmp_path / "missing.json")])
