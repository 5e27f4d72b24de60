# ----------------------------------------------------------------------------
# test_noise.py    known answers of the phase noise estimate
# ----------------------------------------------------------------------------

import copy
import pathlib

import numpy as np
import pytest

from model import noise
from model.parameters import Parameters

CASES     = pathlib.Path(__file__).resolve().parent / "cases"
CARRIER   = 800e6
REFERENCE = 100e6


@pytest.fixture
def parameters():
    return Parameters.load(CASES / "parameters_synthetic.json")


# ----------------------------------------------------------------------------
# Sources with a known answer
# ----------------------------------------------------------------------------
# ISF Gamma(x) = 0.5 sin(2 pi x), so Gamma_rms^2 = 0.125 and Gamma_dc = 0. The
# node is 50 fF over a 2 V swing (q_max = 100 fC), read as 5 uA at 1e8 V/s.
# Every phase carries 1e-22 A^2/Hz of white noise and no flicker noise.

GAMMA   = 0.5
Q_MAX   = 100e-15
WHITE   = 1e-22


def known_sources(phases=32):
    phase = (np.arange(phases) + 0.5) / phases
    samples = [dict(node="p0", phase=float(x), volts=0.9, slope=1e8, current=5e-6,
                    white_a2_hz={"pp_own": WHITE}, flicker_a2_hz={"pp_own": 0.0})
               for x in phase]
    grid = np.logspace(3, 8, 11)
    return dict(
        kicks=dict(phase=phase.tolist(),
                   radians_per_c=(GAMMA * np.sin(2 * np.pi * phase) / Q_MAX).tolist()),
        ring_noise=samples, swing_v=2.0, spot_hz=1e6, flicker_exponent=1.0,
        vtoi=dict(frequency=grid.tolist(), v2_hz=[1e-30] * grid.size),
        pump=dict(frequency=grid.tolist(), on_a2_hz=[1e-40] * grid.size, duty=0.03),
        edges=[dict(node="refb", group="refbuf", weight=1.0, window=20e-12,
                    current_a=1e-4, white_a2_hz=1e-24, flicker_a2_hz=0.0, spot_hz=1e6),
               dict(node="inj", group="pulse", weight=0.5, window=20e-12,
                    current_a=1e-4, white_a2_hz=1e-24, flicker_a2_hz=0.0, spot_hz=1e6)],
        temperature_c=27.0, reference_floor_dbc=-150.0)


# ----------------------------------------------------------------------------
# Ring phase noise
# ----------------------------------------------------------------------------

def test_hajimiri_hand_value():
    # 0.25 * 1e-22 / (2 * (1e-13)^2 * (2 pi 1e6)^2) = 3.1663e-11, -104.99 dBc/Hz
    ratio = noise.hajimiri(0.25, 1e-22, 1e-13, 1e6)
    assert ratio == pytest.approx(3.1663e-11, rel=1e-3)
    assert 10 * np.log10(ratio) == pytest.approx(-104.99, abs=0.01)


def test_free_running_sums_eight_nodes():
    frequency = np.array([1e6])
    level, figures = noise.free_running(known_sources(), frequency)
    expected = 8 * 0.125 * WHITE / (2 * Q_MAX ** 2 * (2 * np.pi * 1e6) ** 2)
    assert level[0] == pytest.approx(expected, rel=0.01)
    assert figures["q_max_c"] == pytest.approx(Q_MAX, rel=1e-6)
    assert figures["gamma_rms"] == pytest.approx(GAMMA / np.sqrt(2), rel=0.01)


def test_flicker_of_each_device_adds():
    # Flicker only while Gamma > 0 (one device) and while Gamma < 0 (the
    # other). Each keeps its own Gamma_dc, so they add instead of cancelling.
    sources = known_sources()
    for sample in sources["ring_noise"]:
        up = np.sin(2 * np.pi * sample["phase"]) > 0
        sample["flicker_a2_hz"] = {"pp_own": 1e-20 if up else 0.0, "np_own": 0.0 if up else 1e-20}
    frequency = np.array([1e4])
    white, _ = noise.free_running(known_sources(), frequency)
    total, _ = noise.free_running(sources, frequency)
    gamma_dc = GAMMA / np.pi                          # mean of 0.5 sin(2 pi x) over x < 0.5
    flicker = 8 * 2 * gamma_dc ** 2 * 1e-20 * (1e6 / 1e4) / (2 * Q_MAX ** 2 * (2 * np.pi * 1e4) ** 2)
    assert total[0] - white[0] == pytest.approx(flicker, rel=0.02)


# ----------------------------------------------------------------------------
# Injection and loop
# ----------------------------------------------------------------------------

def test_beta_from_the_injection_table(parameters):
    assert noise.injection_beta(parameters) == pytest.approx(0.6, rel=0.01)


def test_beta_zero_leaves_the_ring():
    frequency = np.logspace(4, np.log10(5e7), 50)
    high, low = noise.injection(0.0, frequency, REFERENCE)
    assert np.allclose(high, 1.0)
    assert np.allclose(low, 0.0)


def test_beta_one_removes_the_ring():
    # Full correction at every pulse leaves only the drift within one
    # reference period, |1 - sinc(f T) exp(-j pi f T)|, about pi f T.
    frequency = np.array([1e4, 1e5])
    high, low = noise.injection(1.0, frequency, REFERENCE)
    assert np.abs(high) == pytest.approx(np.pi * frequency / REFERENCE, rel=0.01)
    assert np.all(np.abs(high) < 4e-3)
    assert np.abs(low) == pytest.approx(1.0, abs=1e-3)


def test_injection_high_pass_slope_and_sum():
    # At low offsets the ring keeps (1 - beta)/beta of a cycle's drift from
    # the pulses plus half a cycle's drift from the hold.
    frequency = np.array([1e4, 1e5])
    high, low = noise.injection(0.6, frequency, REFERENCE)
    slope = ((1 - 0.6) / 0.6 + 0.5) * 2 * np.pi * frequency / REFERENCE
    assert np.abs(high) == pytest.approx(slope, rel=0.01)
    assert np.allclose(high + low, 1.0)


def test_loop_passes_n_times_the_reference(parameters):
    # Far inside the loop bandwidth the pump loop holds the ring to N times
    # the reference and overrides both the ring's own phase and the pulse.
    frequency = np.array([100.0, 1e4])
    gains = noise.transfers(parameters, 10, 0.97, 8, 0.6, frequency)
    assert abs(gains["reference"][1]) == pytest.approx(8.0, rel=0.01)
    assert abs(gains["ring"][1]) < 1e-3
    assert abs(gains["pulse"][0]) < 0.01


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def test_flat_level_integrates_to_closed_form():
    # -100 dBc/Hz over 10 kHz to 50 MHz: sqrt(2 * 1e-10 * (50e6 - 10e3)) rad
    frequency = np.logspace(4, np.log10(5e7), noise.POINTS)
    radians = noise.rms_radians(frequency, 2 * 10 ** (-100 / 10) * np.ones_like(frequency))
    assert radians == pytest.approx(np.sqrt(2e-10 * (50e6 - 10e3)), rel=1e-6)
    assert radians / (2 * np.pi * CARRIER) == pytest.approx(19.893e-12, rel=1e-3)
    assert noise.dbc(2e-10) == pytest.approx(-100.0)


def test_shares_add_up_to_the_total(parameters):
    result = noise.estimate(parameters, known_sources(), 10, 0.97)
    quadrature = np.sqrt(sum(value ** 2 for value in result["shares"].values()))
    assert result["rms_s"] == pytest.approx(quadrature, rel=1e-9)
    assert set(result["shares"]) == set(noise.SOURCES)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("damage", ["empty", "no_pump", "nan_kick", "short_kicks",
                                    "negative_noise", "text_swing", "no_edges"])
def test_missing_or_garbled_sources_fail(parameters, damage):
    sources = copy.deepcopy(known_sources())
    if damage == "empty":
        sources = {}
    elif damage == "no_pump":
        del sources["pump"]
    elif damage == "nan_kick":
        sources["kicks"]["radians_per_c"][3] = float("nan")
    elif damage == "short_kicks":
        sources["kicks"]["phase"] = sources["kicks"]["phase"][:5]
    elif damage == "negative_noise":
        sources["ring_noise"][0]["white_a2_hz"]["pp_own"] = -1e-22
    elif damage == "text_swing":
        sources["swing_v"] = "1.8 V"
    elif damage == "no_edges":
        sources["edges"] = []
    with pytest.raises(ValueError):
        noise.estimate(parameters, sources, 10, 0.97)


def test_sources_not_a_dict_fail(parameters):
    with pytest.raises(ValueError):
        noise.estimate(parameters, None, 10, 0.97)


# ----------------------------------------------------------------------------
# Bench readers
# ----------------------------------------------------------------------------

def bench():
    import importlib.util
    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "noise.py"
    spec = importlib.util.spec_from_file_location("noise_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise.m.xring.xmpn1.msky130_fd_pr__pfet_01v8.id\tvoltage-density
\t2\tonoise.m.xring.xmpn1.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t3\tonoise.m.xring.xmnn1.msky130_fd_pr__nfet_01v8.rs\tvoltage-density
Values:
 0\t1.0e4
\t1.0e-11
\t3.0e-10
\t2.0e-12
 1\t1.0e6
\t1.0e-11
\t3.0e-11
\t2.0e-12
"""


def test_raw_table_and_device_split(tmp_path):
    module = bench()
    path = tmp_path / "spot.raw"
    path.write_text(RAW)
    white, flicker, exponent = module.spot_powers(module.raw_table(path), ".xring.")
    pfet = "m.xring.xmpn1.msky130_fd_pr__pfet_01v8"
    assert white[pfet] == pytest.approx(1e-22)
    assert flicker[pfet] == pytest.approx(9e-22)
    assert exponent[pfet] == pytest.approx(1.0)
    assert white["m.xring.xmnn1.msky130_fd_pr__nfet_01v8"] == pytest.approx(4e-24)


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "negative"])
def test_raw_table_garbled_fails(tmp_path, damage):
    module = bench()
    path = tmp_path / "spot.raw"
    text = {"missing": None, "short": RAW.rsplit("\t", 1)[0] + "\n",
            "nan": RAW.replace("2.0e-12\n", "nan\n", 1),
            "negative": RAW.replace("3.0e-11", "-3.0e-11")}[damage]
    if text is not None:
        path.write_text(text)
    with pytest.raises(module.MeasureError):
        module.spot_powers(module.raw_table(path), ".xring.")


def test_roles_match_across_nodes():
    # A main pull-up plays the same part for its own node at every stage,
    # across the crossover too, and a header plays its part by stage offset.
    module = bench()
    pfet = "sky130_fd_pr__pfet_01v8"
    devices = {f"m.xring.{name}.m{pfet}": (pfet, *nets) for name, nets in {
        "x1": ("p1", "p0", "top1"), "x2": ("n1", "n0", "top1"),
        "x3": ("p0", "n3", "top0"), "x4": ("top2", "vbp", "vddr"),
        "x5": ("n0", "p0", "top0"), "x6": ("p0_b3", "band3", "p0")}.items()}
    def role(name, node):
        return module.role(f"m.xring.{name}.m{pfet}", node, devices)
    assert role("x1", "p1") == role("x2", "n1") == role("x3", "p0")
    assert role("x1", "p1") != role("x1", "n1")
    assert role("x4", "n0") == role("x4", "p0") != role("x4", "p2")
    assert role("x5", "n0") != role("x1", "p1")
    assert "node0_b3" in role("x6", "p0") and "node4_b3" in role("x6", "n0")
    with pytest.raises(module.MeasureError):
        role("x9", "p0")


def test_saved_typical_run_reproduces(parameters):
    # Record of the bench run at tt with the synthetic parameters, kept so
    # that the estimate and its plot can be made again without ngspice.
    import json
    sources = json.loads((CASES / "noise_sources_tt.json").read_text())
    result = noise.estimate(parameters, sources, sources["band"], sources["vctrl"])
    assert result["rms_s"] == pytest.approx(3.871e-12, rel=0.01)
    assert max(result["shares"], key=result["shares"].get) == "vtoi"
