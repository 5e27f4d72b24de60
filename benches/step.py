# ----------------------------------------------------------------------------
# step.py    45 degree reference step, settling and transistor runs
# ----------------------------------------------------------------------------

import copy
import math
import pathlib
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice                      # noqa: E402
from model import analysis          # noqa: E402
from model import measure           # noqa: E402

REFERENCE_HZ  = 100e6
RATIO         = 8
TARGET_HZ     = REFERENCE_HZ * RATIO
STEP          = 0.125 / REFERENCE_HZ        # 45 degrees of the reference
EDGE          = 100e-12
START         = 2.5e-9

# settling run
SETTLE_ENABLE = 2                           # cp_en rises before this reference edge
SETTLE_STEP   = 12                          # first stepped reference edge
SETTLE_SPAN   = 1.5                         # run length over the model's settling time
TAIL_TAUS     = 2                           # run length after the slip, in the model's slow modes (CPU)
SETTLE_TMAX   = 0.5e-9
GRID          = 20e-12                      # window ramps
GRID_TONE     = 5e9                         # holds the step near 25 ps in the windows
GRID_EARLY    = 1.4e-9                      # window start before a reference edge, slip cycles
GRID_HELD     = 0.4e-9                      # window start before a reference edge, other cycles
PULSE_WINDOW  = 0.25e-9                     # window after the pulse centre
SLIP_CYCLES   = 40                          # cycles after the step with the early window

# stand-in's injection
HARMONICS     = 3                           # of the half period, in the pull's shape
FLOW_STEPS    = 40                          # RK4 steps over one pulse

# transistor step run, appended to the locked run
STEP_CYCLES   = 10


# ----------------------------------------------------------------------------
# Step run checks
# ----------------------------------------------------------------------------

def step_checks(reference, feedback, ring_edges, lead, vctrl_start, vctrl_end, ratio=RATIO):
    """Count and sign after a step that delays the reference.

    reference and feedback are edge times at the PFD, ring_edges the rising
    edges of one ring phase, lead the PFD's held lead at the edges after the
    step. The divided clock must see exactly ratio ring edges between its
    own edges, lead must be set and vctrl must fall."""
    reference = measure._increasing("reference", reference)
    feedback = measure._increasing("feedback", feedback)
    ring_edges = measure._increasing("ring_edges", ring_edges)
    lead = measure._vector("lead", lead)
    if feedback.size < 3:
        raise ValueError(f"{feedback.size} divided edges, need 3")
    counts = np.array([np.count_nonzero((ring_edges >= a) & (ring_edges < b))
                       for a, b in zip(feedback[:-1], feedback[1:])])
    error = measure.phase_error(reference, feedback, 1 / REFERENCE_HZ)
    return dict(count_ok=bool(np.all(counts == ratio)),
                counts=counts,
                early=bool(np.all(error < 0)),
                lead_ok=bool(np.all(lead > 0.5)),
                falls=bool(vctrl_end < vctrl_start),
                error=error)


# ----------------------------------------------------------------------------
# Behavioural oscillator from the fitted parameters
# ----------------------------------------------------------------------------

def pull_shape(error, coefficients):
    """Pull on the crossing error (ring cycles) per unit of pulse area. Sine
    terms pull toward the stable point at zero, and the cosine terms tilt it
    toward one side, as the measured table does."""
    a, b = np.split(np.asarray(coefficients, dtype=float), 2)
    k = np.arange(1, a.size + 1)[:, None]
    angle = 4 * math.pi * k * np.asarray(error, dtype=float)[None, :]
    terms = a[:, None] * np.sin(angle) + b[:, None] * (1 - np.cos(angle))
    return terms.sum(axis=0) / (4 * math.pi)


def flow(error, coefficients):
    """Crossing error after one pulse, from de/ds = -pull_shape(e) over the
    pulse's unit area."""
    error = np.array(error, dtype=float)
    h = 1.0 / FLOW_STEPS
    for _ in range(FLOW_STEPS):
        k1 = -pull_shape(error, coefficients)
        k2 = -pull_shape(error + h / 2 * k1, coefficients)
        k3 = -pull_shape(error + h / 2 * k2, coefficients)
        k4 = -pull_shape(error + h * k3, coefficients)
        error = error + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return error


def shape_from_table(frequency, error_s, correction_s):
    """Pull shape of the phase-domain oscillator that matches the measured
    correction per pulse over the whole half period. A single sine term,
    fitted near the stable point, held up to 1.7 times the ring's largest
    correction toward the repelling point, so the stand-in stayed held at
    the other crossing after a slip where the ring would have let go."""
    error_s = measure._vector("injection error", error_s)
    correction_s = measure._vector("injection correction", correction_s)
    if error_s.size != correction_s.size:
        raise ValueError("injection table columns differ in length")
    error = (error_s * frequency + 0.25) % 0.5 - 0.25
    target = correction_s * frequency
    if error.size < 4 * HARMONICS:
        raise ValueError(f"{error.size} injection points, need {4 * HARMONICS}")

    def residual(coefficients):
        return flow(error, coefficients) - error - target

    start = np.zeros(2 * HARMONICS)
    start[0] = 1.0
    fitted = optimize.least_squares(residual, start, method="lm")
    coefficients = fitted.x
    slope = float(np.sum(coefficients[:HARMONICS] * np.arange(1, HARMONICS + 1)))
    if not fitted.success or slope <= 0:
        raise ValueError("injection shape does not pull toward the stable point")
    misfit = float(np.sqrt(np.mean(residual(coefficients) ** 2)) / frequency)
    return coefficients, misfit


def initial_phase(crossing, reference_pfd, divider_delay, target_error=0.0):
    """Excess phase that puts a stage 0 crossing at the time crossing and
    the divided edge nearest target_error from the reference at the PFD."""
    wanted = TARGET_HZ * (crossing + divider_delay - reference_pfd - target_error)
    return (round(2 * wanted) / 2 - TARGET_HZ * crossing) % RATIO


def injection_map(errors, centre, frequency, coefficients):
    """Correction per pulse of the stand-in, in the model's table form."""
    errors = np.asarray(errors, dtype=float)
    relative = (errors - centre) * frequency
    return (flow(relative, coefficients) - relative) / frequency


def behavioural_setting(parameters, band, code, vctrl):
    """Stand-in figures from the fit, and a first locked state from the
    model run to its steady state at the given controls."""
    p = parameters
    plant, controls = analysis.locked_plant(p, band, code, vctrl, RATIO)
    for _ in range(analysis.SETTLE_WARMUP):
        observation = plant.step(controls)
    centre = plant.injection_centre_s
    errors = np.asarray(p.injection_error_s)
    frequency = p.ring_frequency(band, plant.vctrl)
    shape, misfit = shape_from_table(frequency, errors - centre,
                                     np.asarray(p.injection_correction_s))
    pulse = p.pulse_delay(code)
    return dict(
        band=band, code=code, f0=frequency, v0=plant.vctrl, kvco=p.kvco(band, plant.vctrl),
        shape=[float(value) for value in shape], shape_misfit=misfit,
        width=p.pulse_width_s, offset=-centre * TARGET_HZ, centre=centre,
        delay=p.divider_delay_s, pulse=pulse,
        **start_state(plant.vctrl, plant.v1, pulse + observation.pulled_s,
                      p.reference_delay_s, p.divider_delay_s, observation.error_s))


def start_state(vctrl, zero, crossing, reference, divider, error):
    # crossing, reference and divider are delays after the reference pin edge
    pin = START + EDGE / 2
    return dict(vctrl=vctrl, zero=zero, model_error=error,
                phase=initial_phase(pin + crossing, pin + reference, divider, error))


# The fit runs its decks at other steps than the settling run, which moves
# the pulse delay by up to 20 ps, so the loop would start off its own
# equilibrium and drift for microseconds. A short probe of the settling deck
# measures the delays as this run sees them, and the model, given those
# delays and the stand-in's injection, gives the steady state to start from.
# The model's settling is then computed from those very parameters, because
# one LSB of pulse delay between the two moved it by 15 to 24 %.

PROBE_CYCLES = 24
PROBE_SKIP   = 6                            # cycles left out after cp_en, the injection's own pull-in
PROBE_TRIES  = 7                            # five left ss 1.19 ps a cycle off, at 4.5 ps a cycle a millivolt
PROBE_STEP   = 5e-12                        # largest move of the assumed null between tries
PROBE_DRIFT  = 0.3e-12                      # pump charge a cycle over its gain, at the start


def start_at_null(parameters, setting):
    """Probe, steady state of the model, and the probe again from that state
    until the pump is quiet there. The null assumed for the next state
    follows the probe's own reading first and a secant through the last two
    tries after that, because the model's state and the deck's differ by a
    few picoseconds of injection offset, so the probe's own reading alone
    overshot by 1 ps at tt and ss. Returns the setting, the parameters that
    the run starts from and the last probe."""
    measured = probe(setting, parameters)
    tries = []
    assumed = measured["null"]
    for attempt in range(PROBE_TRIES):
        setting, start = equilibrium(parameters, setting, dict(measured, null=assumed))
        measured = probe(setting, parameters, f"settle_probe{attempt + 1}")
        tries.append((assumed, measured["drift"]))
        if abs(measured["drift"]) < PROBE_DRIFT:
            break
        if len(tries) < 2 or tries[-1][1] == tries[-2][1]:
            target = measured["null"]
        else:
            (older, early), (newer, late) = tries[-2:]
            target = newer - late * (newer - older) / (late - early)
        assumed += float(np.clip(target - assumed, -PROBE_STEP, PROBE_STEP))
    return setting, start, dict(measured, tries=tries)


def probe(setting, parameters, name="settle_probe"):
    vdd = ngspice.supply()
    data = ngspice.transient(name, settle_deck(setting, PROBE_CYCLES, PROBE_CYCLES),
                             START + (PROBE_CYCLES - 0.5) / REFERENCE_HZ, SETTLE_TMAX,
                             ["v(ref)", "v(refb)", "v(inj)", "v(div)", "v(xosc.phase)",
                              "v(vctrl)", "v(xfilter.zero)"],
                             ["benches/behavioural.spice"],
                             kit=("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"))
    time = data["time"]
    later = slice(2, None)
    pins = measure.crossings(time, data["v(ref)"], vdd / 2)
    buffered = measure.crossings(time, data["v(refb)"], vdd / 2)
    rising = measure.crossings(time, data["v(inj)"], vdd / 2, "rise")
    falling = measure.crossings(time, data["v(inj)"], vdd / 2, "fall")
    divided = measure.crossings(time, data["v(div)"], vdd / 2)
    if not (pins.size == buffered.size == rising.size == falling.size == PROBE_CYCLES) \
            or divided.size < 2:
        raise ngspice.SimulationError(f"{name}: {pins.size} reference edges, {rising.size} "
                                      f"pulses and {divided.size} divided edges")

    # pulse area over vdd, the stand-in's width
    level = np.clip(data["v(inj)"] / vdd, 0.0, 1.0)
    widths = []
    for rise, fall in zip(rising[later], falling[later]):
        keep = (time > rise - 0.2e-9) & (time < fall + 0.2e-9)
        widths.append(np.trapezoid(level[keep], time[keep]))

    # divided edge against the moment the stand-in's phase passes a multiple of ratio
    phase = np.interp(divided, time, data["v(xosc.phase)"])
    counted = TARGET_HZ * (divided - setting["delay"]) + phase
    lag = (counted - RATIO * np.round(counted / RATIO)) / TARGET_HZ

    # Pump null of this deck: the error less the net pump charge per cycle
    # over Icp, with the ring held by the pulses at an almost constant error.
    reference, feedback, error = edges_and_errors(data, "v(refb)", "v(div)")
    moments = reference[SETTLE_ENABLE + PROBE_SKIP:] - 2e-9
    charge = (parameters.c1_f * np.interp(moments, time, data["v(xfilter.zero)"])
              + parameters.c2_f * np.interp(moments, time, data["v(vctrl)"]))
    if moments.size < 3:
        raise ngspice.SimulationError(f"{name}: {moments.size} cycles with the pump on, need 3")
    # The charge moves by about 1 uV of vctrl a cycle for 1 ps of error, near
    # the simulator's own noise, so the slope is taken over every quiet cycle
    # and divided by the gain across the null, not the table's mean slope.
    gain = parameters.pump_gain_near_null(RATIO, analysis.NULL_SPAN_S)
    drift = np.polyfit(np.arange(moments.size), charge, 1)[0] / gain
    compared = error[feedback - error > moments[0]]

    return dict(reference=float(np.median((buffered - pins)[later])),
                pulse=float(np.median(((rising + falling) / 2 - pins)[later])),
                width=float(np.median(widths)), lag=float(np.median(lag[1:])),
                null=float(np.mean(compared) - drift), drift=float(drift))


def run_parameters(parameters, setting, measured):
    """The fit's parameters with the delays and pump null that the settling
    deck measured and the stand-in's injection."""
    p = copy.deepcopy(parameters)
    setting = dict(setting, width=measured["width"], pulse=measured["pulse"])
    code = setting["code"]
    shift = measured["pulse"] - p.pulse_delay(code)
    p.pulse_delay_s = [delay + shift for delay in p.pulse_delay_s]
    p.reference_delay_s = measured["reference"]
    p.divider_delay_s = setting["delay"] + measured["lag"]
    p.pump_error_s = [error + measured["null"] - p.pump_null_s for error in p.pump_error_s]
    p.pump_null_s = measured["null"]
    p.injection_correction_s = list(injection_map(p.injection_error_s, setting["centre"],
                                                  setting["f0"], setting["shape"]))
    return p


def equilibrium(parameters, setting, measured):
    """Steady state of the model on the run's parameters, and those
    parameters."""
    setting = dict(setting, width=measured["width"], pulse=measured["pulse"])
    p = run_parameters(parameters, setting, measured)
    code = setting["code"]
    plant, controls = analysis.locked_plant(p, setting["band"], code, setting["v0"], RATIO)
    for _ in range(analysis.SETTLE_WARMUP):
        observation = plant.step(controls)
    return dict(setting, **start_state(plant.vctrl, plant.v1,
                                       p.pulse_delay(code) + observation.pulled_s,
                                       p.reference_delay_s, p.divider_delay_s,
                                       observation.error_s)), p


def oscillator(setting):
    keys = ("f0", "kvco", "v0", "width", "offset", "delay")
    names = [f"a{k}" for k in range(1, HARMONICS + 1)] + [f"b{k}" for k in range(1, HARMONICS + 1)]
    figures = [f"{key}={setting[key]:.6g}" for key in keys]
    shape = [f"{name}={value:.6g}" for name, value in zip(names, setting["shape"])]
    return " ".join(figures + shape)


# ----------------------------------------------------------------------------
# Settling run
# ----------------------------------------------------------------------------
# pfd, charge_pump, loop_filter, pulse_gen, bias and the reference buffer on
# transistors, vtoi, ring, buffers and divider as the phase-domain stand-in.

def reference_edges(start, cycles, step_at, step):
    edges = []
    for cycle in range(cycles):
        moment = start + cycle / REFERENCE_HZ + (step if cycle >= step_at else 0.0)
        edges += [(moment, 1), (moment + 0.5 / REFERENCE_HZ, 0)]
    return edges


def early_window(cycle, step_at):
    """How long before its reference edge a cycle's step window opens."""
    return GRID_EARLY if step_at <= cycle < step_at + SLIP_CYCLES else GRID_HELD


def grid(cycles, step_at, pulse):
    # A coarse step spreads the pulse generator's output from cycle to cycle
    # and can leave a runt pulse. Breakpoints would cut the step after every
    # corner, so a 5 GHz tone on a capacitor, gated on in one window a cycle,
    # holds the step near 25 ps through the truncation error instead. The
    # window runs from before the reference edge, where it holds the divided
    # edge, to the end of the pulse, so the pulse generator's delay chain
    # sees the same steps in every cycle. The divided edge must never leave
    # the window, because a coarse step there moved it by 50 ps, so the
    # window opens early for the slip after the step and stays open to the
    # other crossing's error after it.
    points = [(0.0, 0)]
    for cycle in range(cycles):
        edge = START + cycle / REFERENCE_HZ + (STEP if cycle >= step_at else 0.0)
        early = early_window(cycle, step_at)
        begin, end = edge - early, edge + pulse + PULSE_WINDOW
        points += [(begin - GRID, 0), (begin, 1), (end, 1), (end + GRID, 0)]
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def window_misses(reference, feedback, step_at):
    """Divided edges that fell before their cycle's window opened."""
    misses = 0
    for cycle, edge in enumerate(reference):
        early = early_window(cycle, step_at)
        near = feedback[(feedback > edge - 0.5 / REFERENCE_HZ) & (feedback <= edge)]
        misses += int(np.any(near < edge - early + GRID))
    return misses


def frame(cycles, step_at, pulse):
    # fnom times each pulse centre, changed half a reference period before it
    points, value = [], None
    for cycle in range(cycles):
        centre = (START + EDGE / 2 + cycle / REFERENCE_HZ + pulse
                  + (STEP if cycle >= step_at else 0.0))
        value, previous = (TARGET_HZ * centre) % 1, value
        change = centre - 0.5 / REFERENCE_HZ
        if previous is None:
            points.append((0.0, value))
        else:
            points += [(change, previous), (change + 1e-12, value)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.9f}" for t, v in points) + ")"


def settle_deck(setting, cycles, step_at):
    vdd = ngspice.supply()
    reference = reference_edges(START, cycles, step_at, STEP)
    enable = [(START + (SETTLE_ENABLE - 0.5) / REFERENCE_HZ, 1)]
    code = " ".join(ngspice.bits(setting["code"], 7))
    return f"""
vvdd vdd 0 {{vdd}}
vref refsource 0 {ngspice.pwl(reference, 0, vdd, EDGE)}
rref refsource ref 50
vcpen cpsource 0 {ngspice.pwl(enable, 0, vdd, EDGE)}
rcpen cpsource cp_en 50
vgrid gate 0 {grid(cycles, step_at, setting['pulse'])}
vframe frame 0 {frame(cycles, step_at, setting['pulse'])}
bgrid grid 0 v=v(gate)*sin(2*pi*{GRID_TONE:.4g}*time)
cgrid grid 0 1n

* transistor blocks
xrefbuf ref 0 0 vdd vdd refb sky130_fd_sc_hd__clkbuf_4
xbias vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias
xpulse vdd 0 refb {code} vdd inj pulse_gen
xpfd vdd 0 refb div 0 up upb dn dnb lead wide pfd
xpump vdd 0 up upb dn dnb cp_en vdd 0 ibias_cp vctrl charge_pump
xfilter vctrl 0 vmid vlow 0 0 loop_filter

* vtoi's mirror input is the load of ibias_vtoi
xvtoiload ibias_vtoi ibias_vtoi vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.3

* behavioural oscillator and divider
xosc vdd 0 vctrl inj frame div oscillator_behavioural {oscillator(setting)}

* lead and wide as the logic samples them
xleadff refb lead 0 0 vdd vdd leadq sky130_fd_sc_hd__dfxtp_1
xwideff refb wide 0 0 vdd vdd wideq sky130_fd_sc_hd__dfxtp_1

* Bypass skips the model evaluation of devices whose terminals did not move,
* which here is most of the bias cell between edges, and saves a third.
.options klu bypass=1

.ic v(vctrl)={setting['vctrl']:.5f} v(xfilter.zero)={setting['zero']:.5f}
+ v(xosc.phase)={setting['phase']:.6f}
"""


def edges_and_errors(data, reference_vector, feedback_vector):
    vdd = ngspice.supply()
    reference = measure.crossings(data["time"], data[reference_vector], vdd / 2)
    feedback = measure.crossings(data["time"], data[feedback_vector], vdd / 2)
    feedback = feedback[feedback > reference[0] + 0.5 / REFERENCE_HZ]
    error = measure.phase_error(reference, feedback, 1 / REFERENCE_HZ)
    return reference, feedback, error


def settle_cycles(model):
    """Cycles of the settling run: the step, then the longer of SETTLE_SPAN
    times the model's settling time and the model's slip plus TAIL_TAUS of
    its slow mode, and the comparisons that must end the run settled. A
    tail cut after about one time constant left its final value 6 ps
    uncertain at ff, which moved the settling time by a third. Three slow
    modes cost the loop bench about 14 review minutes more than two at the
    three corners, beyond its share, and the tail's fitted final value still
    moved by 1.8 to 3 ps between two and three at ss and ff, because the run
    carries a slower drift beside the slow mode (note "Settling agreement,
    attempt 8")."""
    after = max(SETTLE_SPAN * model["settle_us"], model["slip_us"] + TAIL_TAUS * model["tau_us"])
    return (SETTLE_STEP + math.ceil(after * 1e-6 * REFERENCE_HZ)
            + analysis.SETTLED_AT_END + 1)


def settle_run(setting, cycles, name="settle", step_at=SETTLE_STEP):
    circuit = settle_deck(setting, cycles, step_at)
    stop = START + (cycles - 0.5) / REFERENCE_HZ
    vectors = ["v(refb)", "v(div)", "v(vctrl)", "v(xfilter.zero)", "v(inj)", "v(xosc.phase)"]
    data = ngspice.transient(name, circuit, stop, SETTLE_TMAX, vectors,
                             ["benches/behavioural.spice"],
                             kit=("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"))

    reference, feedback, error = edges_and_errors(data, "v(refb)", "v(div)")
    compared = feedback - error
    step_time = reference[step_at]
    measured = analysis.settling(error, compared, step_time)
    return dict(measured, error=error, compared=compared,
                simulated=float(data["time"][-1]), step_time=step_time,
                misses=window_misses(reference, feedback, step_at))
