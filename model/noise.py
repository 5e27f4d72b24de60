# ----------------------------------------------------------------------------
# noise.py    phase noise and jitter estimate of the locked clock
# ----------------------------------------------------------------------------

import numpy as np

from model import analysis, measure

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
NODES     = 8
BAND_LOW  = 10e3
BAND_HIGH = 50e6
POINTS    = 600
SOURCES   = ("ring", "vtoi", "reference", "refbuf", "pulse", "pump", "filter")


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _number(name, value, positive=False):
    return measure._number(f"sources: {name}", value, positive)


def _array(name, value, positive=False):
    array = measure._vector(f"sources: {name}", value)
    if positive and np.any(array <= 0):
        raise ValueError(f"sources: {name} must be positive")
    return array


def _field(data, *path):
    for key in path:
        if not isinstance(data, dict) or key not in data:
            raise ValueError("sources: missing " + ".".join(path))
        data = data[key]
    return data


def _powers(name, mapping):
    if not isinstance(mapping, dict) or not mapping:
        raise ValueError(f"sources: {name} holds no devices")
    powers = {role: _number(f"{name}.{role}", value) for role, value in mapping.items()}
    if any(value < 0 for value in powers.values()):
        raise ValueError(f"sources: {name} has a negative noise power")
    return powers


# ----------------------------------------------------------------------------
# Free-running ring (impulse sensitivity function)
# ----------------------------------------------------------------------------
# Hajimiri and Lee, "A general theory of phase noise in electrical
# oscillators": a white noise current of one-sided density S at a node whose
# sensitivity, over the node's charge swing q_max, has the rms value
# Gamma_rms gives L(f) = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2). Cyclostationary
# noise enters by folding its modulation into Gamma (the effective ISF), and
# flicker noise through the effective ISF's mean, Gamma_dc.

def hajimiri(gamma_squared, density, q_max, offset):
    """L(f) as a ratio, not in dB."""
    return gamma_squared * density / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2)


def periodic(x, phase, value):
    order = np.argsort(phase)
    phase, value = np.asarray(phase)[order], np.asarray(value)[order]
    return np.interp(np.mod(x, 1.0), np.concatenate((phase - 1, phase, phase + 1)),
                     np.tile(value, 3))


def ring_sensitivity(sources):
    """Gamma at every held sample, q_max, and the sample table."""
    kicks = _field(sources, "kicks")
    phase = _array("kicks.phase", _field(kicks, "phase"))
    radians = _array("kicks.radians_per_c", _field(kicks, "radians_per_c"))
    if phase.size != radians.size or phase.size < 8:
        raise ValueError("sources: kicks need at least 8 phases with one value each")
    if np.any((phase < 0) | (phase >= 1)):
        raise ValueError("sources: kick phases must lie in [0, 1)")

    samples = _field(sources, "ring_noise")
    if not isinstance(samples, list) or len(samples) < NODES:
        raise ValueError("sources: ring_noise needs a sample at every node")
    table = []
    for index, sample in enumerate(samples):
        table.append(dict(
            phase=_number(f"ring_noise[{index}].phase", _field(sample, "phase")) % 1.0,
            slope=_number(f"ring_noise[{index}].slope", _field(sample, "slope")),
            current=_number(f"ring_noise[{index}].current", _field(sample, "current")),
            white=_powers(f"ring_noise[{index}].white_a2_hz", _field(sample, "white_a2_hz")),
            flicker=_powers(f"ring_noise[{index}].flicker_a2_hz", _field(sample, "flicker_a2_hz"))))

    # Node capacitance from the samples on an edge, where the held node takes
    # the current that charged it in the transient.
    slope = np.array([abs(s["slope"]) for s in table])
    steep = slope > 0.5 * slope.max()
    capacitance = float(np.median([abs(s["current"]) / abs(s["slope"])
                                   for s, keep in zip(table, steep) if keep]))
    q_max = capacitance * _number("swing_v", _field(sources, "swing_v"), positive=True)
    if not q_max > 0:
        raise ValueError("sources: no node capacitance from the held samples")
    gamma = periodic([s["phase"] for s in table], phase, radians) * q_max
    return gamma, q_max, table


def free_running(sources, frequency):
    """Phase noise of the ring's own devices, L(f) as a ratio, and its figures."""
    gamma, q_max, table = ring_sensitivity(sources)
    spot = _number("spot_hz", _field(sources, "spot_hz"), positive=True)
    exponent = _number("flicker_exponent", _field(sources, "flicker_exponent"))

    # white: Gamma_eff,rms^2 times the largest density
    white = np.array([sum(s["white"].values()) for s in table])
    peak = white.max()
    if not peak > 0:
        raise ValueError("sources: the ring has no white noise")
    gamma_eff_rms_sq = float(np.mean(gamma ** 2 * white / peak))
    white_l = NODES * hajimiri(gamma_eff_rms_sq, peak, q_max, frequency)

    # Flicker: each device part on its own, because the pull-up and the
    # pull-down are independent and must not cancel in Gamma_dc.
    roles = sorted({role for s in table for role in s["flicker"]})
    flicker_at_spot = 0.0
    for role in roles:
        amplitude = np.sqrt([s["flicker"].get(role, 0.0) for s in table])
        flicker_at_spot += float(np.mean(gamma * amplitude)) ** 2
    density = (spot / frequency) ** exponent
    flicker_l = NODES * hajimiri(flicker_at_spot, density, q_max, frequency)

    flicker_mean = np.mean([sum(s["flicker"].values()) for s in table])
    corner = spot * (flicker_mean / np.mean(white)) ** (1 / exponent) if exponent > 0 else np.nan
    figures = dict(q_max_c=q_max, gamma_rms=float(np.sqrt(np.mean(gamma ** 2))),
                   gamma_dc=float(np.mean(gamma)), gamma_eff_rms=float(np.sqrt(gamma_eff_rms_sq)),
                   white_peak_a2_hz=float(peak), flicker_corner_hz=float(corner))
    return white_l + flicker_l, figures


# ----------------------------------------------------------------------------
# Injection
# ----------------------------------------------------------------------------

def injection_beta(parameters):
    """Per-pulse correction, -d(correction)/d(error) at zero error."""
    error = np.asarray(parameters.injection_error_s, dtype=float)
    correction = np.asarray(parameters.injection_correction_s, dtype=float)
    order = np.argsort(error)
    error, correction = error[order], correction[order]
    below, above = np.flatnonzero(error < 0), np.flatnonzero(error > 0)
    if below.size == 0 or above.size == 0:
        raise ValueError("injection table does not span zero error")
    low, high = below[-1], above[0]
    return float(-(correction[high] - correction[low]) / (error[high] - error[low]))


def injection(beta, frequency, reference_hz):
    """Share of the ring's own phase and of the pulse's phase in the output.

    At every pulse the ring's phase error e is replaced by (1 - beta) e, so
    that e[k] = (1 - beta) (e[k-1] + ring increment - pulse increment). The
    correction is held until the next pulse while the ring runs on, so the
    pulse's share is the discrete-time low-pass times a zero-order hold, and
    the ring keeps the rest.
    """
    delay = np.exp(-2j * np.pi * frequency / reference_hz)
    hold = np.sinc(frequency / reference_hz) * np.exp(-1j * np.pi * frequency / reference_hz)
    low = beta / (1 - (1 - beta) * delay) * hold
    return 1 - low, low


# ----------------------------------------------------------------------------
# Charge-pump loop
# ----------------------------------------------------------------------------

def resistor_to_vctrl(parameters, s):
    r, c1, c2 = parameters.r_ohm, parameters.c1_f, parameters.c2_f
    return (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))


def transfers(parameters, band, vctrl, ratio, beta, frequency):
    """Each input to the output phase in ring radians.

    Inputs: ring and vtoi as free-running phase (rad), reference and refbuf
    as reference phase (rad of the reference), pulse as phase of the pulse
    (rad of the ring), pump as current (A), filter as resistor voltage (V).
    """
    s = 2j * np.pi * frequency
    ring = analysis.ring_gain(s, parameters.kvco(band, vctrl), parameters.vtoi_tau_s)
    gain = parameters.pump_gain(ratio)
    impedance = analysis.filter_impedance(s, parameters.r_ohm, parameters.c1_f, parameters.c2_f)
    open_loop = ring * gain * impedance / (2 * np.pi * ratio)
    high, low = injection(beta, frequency, parameters.reference_hz)
    loop = 1 + high * open_loop
    return dict(
        ring=high / loop,
        vtoi=high / loop,
        reference=ratio * (high * open_loop + low) / loop,
        refbuf=ratio * (high * open_loop + low) / loop,
        pulse=low / loop,
        pump=high * ring * impedance / loop,
        filter=high * ring * resistor_to_vctrl(parameters, s) / loop)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def spectrum(name, frequency_in, density, frequency):
    """Log-log interpolation of a simulated density onto the grid."""
    frequency_in = _array(f"{name}.frequency", frequency_in, positive=True)
    density = _array(f"{name} density", density, positive=True)
    if frequency_in.size != density.size:
        raise ValueError(f"sources: {name} frequency and density differ in length")
    return np.exp(np.interp(np.log(frequency), np.log(frequency_in), np.log(density)))


def edge_timing(sources, group, frequency, reference_hz):
    """One-sided timing noise density (s^2/Hz) of a group of edges."""
    edges = _field(sources, "edges")
    if not isinstance(edges, list) or not edges:
        raise ValueError("sources: edges missing")
    exponent = _number("flicker_exponent", _field(sources, "flicker_exponent"))
    density = np.zeros_like(frequency)
    found = 0
    for index, edge in enumerate(edges):
        if _field(edge, "group") != group:
            continue
        found += 1
        weight = _number(f"edges[{index}].weight", _field(edge, "weight"))
        window = _number(f"edges[{index}].window", _field(edge, "window"), positive=True)
        current = _number(f"edges[{index}].current_a", _field(edge, "current_a"), positive=True)
        white = _number(f"edges[{index}].white_a2_hz", _field(edge, "white_a2_hz"))
        flicker = _number(f"edges[{index}].flicker_a2_hz", _field(edge, "flicker_a2_hz"))
        spot = _number(f"edges[{index}].spot_hz", _field(edge, "spot_hz"), positive=True)
        if white < 0 or flicker < 0:
            raise ValueError(f"sources: edges[{index}] has a negative noise power")

        # white: independent per edge, sampled once a reference cycle
        variance = white / 2 * window / current ** 2
        density += weight ** 2 * 2 * variance / reference_hz
        # flicker: slow against the edge, so the charge is the current times the window
        density += weight ** 2 * flicker * (spot / frequency) ** exponent * (window / current) ** 2
    if not found:
        raise ValueError(f"sources: no {group} edges")
    return density


def inputs(parameters, sources, band, vctrl, ratio, frequency):
    """One-sided input densities in the units that transfers() expects."""
    ring_l, figures = free_running(sources, frequency)
    vtoi = _field(sources, "vtoi")
    vtoi_v2 = spectrum("vtoi", _field(vtoi, "frequency"), _field(vtoi, "v2_hz"), frequency)
    pump = _field(sources, "pump")
    duty = _number("pump.duty", _field(pump, "duty"), positive=True)
    if duty > 1:
        raise ValueError("sources: pump.duty above 1")
    pump_a2 = duty * spectrum("pump", _field(pump, "frequency"), _field(pump, "on_a2_hz"),
                              frequency)
    kelvin = _number("temperature_c", _field(sources, "temperature_c")) + KELVIN
    floor = _number("reference_floor_dbc", _field(sources, "reference_floor_dbc"))
    reference_hz = parameters.reference_hz
    carrier = ratio * reference_hz
    return dict(
        ring=2 * ring_l,
        vtoi=parameters.kvco(band, vctrl) ** 2 * vtoi_v2 / frequency ** 2,
        reference=2 * 10 ** (floor / 10) * np.ones_like(frequency),
        refbuf=(2 * np.pi * reference_hz) ** 2 * edge_timing(sources, "refbuf", frequency,
                                                             reference_hz),
        pulse=(2 * np.pi * carrier) ** 2 * edge_timing(sources, "pulse", frequency,
                                                       reference_hz),
        pump=pump_a2,
        filter=4 * BOLTZMANN * kelvin * parameters.r_ohm * np.ones_like(frequency)), \
        ring_l, figures


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def dbc(phase_density, floor=-400.0):
    """L(f) in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    with np.errstate(divide="ignore"):
        return np.maximum(10 * np.log10(np.asarray(phase_density) / 2), floor)


def rms_radians(frequency, phase_density, low=BAND_LOW, high=BAND_HIGH):
    keep = (frequency >= low) & (frequency <= high)
    return float(np.sqrt(np.trapezoid(phase_density[keep], frequency[keep])))


def estimate(parameters, sources, band, vctrl, ratio=8):
    if not isinstance(sources, dict):
        raise ValueError("sources must be a dict")
    frequency = np.logspace(np.log10(BAND_LOW), np.log10(BAND_HIGH), POINTS)
    beta = injection_beta(parameters)
    if not 0 <= beta < 2:
        raise ValueError(f"injection beta {beta:.3g} outside [0, 2)")
    carrier = ratio * parameters.reference_hz

    densities, ring_l, figures = inputs(parameters, sources, band, vctrl, ratio, frequency)
    gains = transfers(parameters, band, vctrl, ratio, beta, frequency)
    output = {name: np.abs(gains[name]) ** 2 * densities[name] for name in SOURCES}
    for name, value in output.items():
        if not np.all(np.isfinite(value)) or np.any(value < 0):
            raise ValueError(f"{name}: phase noise not finite and positive")
    shares = {name: rms_radians(frequency, value) / (2 * np.pi * carrier)
              for name, value in output.items()}
    total = sum(output.values())

    free = 2 * ring_l + densities["vtoi"]
    return dict(
        rms_s=rms_radians(frequency, total) / (2 * np.pi * carrier),
        shares=shares,
        frequency=frequency,
        psd={**{name: dbc(value) for name, value in output.items()}, "total": dbc(total)},
        free_running=dbc(free),
        ring_pn_1mhz_dbc=float(np.interp(6.0, np.log10(frequency), dbc(free))),
        beta=beta,
        figures=figures)
