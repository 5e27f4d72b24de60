# ----------------------------------------------------------------------------
# test_fit.py    fit of the model parameters on known answers
# ----------------------------------------------------------------------------

import json
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fit                          # noqa: E402
from model.parameters import BANDS, CODES, Parameters    # noqa: E402

CASES  = ROOT / "tests" / "cases"
PS     = 1e-12
PERIOD = 1.25e-9


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

def ring(band, vctrl, u=0.045, w=-0.01):
    g = 900e6 + 250e6 * (vctrl - 0.5) - 60e6 * (vctrl - 0.5) ** 2
    return g / (1 + u * band + w * fit.closed_switches(band))


def test_ring_fit_recovers_unit_and_switch_ratios():
    cases = fit.table_cases()
    g, u, w, residual = fit.fit_bands(cases, [ring(*case) for case in cases])
    assert u == pytest.approx(0.045, rel=1e-4)
    assert w == pytest.approx(-0.01, abs=1e-5)
    assert np.max(np.abs(residual)) < 1e-6
    table = fit.band_table(g, u, w)
    assert len(table) == BANDS
    assert table[7][2] == pytest.approx(ring(7, 0.9), rel=1e-6)


def test_ring_fit_refuses_garbled_input():
    cases = fit.table_cases()
    good = [ring(*case) for case in cases]
    with pytest.raises(ValueError):
        fit.fit_bands(cases, good[:-1])
    with pytest.raises(ValueError):
        fit.fit_bands(cases, [-value for value in good])
    with pytest.raises(ValueError):
        fit.fit_bands(cases, [np.nan] + good[1:])
    one_band = [(16, vctrl) for vctrl in fit.TABLE_VCTRL]
    with pytest.raises(ValueError):
        fit.fit_bands(one_band, [ring(*case) for case in one_band])


def test_band_search_follows_the_logic():
    cases = fit.table_cases()
    g, u, w, _ = fit.fit_bands(cases, [ring(*case) for case in cases])
    parameters = synthetic(ring_vctrl_v=list(fit.TABLE_VCTRL), ring_hz=fit.band_table(g, u, w))
    # band 5 is the last one fast at vmid, and it is slow at vlow
    assert fit.search_band(parameters) == 5
    assert fit.search_band(parameters, target=760e6) == 7


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def correction(error, beta=0.6, period=PERIOD):
    return -(period / (4 * np.pi)) * beta * np.sin(4 * np.pi * error / period)


def pulsed_ring(count, period, beta=0.6):
    """Differential ring free-running at period, whose crossings move by
    correction() at each pulse. Returns the waveform, the pulses, and the
    offset and change that each pulse saw."""
    half = period / 2
    time = np.arange(0, 3e-9 + count * 10e-9, 2e-12)
    centres = 3e-9 + 10e-9 * np.arange(count)
    edges = np.concatenate([[-np.inf], centres, [np.inf]])
    wave, offsets, changes, anchor = np.empty_like(time), [], [], 0.1e-9
    for index in range(count + 1):
        keep = (time >= edges[index]) & (time < edges[index + 1])
        wave[keep] = np.sin(2 * np.pi * (time[keep] - anchor) / period)
        if index < count:
            centre = centres[index]
            offset = anchor + half * np.round((centre - anchor) / half) - centre
            offsets.append(offset)
            changes.append(correction(offset, beta, period))
            anchor += changes[-1]
    return time, wave, centres, np.full(count, 200 * PS), np.array(offsets), np.array(changes)


def test_injection_samples_read_offset_and_change():
    period = PERIOD / 1.04
    time, wave, centres, widths, offsets, changes = pulsed_ring(16, period)
    before, change, half = fit.injection_samples(time, wave, centres, widths)
    assert half == pytest.approx(period / 2, rel=1e-6)
    assert len(before) >= 15
    assert before == pytest.approx(offsets[-len(before):], abs=0.05 * PS)
    assert change == pytest.approx(changes[-len(before):], abs=0.05 * PS)
    assert np.ptp(before) > 0.6 * half


def test_correction_table_and_gain():
    phase = np.linspace(-0.24, 0.24, 25)
    values = correction(phase * PERIOD) / PERIOD
    grid = np.linspace(-0.25, 0.25, fit.GRID)
    table, gap = fit.correction_table(phase[::-1], values[::-1], grid)
    assert table == pytest.approx(correction(grid * PERIOD) / PERIOD, abs=2e-3)
    assert gap == pytest.approx(0.02, abs=1e-9)
    assert fit.table_gain(grid, table) == pytest.approx(0.6, rel=0.03)
    assert fit.table_gain(grid, -table) == pytest.approx(-0.6, rel=0.03)
    with pytest.raises(ValueError):
        fit.table_gain(grid[grid > 0.01], table[grid > 0.01])


def test_correction_table_refuses_garbled_samples():
    grid = np.linspace(-0.25, 0.25, fit.GRID)
    with pytest.raises(ValueError):
        fit.correction_table([0.1, 0.2], [0.0, 0.0], grid)
    phase = np.linspace(-0.2, 0.2, 10)
    with pytest.raises(ValueError):
        fit.correction_table(phase, np.full(10, np.nan), grid)


def test_pulse_delay_from_bit_weights():
    weights = np.array([10.5, 21.3, 42.0, 84.4, 168.1, 335.0, 671.9]) * PS
    codes = fit.CODE_SEQUENCE
    delays = [0.31e-9 + sum(weights[bit] for bit in range(7) if code >> bit & 1)
              for code in codes]
    table, residual = fit.pulse_delays(codes, delays)
    assert len(table) == CODES
    assert table[0] == pytest.approx(0.31e-9, abs=0.01 * PS)
    assert table[127] == pytest.approx(0.31e-9 + weights.sum(), abs=0.01 * PS)
    assert np.max(np.abs(residual)) < 0.01 * PS
    with pytest.raises(ValueError):
        fit.pulse_delays([0, 1, 2, 3, 4, 5, 6, 7, 8, 9], [1e-9] * 10)


# ----------------------------------------------------------------------------
# Pump, detector and filter
# ----------------------------------------------------------------------------

def test_pump_balance_and_null():
    errors = np.array([-30, -10, 5, 20, 40, 60]) * PS
    charges = 40e-6 * (errors - 4 * PS)
    arrival = 0.98 * (errors + 3 * PS)
    lead = errors < -3 * PS
    null, balance, slope = fit.pump_balance(errors, charges, lead, arrival)
    assert null == pytest.approx(4 * PS, abs=0.01 * PS)
    assert balance == pytest.approx(-3 * PS, abs=0.01 * PS)
    assert slope == pytest.approx(40e-6, rel=1e-6)
    with pytest.raises(ValueError):
        fit.pump_balance(errors, -charges, lead, arrival)
    with pytest.raises((ValueError, fit.ngspice.SimulationError)):
        fit.pump_balance(errors, charges, ~lead, arrival)


def test_pump_null_from_the_cycles_around_zero():
    # charge per picosecond doubled within 10 ps of the null
    errors = np.array([-40, -10, 10, 30, 50, 80]) * PS
    charges = np.array([-1.5, -0.2, 1.1, 2.1, 3.0, 4.3]) * 1e-15
    arrival = errors + 3 * PS
    lead = errors < -3 * PS
    null, _, slope = fit.pump_balance(errors, charges, lead, arrival)
    assert null == pytest.approx((-10 + 20 * 0.2 / 1.3) * PS, abs=0.01 * PS)
    assert slope == pytest.approx(np.polyfit(errors, charges, 1)[0], rel=1e-9)
    with pytest.raises(ValueError):
        fit.pump_balance(errors, charges + 2e-15, lead, arrival)


@pytest.mark.parametrize("ascending", [True, False])
def test_pump_table_reaches_past_the_span(ascending):
    null = -24 * PS
    errors = np.array([-74, -60, -40, -20, 0, 20, 26]) * PS
    order = slice(None) if ascending else slice(None, None, -1)
    fit.pump_reach(errors[order], null)
    for index, shortfall in ((0, 3 * PS), (-1, -3 * PS)):
        short = errors.copy()
        short[index] += shortfall
        with pytest.raises(ValueError, match="does not reach"):
            fit.pump_reach(short[order], null)


def test_wide_window_bracket():
    errors = np.array([-250, 250, -350, 350, -450, 450]) * PS
    wide = np.array([0, 0, 1, 0, 1, 1], dtype=bool)
    assert fit.wide_window(errors, wide) == pytest.approx(350 * PS)
    assert fit.wide_window(errors[::-1], wide[::-1]) == pytest.approx(350 * PS)
    with pytest.raises(ValueError):
        fit.wide_window(errors, np.ones(6, dtype=bool))
    with pytest.raises(ValueError):
        fit.wide_window(errors, np.array([1, 0, 0, 0, 0, 1], dtype=bool))


@pytest.mark.parametrize("c2", [1.38e-12, 13.8e-12])
def test_filter_fit_recovers_the_network(c2):
    frequency = np.logspace(4, 9, 51)
    impedance = fit.filter_model(frequency, 13.2e3, 27.6e-12, c2)
    (r, c1, fitted), misfit = fit.fit_filter(frequency, impedance)
    assert r == pytest.approx(13.2e3, rel=1e-4)
    assert c1 == pytest.approx(27.6e-12, rel=1e-4)
    assert fitted == pytest.approx(c2, rel=1e-4)
    assert misfit < 1e-4


def test_filter_fit_refuses_garbled_impedance():
    frequency = np.logspace(4, 9, 51)
    impedance = fit.filter_model(frequency, 13.2e3, 27.6e-12, 1.38e-12)
    impedance[10] = np.nan
    with pytest.raises(ValueError):
        fit.fit_filter(frequency, impedance)
    with pytest.raises(ValueError):
        fit.fit_filter(frequency[:3], impedance[:3])


# ----------------------------------------------------------------------------
# Starving devices
# ----------------------------------------------------------------------------
# Rails that ripple at twice the ring frequency, sampled unevenly and cut off
# mid-period, must average to their mean over whole periods.

def test_starving_figures_average_whole_periods():
    devices = [("header", "top0", "hsat"), ("footer", "bot0", "fsat")]
    time = np.sort(np.concatenate([np.linspace(0, 5.3 * PERIOD, 4000),
                                   np.linspace(2e-9, 2.5e-9, 500)]))
    phase = 2 * np.pi * time / PERIOD
    table = {"time": time, "v(p0)": np.sin(phase), "v(n0)": -np.sin(phase),
             "v(xring.top0)": 1.6 + 0.05 * np.sin(2 * phase),
             "v(xring.bot0)": 0.3 + 0.04 * np.cos(2 * phase),
             "hsat": -0.33 + 0.01 * np.sin(2 * phase), "fsat": 0.2 + 0 * time}
    figures = fit.starving_figures(table, devices, 1.8)
    assert figures["header_vds_mv"] == pytest.approx(200, abs=0.1)
    assert figures["header_vdsat_mv"] == pytest.approx(330, abs=0.1)
    assert figures["header_margin_mv"] == pytest.approx(-130, abs=0.2)
    assert figures["footer_vds_mv"] == pytest.approx(300, abs=0.1)
    assert figures["footer_margin_mv"] == pytest.approx(100, abs=0.1)


# ----------------------------------------------------------------------------
# Job count of the fit's decks side by side
# ----------------------------------------------------------------------------

def test_job_count_from_the_environment(monkeypatch):
    monkeypatch.delenv(fit.JOBS_VARIABLE, raising=False)
    assert fit.fit_jobs() == fit.MOST_JOBS
    for text, jobs in (("1", 1), ("4", 4), ("12", fit.MOST_JOBS)):
        monkeypatch.setenv(fit.JOBS_VARIABLE, text)
        assert fit.fit_jobs() == jobs
    for text in ("0", "-2", "two", ""):
        monkeypatch.setenv(fit.JOBS_VARIABLE, text)
        with pytest.raises(ValueError):
            fit.fit_jobs()


# ----------------------------------------------------------------------------
# Generated parameter sets
# ----------------------------------------------------------------------------

def synthetic(**changes):
    data = json.loads((CASES / "parameters_synthetic.json").read_text())
    data.pop("generated_by")
    data.update(changes)
    return Parameters(**data)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_fitted_sets_load(corner):
    path = CASES / f"parameters_{corner}.json"
    assert "benches/fit.py" in json.loads(path.read_text())["generated_by"]
    parameters = Parameters.load(path)
    assert parameters.corner == corner
    assert 0 < parameters.fit["beta"] <= 1.5
    assert parameters.ring_frequency(int(parameters.fit["band_800"]),
                                     parameters.fit["vctrl_800"]) == pytest.approx(800e6, rel=1e-3)


def test_fit_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(fit.ngspice.SimulationError):
        fit.fit("tt")
