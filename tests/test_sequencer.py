# ----------------------------------------------------------------------------
# test_sequencer.py    sequencer against the plant, scripted inputs and RTL
# ----------------------------------------------------------------------------

import dataclasses
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import sequencer as logic
from model.parameters import Parameters
from model.plant import Plant
from model.sequencer import Sequencer, Synchroniser

SYNTHETIC = pathlib.Path(__file__).resolve().parent / "cases" / "parameters_synthetic.json"
LOCKSTEP  = pathlib.Path(__file__).resolve().parent.parent / "tb" / "test_lockstep.py"


@pytest.fixture(scope="module")
def parameters():
    return Parameters.load(SYNTHETIC)


def enabled(**registers):
    sequencer = Sequencer()
    sequencer.enable = True
    sequencer.inj_enable = True
    for name, value in registers.items():
        setattr(sequencer, name, value)
    return sequencer


def closed_loop(parameters, sequencer, cycles, until=None):
    synchroniser = Synchroniser()
    controls = sequencer.controls
    plant = Plant(parameters, controls)
    trace = []
    for cycle in range(cycles):
        observation = plant.step(controls)
        controls = sequencer.step(*synchroniser.step(observation.lead, observation.wide))
        trace.append((sequencer.state, controls))
        if until and until(sequencer, plant):
            break
    return plant, trace


def run_scripted(sequencer, lead, wide=lambda controls: False, cycles=10000, until=None):
    """Drive the logic with lead and wide computed from its own controls."""
    controls = sequencer.controls
    for cycle in range(cycles):
        controls = sequencer.step(lead(controls), wide(controls))
        if until and until(sequencer):
            return cycle
    return None


# ----------------------------------------------------------------------------
# Closed loop around the plant
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("nsel", [0, 1, 2])
def test_start_up_locks_with_injection(parameters, nsel):
    sequencer = enabled(nsel=nsel)
    plant, trace = closed_loop(parameters, sequencer, 3000, until=lambda s, p: (
        s.state == logic.LOCKED and s.injecting and p.locked_injection))
    assert sequencer.state == logic.LOCKED and sequencer.injecting
    assert plant.locked_injection and not sequencer.cal_fail
    assert plant.ring_hz == pytest.approx((6 + nsel) * parameters.reference_hz, rel=2e-3)
    assert abs(plant.error_s - parameters.pump_null_s) < 25e-12


def test_impossible_calibration_retries(parameters):
    # a pulse that moves nothing can never split two adjacent codes
    weak = dataclasses.replace(parameters, injection_correction_s=[0.0] * len(
        parameters.injection_correction_s))
    sequencer = enabled()
    plant, trace = closed_loop(weak, sequencer, 9000)
    assert sequencer.cal_fail and sequencer.locked and not sequencer.injecting

    # the first two failed tries lock the pump again, the third holds
    states = [state for state, _ in trace]
    moves = [(k, states[k - 1], states[k]) for k in range(1, len(states))
             if states[k] != states[k - 1]]
    ends = [(before, after) for _, before, after in moves if before == logic.CALIBRATE]
    assert ends[:3] == [(logic.CALIBRATE, logic.PUMP)] * 2 + [(logic.CALIBRATE, logic.HOLD)]

    # each timed retry is a single try, RETRY_CYCLES after the last one ended
    failed = [k for k, before, after in moves if (before, after) == (logic.CALIBRATE, logic.HOLD)]
    retried = [k for k, before, after in moves if (before, after) == (logic.HOLD, logic.CALIBRATE)]
    assert len(retried) >= 2
    assert [retry - fail for fail, retry in zip(failed, retried)] == (
        [logic.RETRY_CYCLES] * len(retried))
    held = [controls for state, controls in trace if state == logic.HOLD]
    assert all(c.cp_en and not c.inj_en for c in held)


# ----------------------------------------------------------------------------
# Scripted inputs
# ----------------------------------------------------------------------------

def test_synchroniser_latency():
    # held by the PFD to the next edge, then two flops
    synchroniser = Synchroniser()
    outputs = [synchroniser.step(lead, False)[0]
               for lead in (True, False, False, False, True, False)]
    assert outputs == [False, False, False, True, False, False]


@pytest.mark.parametrize("threshold", [5, 21])
def test_band_search_finds_last_fast_band(threshold):
    # bands below the threshold are fast at vmid, every band is slow at vlow
    sequencer = enabled()
    run_scripted(sequencer, lambda c: c.band < threshold and c.preset == logic.PRESET_VMID,
                 until=lambda s: s.state == logic.PUMP)
    assert sequencer.band == threshold - 1


def test_band_search_takes_slower_band_when_fast_at_vlow():
    sequencer = enabled()
    run_scripted(sequencer, lambda c: c.band < 12, until=lambda s: s.state == logic.PUMP)
    assert sequencer.band == 12


@pytest.mark.parametrize("balance, final", [(39, 39), (90, 89)])
def test_calibration_raises_code_on_lead(balance, final):
    # Error rises with the code, so lead reads below the balance. The code
    # read last of the adjacent pair is kept, which is either side of it.
    sequencer = enabled(band_override=True)
    codes = []

    def lead(controls):
        codes.append(controls.code)
        return controls.inj_en and controls.code < balance

    cycles = run_scripted(sequencer, lead,
                          until=lambda s: s.state == logic.LOCKED and s.injecting)
    assert cycles is not None
    assert sequencer.code == final and not sequencer.cal_fail
    assert max(abs(b - a) for a, b in zip(codes, codes[1:])) <= 1


def locked_sequencer():
    sequencer = enabled(band_override=True)
    run_scripted(sequencer, lambda c: c.inj_en and c.code < 50,
                 until=lambda s: s.state == logic.LOCKED and s.injecting)
    return sequencer


@pytest.mark.parametrize("lead, move", [(True, -1), (False, 1)])
def test_tracking_moves_code_by_skipped_comparison(lead, move):
    sequencer = locked_sequencer()
    start = sequencer.code
    held = []
    run_scripted(sequencer, lambda c: held.append(c) or lead, cycles=logic.TRACK_PERIOD + 10)
    window = [k for k, c in enumerate(held) if not c.cp_en]
    assert len(window) == logic.TRACK_WINDOW
    assert [held[k].inj_en for k in window] == [False, True, True, True]
    assert sequencer.code == start + move


def window_edges(sequencer, lead, cycles):
    """Steps with lead(cycle) and returns the cycles at which a window opened,
    both counted by the sequencer."""
    opened = []
    for _ in range(cycles):
        before = sequencer.state
        sequencer.step(lead(sequencer.cycle), False)
        if before == logic.LOCKED and sequencer.state == logic.TRACK:
            opened.append(sequencer.cycle)
    return opened


def test_window_held_off_while_lead_reads_against_rest():
    sequencer = locked_sequencer()
    first = window_edges(sequencer, lambda cycle: False, logic.TRACK_PERIOD + 10)
    assert len(first) == 1 and sequencer.rest_seen and not sequencer.rest

    # lead set from 20 cycles before the next window until 300 after it
    due = first[0] + logic.TRACK_PERIOD
    rise, fall = due - 20, due + 300
    opened = window_edges(sequencer, lambda cycle: rise <= cycle < fall, logic.TRACK_PERIOD + 400)
    assert opened == [fall + 1]


def test_single_comparisons_against_rest_do_not_hold_off():
    sequencer = locked_sequencer()
    first = window_edges(sequencer, lambda cycle: False, logic.TRACK_PERIOD + 10)
    opened = window_edges(sequencer, lambda cycle: cycle % 4 == 0, logic.TRACK_PERIOD)
    assert opened == [first[0] + logic.TRACK_PERIOD]


def test_window_opens_after_an_interval_held_off():
    # a rest sign learnt during a pull-in must not stop tracking
    sequencer = locked_sequencer()
    first = window_edges(sequencer, lambda cycle: False, logic.TRACK_PERIOD + 10)
    opened = window_edges(sequencer, lambda cycle: True, 3 * logic.TRACK_PERIOD)
    due = first[0] + logic.TRACK_PERIOD
    assert opened == [due + logic.TRACK_PERIOD, due + 2 * logic.TRACK_PERIOD]
    assert sequencer.rest


def skip_margin(plant, drift, period):
    """c(e* + D) / D for a ring drifting by drift (positive: fast) in a
    reference period, e* being the error whose correction holds it."""
    sign = 1 if drift > 0 else -1
    for error in plant.injection_centre_s - sign * np.arange(0, period / 4, 0.1e-12):
        if sign * plant.correction(error, period) >= abs(drift):
            return sign * plant.correction(error - drift, period) / abs(drift)
    return 0.0


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_tracking_detuning_within_skip_margin(corner):
    # Tracking alone keeps the code within two LSB of its balance, and the
    # fitted table must hold c(e* + D) > 1.5 D at the detuning that leaves.
    from model import analysis
    fitted = Parameters.load(SYNTHETIC.parent / f"parameters_{corner}.json")
    start = analysis.startup(fitted)
    period = 1 / (8 * fitted.reference_hz)
    for offset in (-2, 2):
        plant, controls = analysis.locked_plant(fitted, start["band"], start["code"] + offset,
                                                start["vctrl"])
        for _ in range(analysis.SETTLE_WARMUP):
            observation = plant.step(controls)
        drift = (observation.ring_hz / (8 * fitted.reference_hz) - 1) / fitted.reference_hz
        assert skip_margin(plant, drift, period) > 1.5


def test_clearing_injection_freezes_code():
    sequencer = locked_sequencer()
    sequencer.inj_enable = False
    code = sequencer.code
    run_scripted(sequencer, lambda c: True, cycles=2 * logic.TRACK_PERIOD)
    assert sequencer.state == logic.HOLD and sequencer.cp_en and not sequencer.inj_en
    assert sequencer.code == code and not sequencer.cal_fail

    sequencer.inj_enable = True
    sequencer.step(False, False)
    assert sequencer.state == logic.CALIBRATE


def test_loss_of_lock_relocks_without_write():
    sequencer = locked_sequencer()
    sequencer.auto_relock = True
    for _ in range(logic.LOSS_LIMIT):
        controls = sequencer.step(True, True)
    assert sequencer.state == logic.PUMP and not controls.inj_en and controls.cp_en
    assert not sequencer.locked
    run_scripted(sequencer, lambda c: c.inj_en and c.code < 50,
                 until=lambda s: s.state == logic.LOCKED and s.injecting, cycles=2000)
    assert sequencer.injecting and sequencer.code == 49


def test_loss_of_lock_without_relock_keeps_injection():
    sequencer = locked_sequencer()
    for _ in range(logic.LOSS_LIMIT):
        controls = sequencer.step(True, True)
    assert sequencer.state == logic.LOCKED and controls.inj_en and not sequencer.locked

    # locked again after a run of wide low
    code = sequencer.code
    for _ in range(logic.LOCK_RUN):
        sequencer.step(True, False)
    assert sequencer.locked and sequencer.code == code


def test_pump_timeout_moves_band_and_sets_lock_fail():
    sequencer = enabled(band_override=False)
    run_scripted(sequencer, lambda c: c.band < 10 and c.preset != logic.PRESET_VLOW,
                 until=lambda s: s.state == logic.PUMP)
    band = sequencer.band

    # wide never clears, lead says fast
    for moved, failed in ((1, False), (2, True)):
        run_scripted(sequencer, lambda c: True, lambda c: True,
                     until=lambda s: s.state == logic.PRESET)
        assert sequencer.band == band + moved and sequencer.lock_fail == failed
        run_scripted(sequencer, lambda c: True, lambda c: True,
                     until=lambda s: s.state == logic.PUMP)

    # a lock clears it
    run_scripted(sequencer, lambda c: True, until=lambda s: s.state == logic.SETTLED)
    assert sequencer.locked and not sequencer.lock_fail


def test_pump_starts_from_vmid_after_divider_reset():
    sequencer = enabled()
    held = []
    run_scripted(sequencer, lambda c: held.append(c) or False,
                 until=lambda s: s.state == logic.PUMP)
    held.append(sequencer.controls)
    # one release before each band reading, none after the test at vlow
    assert sum(c.div_rst for c in held) == 7
    before = held[-1 - logic.PRESET_CYCLES:-1]
    assert all(c.preset == logic.PRESET_VMID and not c.cp_en and not c.div_rst for c in before)
    assert held[-1].div_rst and held[-1].cp_en and held[-1].preset == logic.PRESET_NONE
    assert not sequencer.step(False, False).div_rst


def test_ratio_write_restarts_at_preset():
    sequencer = locked_sequencer()
    sequencer.write(logic.DIVSEL, sequencer.nsel)
    sequencer.write(logic.DIVSEL, 3)
    sequencer.step(False, False)
    assert sequencer.state == logic.LOCKED and sequencer.nsel == 2

    sequencer.write(logic.DIVSEL, 0)
    assert sequencer.controls.nsel == 0 and sequencer.state == logic.LOCKED
    controls = sequencer.step(False, False)
    assert sequencer.state == logic.PRESET and not sequencer.locked
    assert not controls.cp_en and not controls.inj_en and controls.preset == logic.PRESET_VMID
    sequencer.step(False, False)
    assert sequencer.state == logic.PRESET


def test_code_override_slews_while_injecting():
    sequencer = locked_sequencer()
    start = sequencer.code
    sequencer.write(logic.CODE_SET, start + 5)
    sequencer.write(logic.CTRL, sequencer.read(logic.CTRL) | logic.CODE_OVERRIDE)
    codes = [sequencer.step(False, False).code for _ in range(logic.TRACK_PERIOD + 10)]
    assert codes[:6] == [start + 1, start + 2, start + 3, start + 4, start + 5, start + 5]
    assert sequencer.state == logic.LOCKED and set(codes[5:]) == {start + 5}


def test_disable_returns_to_idle():
    sequencer = locked_sequencer()
    sequencer.write(logic.CTRL, 0)
    controls = sequencer.step(False, False)
    assert sequencer.state == logic.IDLE and sequencer.status == 0
    assert (controls.band, controls.code, controls.cp_en, controls.inj_en, controls.preset) == (
        logic.BAND_START, logic.CODE_START, False, False, logic.PRESET_VMID)


def test_register_port_round_trip():
    sequencer = Sequencer()
    sequencer.write(0, 0b10111)
    sequencer.write(1, 1)
    assert sequencer.read(0) == 0b10111 and sequencer.read(1) == 1
    assert sequencer.enable and sequencer.inj_enable and sequencer.auto_relock
    assert not sequencer.band_override and sequencer.code_override
    sequencer.write(0, 0)
    sequencer.step(False, False)
    assert sequencer.read(4) == 0


@pytest.mark.parametrize("offset", [3, -3])
def test_tracking_walks_code_back_in_closed_loop(parameters, offset):
    from model import analysis
    loop = analysis.startup(parameters)["loop"]
    balance = loop.sequencer.code
    loop.sequencer.code += offset
    loop.controls = loop.sequencer.controls
    for _ in range(abs(offset) * logic.TRACK_PERIOD + 10):
        loop.step()
    assert abs(loop.sequencer.code - balance) <= 1
    assert loop.injection_locked()


# ----------------------------------------------------------------------------
# Against the RTL
# ----------------------------------------------------------------------------

def test_lockstep_with_rtl():
    run = subprocess.run([sys.executable, str(LOCKSTEP)], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert "failures = 0" in run.stdout.splitlines()
