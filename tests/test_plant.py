# ----------------------------------------------------------------------------
# test_plant.py    known-answer tests of the phase-domain loop
# ----------------------------------------------------------------------------

import copy
import dataclasses
import json
import math
import pathlib

import numpy as np
import pytest
from scipy.linalg import expm

from model.parameters import Parameters
from model.plant import LEAD_IN, LoopFilter, Plant
from model.signals import PRESET_NONE, Controls

CASES     = pathlib.Path(__file__).resolve().parent / "cases"
SYNTHETIC = CASES / "parameters_synthetic.json"
PS        = 1e-12


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(SYNTHETIC)


def running(band=8, **fields):
    return Controls(band=band, preset=PRESET_NONE, **fields)


def pump_locked(parameters, cycles=1500):
    controls = running(cp_en=True)
    plant = Plant(parameters, controls, vctrl=0.88)
    for _ in range(cycles):
        plant.step(controls)
    return plant, controls


def balance_code(parameters, ratio=8):
    """Code whose pulse puts a ring crossing one pump null from the
    reference at the PFD, the one nearest mid-scale."""
    half_period = 0.5 / (ratio * parameters.reference_hz)
    target = parameters.pump_null_s + parameters.reference_delay_s - parameters.divider_delay_s
    lsb = parameters.pulse_delay(1) - parameters.pulse_delay(0)
    near = [code for code in range(128)
            if abs(math.remainder(parameters.pulse_delay(code) - target, half_period)) <= lsb / 2]
    return min(near, key=lambda code: abs(code - 64))


def charge(plant):
    return plant.filter.c2 * plant.vctrl + plant.filter.c1 * plant.v1


# ----------------------------------------------------------------------------
# Ring and filter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band, vctrl, supply", [(10, 1.0, 0.0), (31, 0.5, 0.0), (3, 1.2, 0.09)])
def test_free_ring_runs_at_table_frequency(parameters, band, vctrl, supply):
    controls = running(band=band)
    plant = Plant(parameters, controls, vctrl=vctrl)
    for _ in range(20):
        plant.step(controls, supply_offset=supply)
    expected = parameters.ring_frequency(band, vctrl, supply)
    assert plant.phase / plant.time_s == pytest.approx(expected, rel=1e-9)
    assert plant.ring_hz == pytest.approx(expected, rel=1e-12)


def test_filter_matches_matrix_exponential(parameters):
    loop = LoopFilter(parameters.r_ohm, parameters.c1_f, parameters.c2_f)
    a, b = loop.matrices()
    current, duration, start = 40e-6, 7e-9, np.array([0.93, 0.88])
    augmented = np.zeros((3, 3))
    augmented[:2, :2], augmented[:2, 2] = a, b * current
    expected = (expm(augmented * duration) @ np.append(start, 1.0))[:2]
    assert loop.advance(*start, current, duration) == pytest.approx(expected, abs=1e-12)


# ----------------------------------------------------------------------------
# Pump and detector
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("shift", [200 * PS, -200 * PS])
def test_pump_charge_follows_error(parameters, shift):
    plant, controls = pump_locked(parameters)
    before = charge(plant)
    observation = plant.step(controls, reference_shift_s=shift)

    # a later reference makes the divided edge early and pumps down
    expected_error = parameters.pump_null_s - shift
    assert observation.error_s == pytest.approx(expected_error, abs=0.5 * PS)
    assert observation.lead == (shift > 0)
    icp = parameters.icp(controls.ratio)
    expected = icp * (observation.error_s - parameters.pump_null_s)
    assert charge(plant) - before == pytest.approx(expected, rel=1e-3)


def test_pump_lock_settles_at_null(parameters):
    plant, controls = pump_locked(parameters, cycles=3000)
    errors = [plant.step(controls).error_s for _ in range(20)]
    assert np.max(np.abs(np.array(errors) - parameters.pump_null_s)) < 0.05 * PS
    assert plant.ring_hz == pytest.approx(8 * parameters.reference_hz, rel=1e-6)
    assert plant.lead and not plant.wide          # null lies below the arbiter's balance


def test_fast_ring_reads_lead_without_edges_matched(parameters):
    controls = running(band=0)
    plant = Plant(parameters, controls, vctrl=0.9)
    leads = [plant.step(controls).lead for _ in range(48)]
    assert sum(leads[16:]) == 32


def test_divider_reset_holds_edges(parameters):
    controls = running(div_rst=True)
    plant = Plant(parameters, controls)
    for _ in range(5):
        observation = plant.step(controls)
    assert math.isnan(observation.error_s)


def scaled(parameters, band, fast):
    """The ring table scaled so that band runs fast by the fraction fast at vmid."""
    p = copy.deepcopy(parameters)
    scale = 8 * p.reference_hz * (1 + fast) / p.ring_frequency(band, p.vmid_v)
    p.ring_hz = [[f * scale for f in row] for row in p.ring_hz]
    return p


def test_divider_reset_clears_flags(parameters):
    # The reference edge in a cycle of div_rst sets no flag, nor does the
    # one at which the divider is released.
    controls = running(band=8)
    plant = Plant(parameters, controls)
    for _ in range(4):
        plant.step(controls)
    plant.step(dataclasses.replace(controls, div_rst=True))
    assert plant.flag_detector.direction() == 0 and plant.pump_detector.direction() == 0
    plant.step(controls)
    assert plant.flag_detector.direction() == 0 and plant.pump_detector.direction() == 0


@pytest.mark.parametrize("fast", [0.005, 0.01, 0.03])
def test_release_reads_fast_ring_as_fast(parameters, fast):
    # As in the search: vctrl preset to vmid, the pump held, one cycle of
    # div_rst, then the 16 cycles of wait and the 32 that are counted.
    p = scaled(parameters, 8, fast)
    controls = Controls(band=8)
    plant = Plant(p, controls)
    for _ in range(20):
        plant.step(controls)
    plant.step(dataclasses.replace(controls, div_rst=True))
    leads = [plant.step(controls).lead for _ in range(48)]
    assert all(leads[16:])


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [60 * PS, -60 * PS, 200 * PS])
def test_pulse_pulls_nearest_crossing(parameters, offset):
    code = 40
    controls = running(inj_en=True, code=code)
    frequency = parameters.ring_frequency(8, 0.9)
    pulse = LEAD_IN / parameters.reference_hz + parameters.pulse_delay(code)
    plant = Plant(parameters, controls, vctrl=0.9, ring_phase=3.5 - frequency * (pulse + offset))
    observation = plant.step(controls)

    correction = np.interp(offset, parameters.injection_error_s,
                           parameters.injection_correction_s)
    assert observation.injected
    assert observation.pulled_s == pytest.approx(offset + correction, abs=1e-3 * PS)
    assert abs(observation.pulled_s) < abs(offset)


def test_balance_code(parameters):
    assert balance_code(parameters) == 71       # 0.3 ns + 10 ps * 71.45 = 1.0145 ns


def test_held_error_moves_with_pulse_delay(parameters):
    plant, controls = pump_locked(parameters)
    first = balance_code(parameters)
    held = running(inj_en=True, code=first)
    for _ in range(40):
        plant.step(held)
    start = plant.step(held).error_s
    assert start == pytest.approx(parameters.pump_null_s, abs=10 * PS)

    for code in range(first + 1, first + 6):
        held.code = code
        plant.step(held)
    for _ in range(40):
        plant.step(held)
    moved = plant.step(held).error_s - start

    expected = parameters.pulse_delay(first + 5) - parameters.pulse_delay(first)
    assert moved == pytest.approx(expected, abs=1 * PS)


def test_injection_lock_flag(parameters):
    plant, controls = pump_locked(parameters)
    balance = balance_code(parameters)
    for code, locked in ((balance, True), (balance - 10, False)):
        injecting = running(cp_en=True, inj_en=True, code=code)
        for _ in range(1500):
            plant.step(injecting)
        assert plant.locked_injection == locked
        assert plant.error_s == pytest.approx(parameters.pump_null_s, abs=0.5 * PS)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_synthetic_set_is_marked():
    data = json.loads(SYNTHETIC.read_text())
    assert "not a fit" in data["generated_by"]


@pytest.mark.parametrize("damage", ["truncate", "drop", "bands"])
def test_garbled_parameters_fail(tmp_path, damage):
    text = SYNTHETIC.read_text()
    data = json.loads(text)
    if damage == "truncate":
        text = text[: len(text) // 2]
    elif damage == "drop":
        del data["c1_f"]
        text = json.dumps(data)
    else:
        data["ring_hz"] = data["ring_hz"][:-1]
        text = json.dumps(data)
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises((ValueError, TypeError)):
        Parameters.load(path)


def test_pull_tapers_outside_table(parameters):
    short = dataclasses.replace(parameters, injection_error_s=[-100 * PS, 100 * PS],
                                injection_correction_s=[60 * PS, -60 * PS])
    plant = Plant(short)
    period = 1.25e-9
    assert plant.correction(50 * PS, period) == pytest.approx(-30 * PS)
    assert plant.correction(100 * PS, period) == pytest.approx(-60 * PS)
    assert plant.correction(period / 4, period) == pytest.approx(0.0, abs=1e-18)
    # from (-312.5 ps, 0) to (-100 ps, 60 ps), three fifths of the way
    assert plant.correction(-185 * PS, period) == pytest.approx(36 * PS)


def test_lock_flag_measured_from_stable_point(parameters):
    # the correction crosses zero 30 ps after the pulse centre
    shifted = dataclasses.replace(parameters, injection_correction_s=[
        c + 0.6 * 30 * PS for c in parameters.injection_correction_s])
    plant = Plant(shifted)
    assert plant.injection_centre_s == pytest.approx(30 * PS, rel=0.02)
    assert Plant(parameters).injection_centre_s == pytest.approx(0.0, abs=1e-15)
