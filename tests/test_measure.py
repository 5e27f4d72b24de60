# ----------------------------------------------------------------------------
# test_measure.py    known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.special import jv

from model import measure

CARRIER   = 800e6
REFERENCE = 100e6
PERIOD    = 1 / CARRIER
MIDDLE    = 0.9
PS        = 1e-12


# ----------------------------------------------------------------------------
# Signals
# ----------------------------------------------------------------------------

def grid(stop, step, seed=1):
    """Unevenly spaced sample times from 0 to stop, as a simulator steps."""
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(2 * stop / step) + 10))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def trapezoid(time, rises, width, edge=50 * PS):
    corners_t = np.ravel([(r, r + edge, r + width, r + width + edge) for r in rises])
    corners_v = np.tile([0.0, 1.8, 1.8, 0.0], len(rises))
    return np.interp(time, corners_t, corners_v)


def modulated(beta, depth=0.0, cycles=20.3, shape=np.cos, seed=2):
    """Carrier at CARRIER, phase- and amplitude-modulated at REFERENCE."""
    time = grid(cycles / REFERENCE, PERIOD / 200, seed)
    theta = 2 * np.pi * CARRIER * time + beta * np.sin(2 * np.pi * REFERENCE * time)
    envelope = 1 + depth * np.cos(2 * np.pi * REFERENCE * time)
    return time, MIDDLE + MIDDLE * envelope * shape(theta)


def phases(shift_deg=None, cycles=40):
    """Rising edges of the eight phases, phase k lagging 45 k degrees."""
    shift_deg = shift_deg or {}
    lists = []
    for k in range(8):
        count = np.arange(k % 3, cycles - k % 2)
        lag = k / 8 + shift_deg.get(k, 0.0) / 360
        lists.append(0.3e-9 + (count + lag) * PERIOD)
    return lists


# ----------------------------------------------------------------------------
# Crossings, period and frequency
# ----------------------------------------------------------------------------

def test_sine_edges_period_and_phase():
    delay = 0.2e-9
    time = grid(20 * PERIOD, PERIOD / 200)
    value = MIDDLE + MIDDLE * np.sin(2 * np.pi * CARRIER * (time - delay))

    rises = measure.crossings(time, value, MIDDLE, "rise")
    falls = measure.crossings(time, value, MIDDLE, "fall")
    both = measure.crossings(time, value, MIDDLE, "both")

    assert rises.size == 20
    np.testing.assert_allclose(rises, delay + np.arange(20) * PERIOD, rtol=0, atol=0.01 * PS)
    np.testing.assert_allclose(falls, delay + (np.arange(20) + 0.5) * PERIOD, rtol=0, atol=0.01 * PS)
    np.testing.assert_array_equal(both, np.sort(np.concatenate((rises, falls))))
    assert measure.period(time, value, MIDDLE) == pytest.approx(PERIOD, rel=1e-6)
    assert measure.frequency(time, value, MIDDLE) == pytest.approx(CARRIER, rel=1e-6)


def test_square_wave_edges_and_skip():
    rises = np.concatenate(([0.1e-9, 1.7e-9], 3.3e-9 + np.arange(12) * PERIOD))
    time = grid(rises[-1] + PERIOD, 2 * PS)
    value = trapezoid(time, rises, 0.4 * PERIOD)

    np.testing.assert_allclose(measure.crossings(time, value, MIDDLE, "rise"),
                               rises + 25 * PS, rtol=0, atol=1e-3 * PS)
    np.testing.assert_allclose(measure.crossings(time, value, MIDDLE, "fall"),
                               rises + 0.4 * PERIOD + 25 * PS, rtol=0, atol=1e-3 * PS)
    assert measure.period(time, value, MIDDLE, skip=2) == pytest.approx(PERIOD, rel=1e-9)
    assert measure.period(time, value, MIDDLE) > 1.02 * PERIOD
    assert measure.frequency(time, value, MIDDLE, skip=2) == pytest.approx(CARRIER, rel=1e-9)


@pytest.mark.parametrize("level", [0.05, 0.5, 0.9, 1.75])
def test_ramp_crossings(level):
    time = np.linspace(0, 10e-9, 11)
    slope = 1.8 / 10e-9
    upward = slope * time

    assert measure.crossings(time, upward, level, "rise") == pytest.approx([level / slope])
    assert measure.crossings(time, upward, level, "fall").size == 0
    assert measure.crossings(time, upward[::-1], level, "fall") == pytest.approx(
        [10e-9 - level / slope])

    triangle = np.concatenate((upward, upward[-2::-1]))
    both = measure.crossings(np.linspace(0, 20e-9, 21), triangle, level, "both")
    assert both == pytest.approx([level / slope, 20e-9 - level / slope])


# ----------------------------------------------------------------------------
# Phase error and phase spacing
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [30 * PS, -30 * PS, 4e-9, -4e-9])
def test_phase_error_sign(offset):
    cycle = 1 / REFERENCE
    reference = 1e-9 + np.arange(20) * cycle
    feedback = reference[2:15] + offset

    error = measure.phase_error(reference, feedback, cycle)
    assert error.size == 13
    np.testing.assert_allclose(error, offset, rtol=0, atol=1e-3 * PS)


def test_spacing_ideal():
    assert measure.spacing_error_deg(phases()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("phase", [0, 5, 7])
@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_spacing_one_phase_moved(phase, shift):
    assert measure.spacing_error_deg(phases({phase: shift})) == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, 4.0), (4.0, 3.0)])
def test_spacing_picks_worst_phase(first, second):
    lists = phases({2: first, 6: -second})
    assert measure.spacing_error_deg(lists) == pytest.approx(4.0, abs=1e-6)


def test_spacing_picks_worst_edge():
    lists = phases({4: 3.0})
    lists[4][20] += 2.0 / 360 * PERIOD
    assert measure.spacing_error_deg(lists) == pytest.approx(5.0, abs=0.01)


def degrees(seconds):
    return np.asarray(seconds) / PERIOD * 360


def moved(lists, cycle, shift_deg):
    """The edges of one ring cycle moved, phase by phase."""
    for k, shift in shift_deg.items():
        lists[k][cycle - k % 3] += shift / 360 * PERIOD
    return lists


@pytest.mark.parametrize("shift", [2.0, 4.0, -2.0])
def test_offsets_sign_and_size(shift):
    origins, offsets, period = measure.phase_offsets(phases({3: shift}))
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert offsets.shape == (origins.size, 8)
    expected = np.zeros(8)
    expected[3] = shift
    np.testing.assert_allclose(degrees(offsets), np.tile(expected, (origins.size, 1)), atol=1e-6)


@pytest.mark.parametrize("shifts, spacing, adjacent, mean", [
    ({3: 4.0},            4.0, 4.0, 3.5),
    ({0: 4.0},            4.0, 4.0, 3.5),
    ({2: 3.0, 3: -3.0},   3.0, 6.0, 3.0),
    ({2: 3.0, 3: 3.0},    3.0, 3.0, 2.25),
])
def test_spacing_variants(shifts, spacing, adjacent, mean):
    lists = phases(shifts)
    assert measure.spacing_error_deg(lists) == pytest.approx(spacing, abs=1e-6)
    assert measure.adjacent_error_deg(lists) == pytest.approx(adjacent, abs=1e-6)
    assert measure.mean_error_deg(lists) == pytest.approx(mean, abs=1e-6)


def test_swapped_phases():
    lists = phases()
    lists[1], lists[2] = lists[2], lists[1]
    assert measure.spacing_error_deg(lists) == pytest.approx(45.0, abs=1e-6)
    assert measure.adjacent_error_deg(lists) == pytest.approx(90.0, abs=1e-6)
    assert measure.mean_error_deg(lists) == pytest.approx(45.0, abs=1e-6)


def test_parts_split_static_from_pulse_cycle():
    lists = moved(phases({6: -2.0}), 20, {5: 1.5, 2: -1.0, 6: 0.5})
    pulse = 0.3e-9 + (20 - 0.1) * PERIOD
    static, shift, quiet = measure.phase_parts(lists, [pulse, pulse + 8 * PERIOD])
    np.testing.assert_allclose(degrees(static), [0, 0, 0, 0, 0, 0, -2.0, 0], atol=1e-6)
    np.testing.assert_allclose(degrees(shift), [0, 0, 1.0, 0, 0, 1.5, 0.5, 0], atol=1e-6)
    np.testing.assert_allclose(degrees(quiet), 0, atol=1e-6)


def test_parts_departure_away_from_pulse():
    lists = moved(phases(), 20, {4: 2.0})
    static, shift, quiet = measure.phase_parts(lists, [0.3e-9 + 30 * PERIOD])
    np.testing.assert_allclose(degrees(shift), 0, atol=1e-6)
    np.testing.assert_allclose(degrees(quiet), [0, 0, 0, 0, 2.0, 0, 0, 0], atol=1e-6)


@pytest.mark.parametrize("lead, phase", [(0.15, 0), (0.65, 4)])
def test_pulsed_phase(lead, phase):
    lists = phases()
    edge = lists[0][20]
    assert measure.pulsed_phase(lists, [edge - lead * PERIOD, edge - lead * PERIOD + 8 * PERIOD]) == phase


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def bessel_dbc(beta, depth=0.0):
    upper = jv(1, beta) + depth / 2 * (jv(0, beta) + jv(2, beta))
    lower = -jv(1, beta) + depth / 2 * (jv(0, beta) + jv(2, beta))
    return 20 * np.log10(max(abs(upper), abs(lower)) / jv(0, beta))


@pytest.mark.parametrize("beta", [0.063, 0.2])
def test_spur_phase_modulation(beta):
    time, value = modulated(beta)
    spur = measure.spur_dbc(time, value, REFERENCE, CARRIER)
    assert spur == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert spur == pytest.approx(bessel_dbc(beta), abs=0.05)


def test_spur_square_carrier():
    def clipped(theta):
        return np.clip(4 * np.sin(theta), -1, 1)

    time, value = modulated(0.063, shape=clipped)
    assert measure.spur_dbc(time, value, REFERENCE, CARRIER) == pytest.approx(
        bessel_dbc(0.063), abs=0.1)


def test_spur_window_from_end():
    time, value = modulated(0.063)
    _, start = modulated(1.0)
    early = time < 0.3 / REFERENCE
    value[early] = start[early]
    assert measure.spur_dbc(time, value, REFERENCE, CARRIER) == pytest.approx(
        bessel_dbc(0.063), abs=0.05)


@pytest.mark.parametrize("beta", [0.03, -0.03])
def test_spur_unequal_sidebands(beta):
    time, value = modulated(beta, depth=0.08)
    expected = bessel_dbc(beta, depth=0.08)
    assert expected == pytest.approx(20 * np.log10(0.055), abs=0.1)
    assert measure.spur_dbc(time, value, REFERENCE, CARRIER) == pytest.approx(expected, abs=0.05)


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-31.0, -42.0], [-42.0, -31.0]])
def test_worst_both_orders(values):
    assert measure.worst(values, "max") == -31.0
    assert measure.worst(values, "min") == -42.0
    assert measure.worst(values) == -31.0


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

TIME   = np.linspace(0, 10e-9, 101)
VALUE  = MIDDLE + MIDDLE * np.sin(2 * np.pi * CARRIER * TIME)
EDGE   = np.arange(10) * PERIOD
EIGHT  = phases()

GARBLED = {
    "empty arrays":          lambda: measure.crossings([], [], MIDDLE),
    "missing time":          lambda: measure.crossings(None, VALUE, MIDDLE),
    "unequal lengths":       lambda: measure.crossings(TIME, VALUE[:-1], MIDDLE),
    "single sample":         lambda: measure.crossings(TIME[:1], VALUE[:1], MIDDLE),
    "two-dimensional":       lambda: measure.crossings(TIME[None, :], VALUE[None, :], MIDDLE),
    "text in value":         lambda: measure.crossings(TIME[:2], ["0.1", "high"], MIDDLE),
    "NaN in value":          lambda: measure.crossings(TIME, np.where(TIME > 5e-9, np.nan, VALUE), MIDDLE),
    "inf in time":           lambda: measure.crossings(np.append(TIME[:-1], np.inf), VALUE, MIDDLE),
    "repeated time":         lambda: measure.crossings(np.sort(np.append(TIME[:-1], TIME[5])), VALUE, MIDDLE),
    "time reversed":         lambda: measure.crossings(TIME[::-1], VALUE, MIDDLE),
    "NaN level":             lambda: measure.crossings(TIME, VALUE, np.nan),
    "unknown edge":          lambda: measure.crossings(TIME, VALUE, MIDDLE, "up"),
    "one rising edge":       lambda: measure.period(TIME, TIME * 1e8, 0.5),
    "no edge":               lambda: measure.frequency(TIME, np.zeros_like(TIME), MIDDLE),
    "skip too large":        lambda: measure.period(TIME, VALUE, MIDDLE, skip=7),
    "negative skip":         lambda: measure.period(TIME, VALUE, MIDDLE, skip=-1),
    "fractional skip":       lambda: measure.period(TIME, VALUE, MIDDLE, skip=1.5),
    "no reference edges":    lambda: measure.phase_error([], EDGE, PERIOD),
    "NaN feedback edge":     lambda: measure.phase_error(EDGE, np.append(EDGE, np.nan), PERIOD),
    "unsorted edges":        lambda: measure.phase_error(EDGE[::-1], EDGE, PERIOD),
    "zero period":           lambda: measure.phase_error(EDGE, EDGE, 0.0),
    "lost feedback edge":    lambda: measure.phase_error(EDGE, EDGE + 0.6 * PERIOD, PERIOD),
    "seven phases":          lambda: measure.spacing_error_deg(EIGHT[:7]),
    "nine phases":           lambda: measure.spacing_error_deg(EIGHT + EIGHT[:1]),
    "missing phase list":    lambda: measure.spacing_error_deg(None),
    "empty phase":           lambda: measure.spacing_error_deg(EIGHT[:7] + [[]]),
    "NaN in a phase":        lambda: measure.spacing_error_deg(EIGHT[:7] + [np.append(EIGHT[7], np.nan)]),
    "missing edge":          lambda: measure.spacing_error_deg(EIGHT[:3] + [np.delete(EIGHT[3], 20)] + EIGHT[4:]),
    "no common window":      lambda: measure.spacing_error_deg(EIGHT[:7] + [EIGHT[7] + 1e-6]),
    "adjacent, seven":       lambda: measure.adjacent_error_deg(EIGHT[:7]),
    "mean, missing lists":   lambda: measure.mean_error_deg(None),
    "offsets, text":         lambda: measure.phase_offsets(["edges"] * 8),
    "parts, no pulse":       lambda: measure.phase_parts(EIGHT, []),
    "parts, NaN pulse":      lambda: measure.phase_parts(EIGHT, [np.nan]),
    "parts, pulse outside":  lambda: measure.phase_parts(EIGHT, [1e-6]),
    "parts, unsorted":       lambda: measure.phase_parts(EIGHT, [3e-9, 2e-9]),
    "pulsed, both crossings": lambda: measure.pulsed_phase(
        EIGHT, [EIGHT[0][10] - 0.15 * PERIOD, EIGHT[0][20] - 0.65 * PERIOD]),
    "pulsed, after the edges": lambda: measure.pulsed_phase(EIGHT, [1e-6]),
    "pulsed, seven phases":  lambda: measure.pulsed_phase(EIGHT[:7], [3e-9]),
    "short record":          lambda: measure.spur_dbc(*modulated(0.1, cycles=1.9), REFERENCE, CARRIER),
    "NaN in record":         lambda: measure.spur_dbc(TIME, np.full_like(TIME, np.nan), REFERENCE, CARRIER),
    "carrier below ref":     lambda: measure.spur_dbc(*modulated(0.1), REFERENCE, REFERENCE / 2),
    "zero reference":        lambda: measure.spur_dbc(*modulated(0.1), 0.0, CARRIER),
    "empty worst":           lambda: measure.worst([]),
    "NaN in worst":          lambda: measure.worst([-31.0, np.nan]),
    "missing worst":         lambda: measure.worst(None),
    "unknown sense":         lambda: measure.worst([-31.0, -42.0], "mean"),
}


@pytest.mark.parametrize("case", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_input_raises(case):
    with pytest.raises(ValueError):
        case()
