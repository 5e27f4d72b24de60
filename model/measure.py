# ----------------------------------------------------------------------------
# measure.py    figures from simulated waveforms
# ----------------------------------------------------------------------------

import operator

import numpy as np
from scipy import optimize

EDGES  = ("rise", "fall", "both")
SENSES = ("max", "min")
PHASES = 8


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(name, data):
    try:
        array = np.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a list of numbers") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: holds NaN or inf")
    return array


def _increasing(name, data):
    array = _vector(name, data)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return array


def _waveform(time, value):
    time = _increasing("time", time)
    value = _vector("value", value)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples and value {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    return time, value


def _number(name, data, positive=False):
    try:
        number = float(data)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number") from error
    if not np.isfinite(number):
        raise ValueError(f"{name}: NaN or inf")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number:g}")
    return number


def _count(name, data):
    try:
        count = operator.index(data)
    except TypeError as error:
        raise ValueError(f"{name}: not an integer") from error
    if count < 0:
        raise ValueError(f"{name}: must not be negative, got {count}")
    return count


# ----------------------------------------------------------------------------
# Edges and period
# ----------------------------------------------------------------------------

def crossings(time, value, level, edge="rise"):
    """Times at which value passes level, interpolated between samples."""
    time, value = _waveform(time, value)
    level = _number("level", level)
    if not isinstance(edge, str) or edge not in EDGES:
        raise ValueError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")

    # A sample exactly on the level counts as below it, so a waveform that
    # touches the level and turns back gives no edge.
    above = value > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    index = {"rise": rising, "fall": falling,
             "both": np.union1d(rising, falling)}[edge]

    # linear interpolation
    start, stop = value[index], value[index + 1]
    fraction = (level - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, value, level, skip=0):
    """Mean period of the rising crossings left after dropping the first skip."""
    skip = _count("skip", skip)
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising edges after skipping {skip}, need 2")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def frequency(time, value, level, skip=0):
    return 1.0 / period(time, value, level, skip)


# ----------------------------------------------------------------------------
# Phase
# ----------------------------------------------------------------------------

def phase_error(reference_edges, feedback_edges, period):
    """Each feedback edge minus its nearest reference edge, positive when late."""
    reference = _increasing("reference_edges", reference_edges)
    feedback = _increasing("feedback_edges", feedback_edges)
    period = _number("period", period, positive=True)

    # nearest reference edge
    index = np.searchsorted(reference, feedback)
    late = feedback - reference[np.maximum(index - 1, 0)]
    early = feedback - reference[np.minimum(index, reference.size - 1)]
    error = np.where(np.abs(late) <= np.abs(early), late, early)

    lost = np.abs(error) > period / 2
    if np.any(lost):
        raise ValueError(f"{np.count_nonzero(lost)} feedback edges lie more than "
                         f"half a period from any reference edge, the first at "
                         f"{feedback[lost][0]:.6g} s")
    return error


def phase_offsets(edge_lists):
    """Each phase's edges against 45-degree steps behind the phase 0 edge
    before them, positive when late: phase 0 edges, offsets with one row a
    ring cycle and one column a phase, and the mean period."""
    try:
        phases = [_increasing(f"phase {k} edges", edges)
                  for k, edges in enumerate(edge_lists)]
    except TypeError as error:
        raise ValueError("edge_lists: not a list of edge lists") from error
    if len(phases) != PHASES:
        raise ValueError(f"{len(phases)} edge lists, need {PHASES}")

    # common window
    start = max(edges[0] for edges in phases)
    stop = min(edges[-1] for edges in phases)
    windowed = [edges[(edges >= start) & (edges <= stop)] for edges in phases]
    if min(edges.size for edges in windowed) < 2:
        raise ValueError("the common window holds fewer than two edges of a phase")
    mean_period = np.mean([(edges[-1] - edges[0]) / (edges.size - 1)
                           for edges in windowed])

    # Offsets are taken against phase 0 edge by edge, and only where the whole
    # set of eight edges following it lies inside the window.
    step = mean_period / PHASES
    origins = windowed[0][windowed[0] + (PHASES - 1) * step <= stop]
    if origins.size == 0:
        raise ValueError("the common window holds no full set of eight edges")

    offsets = np.zeros((origins.size, PHASES))
    for k in range(1, PHASES):
        offsets[:, k] = -phase_error(phases[k], origins + k * step, mean_period)
    return origins, offsets, float(mean_period)


def spacing_error_deg(edge_lists):
    """Worst deviation of the eight phases from 45-degree steps behind phase 0."""
    _, offsets, mean_period = phase_offsets(edge_lists)
    return float(np.max(np.abs(offsets))) / mean_period * 360


def adjacent_error_deg(edge_lists):
    """Worst deviation from 45 degrees between neighbouring phases, phase 7
    to the next phase 0 included."""
    origins, offsets, mean_period = phase_offsets(edge_lists)
    step = mean_period / PHASES
    times = (origins[:, None] + np.arange(PHASES) * step + offsets).ravel()
    return float(np.max(np.abs(np.diff(times) - step))) / mean_period * 360


def mean_error_deg(edge_lists):
    """Worst deviation from 45-degree steps about the mean of the eight
    phases, cycle by cycle."""
    _, offsets, mean_period = phase_offsets(edge_lists)
    spread = offsets - offsets.mean(axis=1, keepdims=True)
    return float(np.max(np.abs(spread))) / mean_period * 360


def phase_parts(edge_lists, pulses):
    """Each phase's median offset behind phase 0, its largest departure from
    that median in the ring cycles of a pulse, and its largest departure in
    the other cycles, all in seconds."""
    origins, offsets, mean_period = phase_offsets(edge_lists)
    pulses = _increasing("pulses", pulses)
    static = np.median(offsets, axis=0)
    departure = np.abs(offsets - static)

    # The pulse's cycles are the one that holds it and the next one, whose
    # phase 0 edge the pulse has moved.
    near = np.zeros(origins.size, dtype=bool)
    for pulse in pulses:
        near |= (origins > pulse - mean_period) & (origins <= pulse + mean_period)
    if not np.any(near):
        raise ValueError("no pulse falls inside the measured ring cycles")
    shift = departure[near].max(axis=0)
    quiet = departure[~near].max(axis=0) if np.any(~near) else np.zeros(PHASES)
    return static, shift, quiet


def pulsed_phase(edge_lists, pulses):
    """0 where every pulse falls on the crossing behind a rising edge of
    phase 0, 4 where it falls on the opposite one."""
    if len(edge_lists) != PHASES:
        raise ValueError(f"{len(edge_lists)} edge lists, need {PHASES}")
    first = _increasing("phase 0 edges", edge_lists[0])
    opposite = _increasing("phase 4 edges", edge_lists[PHASES // 2])
    pulses = _increasing("pulses", pulses)

    # the nearer of the two edges that follow each pulse
    found = set()
    for pulse in pulses:
        after = [edges[edges > pulse] for edges in (first, opposite)]
        if min(edges.size for edges in after) == 0:
            continue
        found.add(0 if after[0][0] < after[1][0] else PHASES // 2)
    if not found:
        raise ValueError("no pulse is followed by edges of phases 0 and 4")
    if len(found) > 1:
        raise ValueError("the pulses fall on both crossings")
    return found.pop()


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(time, value, reference_hz, carrier_hz):
    """Larger reference sideband of the carrier, in dBc."""
    time, value = _waveform(time, value)
    reference_hz = _number("reference_hz", reference_hz, positive=True)
    carrier_hz = _number("carrier_hz", carrier_hz, positive=True)
    if carrier_hz <= reference_hz:
        raise ValueError("the carrier must lie above the reference")

    # whole reference periods from the end
    held = (time[-1] - time[0]) * reference_hz
    cycles = int(np.floor(held + 1e-6))
    if cycles < 2:
        raise ValueError(f"the record holds {held:.3g} reference periods, need 2")
    window = cycles / reference_hz
    begin = time[-1] - window

    # Resample at 256 points a cycle of the upper sideband, or more densely
    # where the simulator stepped finer. Every odd harmonic of a square carrier
    # carries sidebands as large as those of the fundamental, and at 32 points
    # a cycle they folded back onto them by 0.2 dB.
    harmonic = int(np.ceil((carrier_hz + reference_hz) / reference_hz))
    simulated = np.count_nonzero(time >= begin)
    per_cycle = max(int(np.ceil(simulated / cycles)), 256 * harmonic)
    count = per_cycle * cycles
    samples = np.interp(begin + np.arange(count) * (window / count), time, value)

    # carrier and sideband bins
    spectrum = np.abs(np.fft.rfft(samples))
    carrier_bin = int(round(carrier_hz * window))
    if carrier_bin <= cycles:
        raise ValueError("the lower sideband of the carrier falls on DC")
    carrier = spectrum[carrier_bin]
    sideband = max(spectrum[carrier_bin - cycles], spectrum[carrier_bin + cycles])
    if carrier == 0:
        raise ValueError("no carrier in the record")
    return float(20 * np.log10(sideband / carrier))


# ----------------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------------

def worst(values, sense="max"):
    """Largest of values for sense 'max', smallest for 'min'."""
    if not isinstance(sense, str) or sense not in SENSES:
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    values = _vector("values", values)
    return float(values.max() if sense == "max" else values.min())


# ----------------------------------------------------------------------------
# Step response of the ring frequency
# ----------------------------------------------------------------------------

STEP_BASELINE   = 5e-9              # before the step
STEP_LATE       = 5e-9              # each of the two late windows
STEP_SETTLE_AT  = 5e-9
STEP_ONE_POLE   = 0.02              # largest misfit of the one-pole fit, of the change
STEP_DRIFT      = 0.01              # largest drift of the baseline or the end, of the change
STEP_RESOLUTION = 1e-4              # least change, of the frequency
STEP_LEAST      = 10e-12            # least time constant the fit starts from

# Every pair of crossings two apart spans one period, and its inverse is the
# mean frequency over that span. The one-pole fit therefore compares each
# span with the mean of the model over the same span, which keeps the spans
# that straddle the step.

def windows(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError(f"{edges.size} ring crossings, or not in order")
    return edges[:-2], edges[2:], 1 / (edges[2:] - edges[:-2])


def one_pole_mean(start, stop, moment, base, change, tau):
    """Mean over each span of base + change (1 - exp(-(t - moment) / tau))
    after moment, base before it."""
    def integral(time):
        late = np.maximum(time - moment, 0.0)
        return base * time + change * (late - tau * (1 - np.exp(-late / tau)))
    return (integral(stop) - integral(start)) / (stop - start)


def step_response(edges, moment, after):
    """Time constant, fast fraction, mean delay and settling of the
    frequency after a step at moment, from the ring's zero crossings."""
    edges = np.asarray(edges, dtype=float)
    start, stop, frequency = windows(edges)
    middle = (start + stop) / 2
    end = moment + after
    if stop[-1] < end - 0.5 * STEP_LATE or start[0] > moment - STEP_BASELINE:
        raise ValueError("the crossings do not cover the baseline and the run after the step")

    # baseline and final value
    before = frequency[(start >= moment - STEP_BASELINE) & (stop <= moment)]
    early = frequency[(middle >= end - 2 * STEP_LATE) & (middle < end - STEP_LATE)]
    late = frequency[(middle >= end - STEP_LATE) & (middle <= end)]
    if min(before.size, early.size, late.size) < 3:
        raise ValueError("too few periods before the step or at the end of the run")
    halves = before[before.size // 2:].mean() - before[:before.size // 2].mean()
    base, final = before.mean(), late.mean()
    change = final - base
    if abs(change) < STEP_RESOLUTION * base:
        raise ValueError(f"frequency change {change / 1e6:.4f} MHz below the resolution")
    if abs(halves) > STEP_DRIFT * abs(change):
        raise ValueError(f"baseline drifts {100 * halves / change:.2f} % of the change "
                         "before the step")
    if abs(late.mean() - early.mean()) > STEP_DRIFT * abs(change):
        raise ValueError(f"frequency still moves {100 * (late.mean() - early.mean()) / change:.2f}"
                         f" % of the change in the last {STEP_LATE * 1e9:.0f} ns, not settled")

    # fraction of the change along the run
    after_step = start >= moment
    fraction = (frequency - base) / change
    first = float(fraction[np.flatnonzero(after_step)[0]])
    reached = np.flatnonzero(after_step & (fraction >= 1 - np.exp(-1)))
    if reached.size == 0:
        raise ValueError("the frequency never reaches 63 % of its change after the step")
    pair = slice(reached[0] - 1, reached[0] + 1)
    t63 = max(float(np.interp(1 - np.exp(-1), fraction[pair], middle[pair])) - moment, 0.0)
    settle = 100 * abs(1 - float(np.interp(moment + STEP_SETTLE_AT, middle, fraction)))

    # Mean delay, the area above the normalised response, which sets its
    # phase at low frequency. It is read from the phase that the ring lost
    # against an instant step, counted in crossings up to the late windows.
    counted = np.flatnonzero((edges >= moment) & (edges <= end - STEP_LATE))
    cycles = (counted[-1] - counted[0]) / 2 + base * (edges[counted[0]] - moment)
    delay = (final * (edges[counted[-1]] - moment) - cycles) / change

    # one-pole fit
    used = start >= moment - STEP_BASELINE

    def misfit(values):
        return (one_pole_mean(start[used], stop[used], moment, values[0], values[1],
                              values[2]) - frequency[used]) / change

    scale = [abs(change), abs(change), max(t63, STEP_LEAST)]
    solution = optimize.least_squares(misfit, [base, change, scale[2]], x_scale=scale,
                                      bounds=([-np.inf, -np.inf, 1e-13], np.inf))
    if not solution.success:
        raise ValueError(f"one-pole fit failed: {solution.message}")
    fitted = solution.x
    worst = float(np.max(np.abs(misfit(fitted))))

    described = worst <= STEP_ONE_POLE and 0 < fitted[2] <= after / 4
    return dict(tau_s=float(fitted[2]) if described else t63, one_pole=described,
                fit_tau_s=float(fitted[2]), misfit=worst, t63_s=t63, delay_s=float(delay),
                first_fraction=first,
                settle_pct=settle, change_hz=float(change), base_hz=float(base))
