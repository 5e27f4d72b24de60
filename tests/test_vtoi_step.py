# ----------------------------------------------------------------------------
# test_vtoi_step.py    vtoi time constant from synthetic ring crossings
# ----------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fit                          # noqa: E402
from model import measure           # noqa: E402

BASE    = 800e6
CHANGE  = 7e6
MOMENT  = fit.VTOI_SETTLE
STOP    = fit.VTOI_SETTLE + fit.VTOI_AFTER
LAG     = 0.1e-9                    # first crossing after the step


def shape(late, tau, fast):
    """Fraction of the change at late seconds after the step, and its integral."""
    late = np.maximum(late, 0.0)
    fraction = np.where(late > 0, fast + (1 - fast) * (1 - np.exp(-late / tau)), 0.0)
    integral = fast * late + (1 - fast) * (late - tau * (1 - np.exp(-late / tau)))
    return fraction, integral


def edges(profile):
    """Crossings of a ring whose frequency after the step is BASE + CHANGE
    times profile(late), one crossing LAG after the step."""
    time = np.arange(0.0, STOP + 2e-9, 1e-12)
    phase = BASE * time + CHANGE * profile(time - MOMENT)
    offset = (BASE * (MOMENT + LAG)) % 0.5
    count = np.arange(np.ceil(2 * (phase[0] - offset)), np.floor(2 * (phase[-1] - offset)))
    return np.interp(count / 2 + offset, phase, time)


def first_period(tau, fast):
    # mean fraction over the first period that starts after the step
    span = 1 / BASE
    integral = shape(np.array([LAG, LAG + span]), tau, fast)[1]
    return (integral[1] - integral[0]) / span


def test_one_pole_gives_its_time_constant():
    tau = 6e-9
    result = measure.step_response(edges(lambda late: shape(late, tau, 0.0)[1]), MOMENT, fit.VTOI_AFTER)
    assert result["one_pole"]
    assert result["tau_s"] == pytest.approx(tau, rel=0.02)
    assert result["change_hz"] == pytest.approx(CHANGE, rel=0.01)
    assert result["first_fraction"] == pytest.approx(first_period(tau, 0.0), abs=0.01)
    assert result["settle_pct"] == pytest.approx(100 * np.exp(-5e-9 / tau), rel=0.03)
    assert result["delay_s"] == pytest.approx(tau, rel=0.02)


def test_fast_part_falls_back_to_the_63_percent_time():
    tau, fast = 5e-9, 0.3
    result = measure.step_response(edges(lambda late: shape(late, tau, fast)[1]), MOMENT, fit.VTOI_AFTER)
    assert not result["one_pole"]
    assert result["tau_s"] == pytest.approx(tau * (1 + np.log(1 - fast)), rel=0.03)
    assert result["first_fraction"] == pytest.approx(first_period(tau, fast), abs=0.01)
    assert result["settle_pct"] == pytest.approx(100 * (1 - fast) * np.exp(-5e-9 / tau),
                                                 rel=0.03)
    assert result["delay_s"] == pytest.approx((1 - fast) * tau, rel=0.02)


def test_fast_pole_settles_within_a_percent():
    result = measure.step_response(edges(lambda late: shape(late, 0.8e-9, 0.0)[1]), MOMENT, fit.VTOI_AFTER)
    assert result["tau_s"] == pytest.approx(0.8e-9, rel=0.05)
    assert result["settle_pct"] < 1


def test_pole_under_a_period_is_read_from_the_fit():
    result = measure.step_response(edges(lambda late: shape(late, 0.2e-9, 0.0)[1]), MOMENT, fit.VTOI_AFTER)
    assert result["one_pole"]
    assert result["tau_s"] == pytest.approx(0.2e-9, rel=0.05)
    assert result["settle_pct"] < 0.1


def test_response_that_never_settles_raises():
    def ramp(late):
        late = np.maximum(late, 0.0)
        return late ** 2 / 2 / fit.VTOI_AFTER
    with pytest.raises(ValueError, match="not settled"):
        measure.step_response(edges(ramp), MOMENT, fit.VTOI_AFTER)


def test_slow_pole_raises():
    with pytest.raises(ValueError, match="not settled"):
        measure.step_response(edges(lambda late: shape(late, 20e-9, 0.0)[1]), MOMENT, fit.VTOI_AFTER)


def test_no_change_raises():
    with pytest.raises(ValueError, match="resolution"):
        measure.step_response(edges(lambda late: 0.0 * late), MOMENT, fit.VTOI_AFTER)


def test_missing_run_after_the_step_raises():
    crossings = edges(lambda late: shape(late, 6e-9, 0.0)[1])
    with pytest.raises(ValueError, match="do not cover"):
        measure.step_response(crossings[crossings < MOMENT + 10e-9], MOMENT, fit.VTOI_AFTER)
