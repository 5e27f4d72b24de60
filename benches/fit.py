#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fit.py    block simulations and fit of the phase-domain model
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import sys

import numpy as np
from scipy import optimize

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import bias                         # noqa: E402
import charge_pump                  # noqa: E402
import circuit                      # noqa: E402
import ngspice                      # noqa: E402
import pfd                          # noqa: E402
from model import measure           # noqa: E402
from model.analysis import NULL_SPAN_S   # noqa: E402
from model.parameters import BANDS, CODES, Parameters    # noqa: E402

REFERENCE_HZ  = 100e6
TARGET_HZ     = 800e6
EDGE          = 100e-12
STEP          = 10e-12

# ring table
TABLE_VCTRL   = (0.5, 0.7, 0.9, 1.1, 1.3)
TABLE_CASES   = ((16, TABLE_VCTRL), (0, (0.5, 1.3)), (31, (0.5, 1.3)))
FREE_SETTLE   = 1.5e-9
FREE_PERIODS  = 3
SLOWEST_HZ    = {"tt": 0.85e9, "ss": 0.55e9, "ff": 1.2e9}  # band 0 at 0.5 V, rounded down
VMID          = 0.9
VLOW          = 0.7

# supply and injection
SUPPLY_STEP   = 0.045
DETUNING      = 0.04
INJ_START     = 3e-9
INJ_CYCLES    = 20
INJ_STEP      = 1 / (150 * TARGET_HZ)   # the loop deck's step, 8.33 ps
CODE_CHANGE   = 6e-9                # after each reference edge, while ref is low
RECOVERY      = 2.5e-9              # ring settling after a pulse before its edges count
GRID          = 33

# loop filter
AC_POINTS     = 10                  # per decade
AC_START      = 1e4
AC_STOP       = 1e9

# Code of each reference cycle of the injection run. Under strong injection
# every pulse leaves the ring at the same offset, so the next pulse would
# meet the same error again. The code steps between cycles move the pulse
# by varied amounts instead, and this sequence (the best of 3000 draws with
# seed 1 in a map of the injection at tt) spreads the errors over the whole
# half period for detuning of 3 to 7 % and an LSB of 10 to 20 ps. Its codes
# also set every bit independently, for the delay fit.
CODE_SEQUENCE = (64, 93, 117, 75, 88, 124, 67, 16, 65, 112, 20, 93, 24, 80, 102, 94, 5,
                 83, 47, 121)

# decks side by side
JOBS_VARIABLE = "INJCLOCK_FIT_JOBS"
MOST_JOBS     = 6


def folder():
    return pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])


# ----------------------------------------------------------------------------
# Oscillator deck
# ----------------------------------------------------------------------------
# Bias, vtoi, ring and the eight phase buffers with their sampler loads, as at
# the top level. Band bits, vctrl, vddr and the divider's reset are sources
# that the control script alters between transients. Every open bank plate
# starts at
# its node's level. A closed plate, started there too, discharges through
# its switch within a few picoseconds, so one set of initial conditions
# serves every band.

def oscillator(vdd, injection, ratio=8):
    bands = " ".join(f"band{bit}" for bit in (4, 3, 2, 1, 0))
    buffers = "\n".join(f"xbuf{k} vdd 0 {node} clk{k} tap{k} phase_buffer"
                        for k, node in enumerate(circuit.PHASES))
    levels = circuit.start_state(0, 1, vdd)
    lines = [
        "* supplies and tuning sources",
        "vvdd   vdd   0 {vdd}",
        "vvddr  vddr  0 {vdd}",
        f"vctrl  vctrl 0 {VMID}",
        *(f"vband{bit} band{bit} 0 0" for bit in range(5)),
        "",
        "* oscillator",
        "xbias vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias",
        "xvtoi vddr 0 vctrl ibias_vtoi vbp vbn vtoi",
        f"xring vddr 0 vbp vbn {bands} inj p0 p1 p2 p3 n0 n1 n2 n3 ring",
        buffers,
        circuit.samplers(),
        "",
        "* divider on tap 0, in reset unless a case releases it",
        "vrst   rst   0 {vdd}",
        f"xdiv vdd 0 tap0 {' '.join(ngspice.bits(ratio - 6, 2))} rst div divider",
        "xdivload div vdd vdd 0 0 vdd vdd divq sky130_fd_sc_hd__dfrtp_1",
        "",
    ]
    if injection:
        lines += [
            "* reference and pulse, each loaded as at the top level",
            f"vref refsource 0 {reference_source(vdd)}",
            "rref refsource ref 50",
            "xrefbuf ref 0 0 vdd vdd refb sky130_fd_sc_hd__clkbuf_4",
            "xrefload refb vdd vdd 0 0 vdd vdd refq sky130_fd_sc_hd__dfrtp_1",
            f"vinjen inj_en 0 {vdd:.4f}",
            *code_sources(vdd),
            "xpulse vdd 0 refb code6 code5 code4 code3 code2 code1 code0 inj_en inj pulse_gen",
        ]
    else:
        lines += ["vinj inj 0 0"]
    lines += [circuit.start_conditions(levels, ""), ".options klu"]
    return "\n".join(lines)


def reference_edges():
    return [INJ_START + cycle / REFERENCE_HZ for cycle in range(INJ_CYCLES)]


def reference_source(vdd):
    edges = []
    for moment in reference_edges():
        edges += [(moment, 1), (moment + 0.5 / REFERENCE_HZ, 0)]
    return ngspice.pwl(edges, 0, vdd, EDGE)


def code_sources(vdd):
    changes = [edge + CODE_CHANGE for edge in reference_edges()]
    sources = []
    for bit in range(7):
        level = vdd * (CODE_SEQUENCE[0] >> bit & 1)
        points = [(0.0, level)]
        for moment, code in zip(changes, CODE_SEQUENCE[1:]):
            target = vdd * (code >> bit & 1)
            if target != level:
                points += [(moment, level), (moment + EDGE, target)]
                level = target
        text = " ".join(f"{time:.5e} {value:.4g}" for time, value in points)
        sources.append(f"vcode{bit} code{bit} 0 pwl({text})")
    return sources


def band_alters(band, vdd):
    return [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0:.4f}" for bit in range(5)]


def free_stop(band):
    # Periods are estimated from band 0 at 0.5 V and a capacitance step of 5 %
    # a band, both on the slow side, so that every case holds its periods.
    period = (1 + 0.05 * band) / SLOWEST_HZ.get(os.environ.get("SIGNOFF_PROCESS"), SLOWEST_HZ["ss"])
    return FREE_SETTLE + FREE_PERIODS * period


def free_frequency(table, settle=FREE_SETTLE):
    time = table["time"]
    keep = time >= settle
    return measure.frequency(time[keep], table["v(p0)"][keep] - table["v(n0)"][keep], 0.0)


def free_run(name, band, vctrl, runs):
    """The oscillator deck free-running at band and vctrl, with the control
    lines of each run after the band and vctrl are set."""
    vdd = ngspice.supply()
    control = [ngspice.save(FREE)] + band_alters(band, vdd) + [f"alter vctrl dc = {vctrl:.5f}"]
    ngspice.run(name, oscillator(vdd, False), "\n".join(control + runs),
                kit=("sky130_fd_sc_hd__dfrtp_1",))


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------
# A few bands at a few control voltages, fitted on log frequency to
# f = g(vctrl) / (1 + u band + w switches), with g free at each control
# voltage. u is the unit bank capacitance over the node capacitance, and w
# the part of a closed switch that does not scale with its bit (each plate's
# holder has one size for every bit), against the number of closed switches.
# Bands 0, 16 and 31 separate the two.

def table_cases():
    return [(band, vctrl) for band, levels in TABLE_CASES for vctrl in levels]


FREE = ("v(p0)", "v(n0)")


def ring_table():
    vdd = ngspice.supply()
    cases = table_cases()
    control = [ngspice.save(FREE)]
    for index, (band, vctrl) in enumerate(cases):
        control += band_alters(band, vdd)
        control += [f"alter vctrl dc = {vctrl:.4f}", f"tran {STEP:.4g} {free_stop(band):.4g}",
                    f"wrdata free{index}.dat " + " ".join(FREE), "destroy all"]
    ngspice.run("fit_ring", oscillator(vdd, False), "\n".join(control),
                kit=("sky130_fd_sc_hd__dfrtp_1",))
    measured = []
    for index, (band, vctrl) in enumerate(cases):
        table = ngspice.read_table(folder() / f"free{index}.dat")
        try:
            measured.append(free_frequency(table))
        except ValueError as error:
            raise ngspice.SimulationError(f"fit_ring, band {band} at {vctrl} V: {error}")
    return cases, np.array(measured)


def closed_switches(band):
    return bin(int(band)).count("1")


def fit_bands(cases, frequencies, columns=TABLE_VCTRL):
    """Fit of f = g(vctrl) / (1 + u band + w switches), g free at each
    control voltage. Returns g, u, w and the relative residuals."""
    bands = np.array([band for band, _ in cases], dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != bands.shape:
        raise ValueError(f"{frequencies.size} frequencies for {bands.size} cases")
    if not np.all(np.isfinite(frequencies) & (frequencies > 0)):
        raise ValueError("ring frequencies must be positive and finite")
    column = np.array([list(columns).index(vctrl) for _, vctrl in cases])
    if set(column) != set(range(len(columns))):
        raise ValueError("every control voltage needs at least one measured band")
    switches = np.array([closed_switches(band) for band, _ in cases], dtype=float)
    if np.linalg.matrix_rank(np.column_stack([np.ones_like(bands), bands, switches])) < 3:
        raise ValueError("the bands do not separate the bank from the switches")
    logs = np.log(frequencies)

    # g in closed form for given u and w, so that only u and w are searched
    def solve(unit):
        shifted = logs + np.log1p(bands * unit[0] + switches * unit[1])
        g = np.array([shifted[column == j].mean() for j in range(len(columns))])
        return g, shifted - g[column]

    unit = optimize.least_squares(lambda unit: solve(unit)[1], [0.05, 0.0],
                                  bounds=([0.0, -0.5], [1.0, 0.5])).x
    g, residual = solve(unit)
    return np.exp(g), float(unit[0]), float(unit[1]), np.expm1(residual)


def band_table(g, u, w):
    return [[float(value / (1 + band * u + closed_switches(band) * w)) for value in g]
            for band in range(BANDS)]


def ring_parameters(corner, cases, measured):
    """Parameters holding the fitted ring table alone, every other block's
    figure empty, with the band fit's unit and switch ratios and residual."""
    g, u, w, residual = fit_bands(cases, measured)
    table = Parameters(
        corner=corner, vdd=ngspice.supply(), reference_hz=REFERENCE_HZ,
        ring_vctrl_v=list(TABLE_VCTRL), ring_hz=band_table(g, u, w), supply_sensitivity=0.0,
        injection_error_s=[], injection_correction_s=[], icp_up_a=0.0, icp_dn_a=0.0,
        icp_ratio_a=[], pump_null_s=0.0, arbiter_offset_s=0.0, wide_window_s=0.0,
        pump_error_s=[], pump_charge_c=[], r_ohm=0.0, c1_f=0.0, c2_f=0.0, pulse_delay_s=[],
        pulse_width_s=0.0, divider_delay_s=0.0, reference_delay_s=0.0, vmid_v=VMID,
        vlow_v=VLOW)
    return table, u, w, residual


def locked_point(table, target=TARGET_HZ):
    """Band of the logic's search and the vctrl of target in it."""
    band = search_band(table, target)
    vctrl = vctrl_for(table, band, target)
    if vctrl is None:
        raise ngspice.SimulationError(f"band {band} does not reach {target / 1e6:.0f} MHz")
    return band, vctrl


def search_band(parameters, target=TARGET_HZ):
    """The logic's band search on the fitted table: the last band still fast
    at vmid, by five binary steps, then the next slower one if it is still
    fast at vlow."""
    band = 0
    for bit in (16, 8, 4, 2, 1):
        if parameters.ring_frequency(band | bit, VMID) > target:
            band |= bit
    if parameters.ring_frequency(band, VLOW) > target:
        band = min(band + 1, BANDS - 1)
    return band


def vctrl_for(parameters, band, target):
    grid = np.linspace(TABLE_VCTRL[0], TABLE_VCTRL[-1], 801)
    frequency = np.array([parameters.ring_frequency(band, v) for v in grid])
    if not frequency.min() <= target <= frequency.max():
        return None
    return float(np.interp(target, frequency, grid))


# ----------------------------------------------------------------------------
# vtoi pole
# ----------------------------------------------------------------------------
VTOI_SETTLE    = 40e-9              # start-up tail of the vtoi before the step
VTOI_AFTER     = 50e-9
VTOI_STEP_V    = 0.025
VTOI_RAMP      = 20e-12
VTOI_TIME_STEP = 10e-12

# The fit's free-running oscillator, its vctrl source replaced by a ramp of
# 20 ps after the settling time. The ring starts from its operating point,
# and the vtoi's lines take the same slow tail from the static ring current
# to the oscillating one as they do after a step, a drift of about 5 MHz.
# After 30 ns that drift still moved the baseline by 0.9 % of the change at
# ss, so the step waits 40 ns (0.24 %).

def vtoi_deck(vctrl, vdd):
    text = oscillator(vdd, False)
    line = f"vctrl  vctrl 0 {VMID}"
    if text.count(line) != 1:
        raise ngspice.SimulationError("vtoi_step: the oscillator's vctrl source not found")
    source = (f"vctrl  vctrl 0 pwl(0 {vctrl:.5f} {VTOI_SETTLE:.5e} {vctrl:.5f} "
              f"{VTOI_SETTLE + VTOI_RAMP:.5e} {vctrl + VTOI_STEP_V:.5f})")
    return text.replace(line, source)


def vtoi_crossings(band, vctrl, name):
    """Zero crossings of p0 - n0 in the step deck at band and vctrl."""
    vdd = ngspice.supply()
    control = [ngspice.save(FREE)] + band_alters(band, vdd) + [
        f"tran {VTOI_TIME_STEP:.4g} {VTOI_SETTLE + VTOI_AFTER:.6g}",
        f"wrdata {name}.dat " + " ".join(FREE)]
    ngspice.run(name, vtoi_deck(vctrl, vdd), "\n".join(control), kit=("sky130_fd_sc_hd__dfrtp_1",))
    table = ngspice.read_table(folder() / f"{name}.dat")
    return measure.crossings(table["time"], table["v(p0)"] - table["v(n0)"], 0.0, "both")


def vtoi_step(band, vctrl, name="vtoi_step"):
    """Time constant and settling of the ring frequency after a vctrl step."""
    return measure.step_response(vtoi_crossings(band, vctrl, name), VTOI_SETTLE, VTOI_AFTER)


# ----------------------------------------------------------------------------
# Supply sensitivity and starving devices
# ----------------------------------------------------------------------------
# The ring free-running at the band and vctrl of 800 MHz, with vddr 45 mV
# above and below its nominal level. The mean of the two stands for the
# nominal frequency, which also checks the ring table at a point outside it.
# A third, shorter run at the nominal supply gives each stage's header and
# footer Vds and Vdsat, averaged over whole ring periods because the virtual
# rails ripple at twice the ring frequency.

STARVING_PERIODS = 2


def starving_devices():
    """Header and footer of each stage in the merged ring, as
    (kind, rail node, device vector name) with kind header or footer."""
    text = pathlib.Path(ngspice.environment()["SIGNOFF_NETLIST"]).read_text()
    ring = ngspice.subcircuits(ngspice.merged(text)).get("ring")
    if ring is None:
        raise ngspice.SimulationError("fit_supply: no subcircuit ring in the netlist")
    found = {}
    for line in ring:
        words = line.split()
        models = [word for word in words if word.lower().startswith("sky130_fd_pr__")
                  and "fet" in word.lower()]
        if not words or words[0][0] not in "xX" or not models:
            continue
        nets = words[1:words.index(models[0])]
        if len(nets) != 4:
            continue
        channel = {nets[0], nets[2]}
        for kind, gate, rail in (("header", "vbp", "vddr"), ("footer", "vbn", "vss")):
            inner = channel - {rail}
            if nets[1] == gate and rail in channel and len(inner) == 1:
                node = inner.pop()
                vector = f"@m.xring.{words[0].lower()}.m{models[0].lower()}[vdsat]"
                found.setdefault((kind, node), vector)
    stages = [node for kind, node in found if kind == "header"]
    if len(stages) != 4 or len(found) != 8:
        raise ngspice.SimulationError(f"fit_supply: {len(found)} starving devices found "
                                      "in the ring, expected a header and a footer a stage")
    return [(kind, node, vector) for (kind, node), vector in sorted(found.items())]


def supply_cases(band, vctrl):
    """Frequencies at the high and low supply, and the starving devices'
    figures at the nominal one."""
    vdd = ngspice.supply()
    devices = starving_devices()
    rails = [f"v(xring.{node})" for _, node, _ in devices]
    starving = list(FREE) + rails + [vector for _, _, vector in devices]
    runs = []
    for index, offset in enumerate((SUPPLY_STEP, -SUPPLY_STEP)):
        runs += [f"alter vvddr dc = {vdd + offset:.4f}",
                 f"tran {STEP:.4g} {free_stop(band):.4g}",
                 f"wrdata supply{index}.dat " + " ".join(FREE), "destroy all"]
    period = (free_stop(band) - FREE_SETTLE) / FREE_PERIODS
    runs += [ngspice.save(starving), f"alter vvddr dc = {vdd:.4f}",
             f"tran {STEP:.4g} {FREE_SETTLE + STARVING_PERIODS * period:.4g}",
             "wrdata starving.dat " + " ".join(starving), "destroy all"]
    free_run("fit_supply", band, vctrl, runs)
    frequencies = [free_frequency(ngspice.read_table(folder() / f"supply{index}.dat"))
                   for index in range(2)]
    return frequencies + [starving_figures(ngspice.read_table(folder() / "starving.dat"),
                                           devices, vdd)]


def starving_figures(table, devices, vdd):
    """Mean Vds, Vdsat and margin |Vds| - |Vdsat| of the headers and of the
    footers, each over whole periods after FREE_SETTLE and over the stages."""
    time = table["time"]
    rising = measure.crossings(time, table["v(p0)"] - table["v(n0)"], 0.0, "rise")
    rising = rising[rising > FREE_SETTLE]
    if rising.size < 2:
        raise ngspice.SimulationError(f"fit_supply: {rising.size} ring periods at the "
                                      "nominal supply, need one whole")
    start, stop = rising[0], rising[-1]
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])

    def mean(wave):
        return float(np.trapezoid(np.interp(grid, time, wave), grid) / (stop - start))

    figures = {}
    for kind in ("header", "footer"):
        drops, saturation = [], []
        for _, node, vector in (device for device in devices if device[0] == kind):
            rail = table[f"v(xring.{node})"]
            drops.append(abs(mean(vdd - rail if kind == "header" else rail)))
            saturation.append(abs(mean(table[vector])))
        figures[f"{kind}_vds_mv"] = 1e3 * float(np.mean(drops))
        figures[f"{kind}_vdsat_mv"] = 1e3 * float(np.mean(saturation))
        figures[f"{kind}_margin_mv"] = 1e3 * float(np.mean(np.subtract(drops, saturation)))
    return figures


# ----------------------------------------------------------------------------
# Ring phase from its start
# ----------------------------------------------------------------------------
# The supply decks start the ring from the state that the loop's decks use,
# at the band and vctrl of 800 MHz, so their crossings give the ring phase
# that the loop's first pulse meets. The two supplies' crossing times are
# averaged, which leaves the nominal supply's to first order.

def rising_through(time, wave, edges):
    return np.interp(edges + 20e-12, time, wave) > 0


def start_crossings():
    """Line through the free-running crossings of p0 and n0 after
    FREE_SETTLE, as (time of crossing 0, half period) with crossings counted
    from the start, and the direction of crossing 0, +1 where p0 rises
    through n0."""
    lines = []
    for index in range(2):
        table = ngspice.read_table(folder() / f"supply{index}.dat")
        time, wave = table["time"], table["v(p0)"] - table["v(n0)"]
        edges = measure.crossings(time, wave, 0.0, "both")
        rising = rising_through(time, wave, edges)
        late = np.flatnonzero(edges > FREE_SETTLE)
        if late.size < 4 or np.any(rising[1:] == rising[:-1]):
            raise ngspice.SimulationError(f"fit_supply {index}: p0 and n0 cross {late.size} "
                                          "times after the start or not alternately")
        half, first = np.polyfit(late, edges[late], 1)
        lines.append((first, half, 1 if rising[0] else -1))
    if lines[0][2] != lines[1][2]:
        raise ngspice.SimulationError("fit_supply: the two supplies start the ring differently")
    return dict(first=(lines[0][0] + lines[1][0]) / 2, half=(lines[0][1] + lines[1][1]) / 2,
                direction=lines[0][2])


def tap_crossing(table):
    """Direction of the ring crossing behind every rising tap0 edge, and the
    median delay from that crossing to the tap edge, from the injection run."""
    vdd = ngspice.supply()
    time, wave = table["time"], table["v(p0)"] - table["v(n0)"]
    taps = measure.crossings(time, table["v(tap0)"], vdd / 2, "rise")
    ring = measure.crossings(time, wave, 0.0, "both")
    taps = taps[taps > max(FREE_SETTLE, ring[0])]
    if taps.size < 5:
        raise ngspice.SimulationError(f"fit_injection: {taps.size} tap edges")
    behind = ring[np.searchsorted(ring, taps) - 1]
    rising = rising_through(time, wave, behind)
    if 0 < np.count_nonzero(rising) < rising.size:
        raise ngspice.SimulationError("fit_injection: tap0 rises after crossings of both "
                                      "directions")
    return (1 if rising[0] else -1), float(np.median(taps - behind))


# ----------------------------------------------------------------------------
# Injection and pulse delay
# ----------------------------------------------------------------------------
# Pulses at 100 MHz into the ring detuned by 4 % in the band of 800 MHz, so
# that it never locks. The code changes in every cycle, which spreads the
# phase errors and gives the pulse delay of each code in the same run, with
# the ring's switch as the load. The divider runs here, which gives its delay.
# The deck runs at the step of the loop's locked deck, because the pulse
# delay, stable point, divider and reference delays together place the
# divided edge that the model's calibration reads. At 25 ps that edge lay
# 5.1 ps (tt) and 5.2 ps (ff) later than at 8.33 ps, which moved the
# calibrated code, for 2.3 times the CPU of the deck (note "Fit: injection
# deck at the loop's step").

INJECTED = ("v(p0)", "v(n0)", "v(ref)", "v(refb)", "v(inj)", "v(tap0)", "v(div)")


def injection_run(band, detuned, ratio=8):
    vdd = ngspice.supply()
    control = band_alters(band, vdd) + [
        f"alter vctrl dc = {detuned:.5f}", "alter vrst dc = 0",
        ngspice.save(INJECTED),
        f"tran {INJ_STEP:.4g} {reference_edges()[-1] + 0.5 / REFERENCE_HZ:.4g}",
        "wrdata injected.dat " + " ".join(INJECTED)]
    ngspice.run("fit_injection", oscillator(vdd, True, ratio), "\n".join(control),
                kit=("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfrtp_1"))
    return ngspice.read_table(folder() / "injected.dat")


def divider_delay(table):
    """Divided edge after the ring crossing behind the tap edge that clocked
    it, the median over the run."""
    vdd = ngspice.supply()
    time = table["time"]
    tap = measure.crossings(time, table["v(tap0)"], vdd / 2, "rise")
    divided = measure.crossings(time, table["v(div)"], vdd / 2, "rise")
    ring = measure.crossings(time, table["v(p0)"] - table["v(n0)"], 0.0, "both")
    lags = []
    for edge in divided[divided > INJ_START]:
        clock = tap[tap < edge]
        source = ring[ring < clock[-1]] if clock.size else ring[:0]
        if source.size:
            lags.append(edge - source[-1])
    if len(lags) < 5:
        raise ngspice.SimulationError(f"fit_injection: {len(lags)} divided edges")
    return float(np.median(lags))


def line_through(edges):
    slope, intercept = np.polyfit(np.arange(edges.size), edges, 1)
    return intercept, slope


def nearest(intercept, half, moment):
    return intercept + half * np.round((moment - intercept) / half) - moment


def injection_samples(time, differential, centres, widths):
    """Offset of the nearest ring crossing from each pulse centre before the
    pulse, and its change, from lines through the free-running crossings on
    either side of the pulse. Also returns the mean half period."""
    crossings = measure.crossings(time, differential, 0.0, "both")
    before, change, halves = [], [], []
    for index, (centre, width) in enumerate(zip(centres, widths)):
        start = centres[index - 1] + RECOVERY if index else time[0] + FREE_SETTLE
        stop = centres[index + 1] - widths[index + 1] if index + 1 < len(centres) else time[-1]
        early = crossings[(crossings > start) & (crossings < centre - width)]
        late = crossings[(crossings > centre + RECOVERY) & (crossings < stop)]
        if early.size < 4 or late.size < 4:
            continue
        first, half = line_through(early)
        second, _ = line_through(late)
        offset = nearest(first, half, centre)
        moved = nearest(second, half, centre) - offset
        before.append(offset)
        change.append((moved + half / 2) % half - half / 2)
        halves.append(half)
    if len(before) < INJ_CYCLES // 2:
        raise ngspice.SimulationError(f"only {len(before)} pulses with free edges on both sides")
    return np.array(before), np.array(change), float(np.mean(halves))


def correction_table(phase, correction, grid):
    """Correction on the grid by linear interpolation between the samples,
    wrapped with a period of one half (both crossings of the ring)."""
    phase = np.asarray(phase, dtype=float)
    correction = np.asarray(correction, dtype=float)
    if phase.size != correction.size or phase.size < 8:
        raise ValueError(f"{phase.size} injection samples, need 8")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(correction))):
        raise ValueError("injection samples hold NaN or inf")
    wrapped = (phase + 0.25) % 0.5 - 0.25
    order = np.argsort(wrapped)
    wrapped, correction = wrapped[order], correction[order]
    extended = np.concatenate([wrapped - 0.5, wrapped, wrapped + 0.5])
    values = np.concatenate([correction] * 3)
    gaps = np.diff(np.concatenate([wrapped, [wrapped[0] + 0.5]]))
    return np.interp(grid, extended, values), float(np.max(gaps))


def table_gain(grid, table):
    """beta: minus the slope of the table across its zero, where the
    phase-domain model reads it."""
    middle = int(np.argmin(np.abs(grid)))
    if not 0 < middle < len(grid) - 1:
        raise ValueError("the injection grid does not hold zero inside it")
    return -float((table[middle + 1] - table[middle - 1]) / (grid[middle + 1] - grid[middle - 1]))


def pulse_delays(codes, delays):
    """Delay of every code from a constant and one weight per code bit."""
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size or codes.size < 9:
        raise ValueError(f"{codes.size} pulse delays, need 9")
    if not np.all(np.isfinite(delays)):
        raise ValueError("pulse delays hold NaN or inf")
    bits = np.array([[code >> bit & 1 for bit in range(7)] for code in codes], dtype=float)
    matrix = np.column_stack([np.ones(codes.size), bits])
    if np.linalg.matrix_rank(matrix) < 8:
        raise ValueError("the measured codes do not set every bit on its own")
    weights, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    every = np.array([[1.0] + [code >> bit & 1 for bit in range(7)] for code in range(CODES)])
    return every @ weights, delays - matrix @ weights


def injection_figures(data):
    vdd = ngspice.supply()
    time = data["time"]
    pins = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    buffered = measure.crossings(time, data["v(refb)"], vdd / 2, "rise")
    rising = measure.crossings(time, data["v(inj)"], vdd / 2, "rise")
    falling = measure.crossings(time, data["v(inj)"], vdd / 2, "fall")
    if not (pins.size == buffered.size == rising.size == falling.size == INJ_CYCLES):
        raise ngspice.SimulationError(
            f"fit_injection: {pins.size} reference edges, {buffered.size} buffered, "
            f"{rising.size} and {falling.size} pulse edges, expected {INJ_CYCLES}")
    if np.any(falling <= rising) or np.any(rising <= pins):
        raise ngspice.SimulationError("fit_injection: pulses out of order with the reference")
    centres, widths = (rising + falling) / 2, falling - rising
    delay_table, delay_residual = pulse_delays(CODE_SEQUENCE[:INJ_CYCLES], centres - pins)
    before, change, half = injection_samples(time, data["v(p0)"] - data["v(n0)"], centres, widths)
    return dict(reference_delay=float(np.median(buffered - pins)), delay_table=delay_table,
                delay_residual=delay_residual, width=float(np.median(widths)),
                divider_delay=divider_delay(data), before=before, change=change,
                period=2 * half)


# ----------------------------------------------------------------------------
# Charge pump and phase detector
# ----------------------------------------------------------------------------
# Pump currents come from the pump testbench's static deck, biased by the
# bias cell in place of its ideal source. The null and the
# arbiter's balance come from a transient of the PFD driving the pump at
# the locked control voltage, one phase error a cycle, with a 10 ps step
# limit and a tight truncation error. At 50 ps the charge of the cycle next
# to the null came out 0.13 fC off a run at 2.5 ps, which put the null 2.9 ps
# late and the charge per picosecond across it at 1.71 times Icp against
# 1.41, so the model settled faster than the transistors (note "Pump table
# near its null"). 10 ps reads every charge within 0.02 fC of 2.5 ps at 1.9
# times the CPU time of 50 ps. The set errors lie 10 ps apart from -80 to
# +40 ps, because the null is read between the two cycles that bracket it
# and the model reads the gain 20 ps either side of it. With nulls near
# -13, -24 and -17 ps (tt, ss, ff) that holds 50 ps either side at every
# corner, and a table that does not reach that far fails the fit rather
# than have the model read a clamped end.
# Errors at the pins are the set errors plus the residual skew, taken as the
# median over the cycles, because single crossings between coarse time
# points scatter by 1 to 2 ps. The arbiter's balance is where up and dn
# reach the latch together, and the held lead must change sign across it.
# The wide window lies between the largest error that leaves wide low and
# the smallest that sets it.
#
# The divider cell drives div from a tap train at 800 MHz, because its slow
# output edge moves the null (note "Charge pump: null moved by the
# divider's slow output edge"). Its reset is held over six tap edges and
# released 1.5 tap periods ahead of the first counted edge, as in the loop
# deck. The four tap periods after each divided edge take up the change of
# error between cycles, and the four before the next counted edge are whole
# periods, so every divided edge follows the same history. A deck of two
# cycles at zero error measures the divider's lag, and the train of the
# error deck runs that much early. The first cycle of either deck is not
# read, because the first tap edge drives div from its operating point.
#
# The wide window is read on the set errors. At tt wide sets at +350 ps and
# not at -350 ps, and the residual skew of -0.07 ps would otherwise order
# the two magnitudes the wrong way.

PUMP_ERRORS_PS = (0, -80, -70, -60, -50, -40, -30, -20, -10, 0, 10, 20, 30, 40, 60, 90)
WIDE_ERRORS_PS = (-150, 150, -250, 250, -350, 350, -450, 450, 0)
PUMP_STEP      = 10e-12
PUMP_SPAN_S    = NULL_SPAN_S        # gain read this far either side of the null
PUMP_REACH_S   = 30e-12             # table beyond that span
PUMP_OPTIONS   = ".options trtol=1"
PUMP_VECTORS   = ["v(ref)", "v(div)", "v(up)", "v(dn)", "i(vctl)", "v(lead_sync)",
                  "v(wide_sync)"]
# The bias cell sinks the pump's bias current as in the clock, on its own
# supply, with the vtoi's and pulse generator's mirror diodes on its other
# sinks. Its ibias_cp follows the resistor corner, and Icp and the null
# follow it (note "Charge-pump loop for the resized ring", Section 5).
CLOCK_BIAS = """vbias vddb 0 {vdd}
xbias vddb 0 vddb ibias bias_vtoi bias_pg bias_mid bias_low bias
xbvtoi bias_vtoi bias_vtoi vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1
xbpg bias_pg bias_pg vddb vddb sky130_fd_pr__pfet_01v8 w=20 l=1"""

TAP_PERIOD     = pfd.PERIOD / 8
TAP_HELD       = 6
TAP_STRETCH    = 4
LAG_CYCLES     = 2


def tap_edges(div_rises, lag, stop):
    counted = [rise - lag for rise in div_rises]
    edges = [counted[0] - k * TAP_PERIOD for k in range(TAP_HELD + 1, -1, -1)]
    for before, after in zip(counted[:-1], counted[1:]):
        stretched = (after - before - (8 - TAP_STRETCH) * TAP_PERIOD) / TAP_STRETCH
        edges += [before + k * stretched for k in range(1, TAP_STRETCH + 1)]
        edges += [after - k * TAP_PERIOD for k in range(8 - TAP_STRETCH - 1, -1, -1)]
    while edges[-1] + TAP_PERIOD < stop:
        edges.append(edges[-1] + TAP_PERIOD)
    return edges


def divider_driver(lag, stop):
    def driver(div_rises, vdd):
        edges = tap_edges(div_rises, lag, stop)
        release = edges[TAP_HELD - 1] + TAP_PERIOD / 2
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, vdd),
                       (edge + TAP_PERIOD / 2 - EDGE / 2, vdd),
                       (edge + TAP_PERIOD / 2 + EDGE / 2, 0.0)]
        train = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
        return f"""vtap tap_src 0 PWL({train})
rtap tap_src tap 50
vdvr dvr_src 0 PWL(0 {vdd:.4g} {release - EDGE / 2:.6e} {vdd:.4g} {release + EDGE / 2:.6e} 0)
rdvr dvr_src dvr 50
xdiv vdd 0 tap sel1 sel0 dvr div divider"""
    return driver


def pump_deck(errors, lag, vctrl):
    vdd = ngspice.supply()
    stop = (len(errors) + 1) * pfd.PERIOD
    driver = divider_driver(lag, stop)
    deck = pfd.circuit(errors, 0.0, vdd, vctrl=vctrl, driver=driver, bias=CLOCK_BIAS)
    return deck + PUMP_OPTIONS, stop


def pump_currents(vctrl):
    values, _ = charge_pump.static_currents(CLOCK_BIAS)
    levels = charge_pump.LEVELS
    up = float(np.interp(vctrl, levels, [values[f"up_{level}"] for level in levels]))
    down = -float(np.interp(vctrl, levels, [values[f"dn_{level}"] for level in levels]))
    # N = 6 and 7 are measured at 0.9 V only, so they follow N = 8 to vctrl
    nominal = (values["up_0.9"] - values["dn_0.9"]) / 2
    means = [(values[f"up_n{ratio}"] - values[f"dn_n{ratio}"]) / 2 for ratio in (6, 7)] + [nominal]
    scale = (up + down) / 2 / nominal
    return up, down, [float(mean * scale) for mean in means]


def rising_near(time, wave, moments, level):
    edges = measure.crossings(time, wave, level, "rise")
    if edges.size == 0:
        raise ngspice.SimulationError("fit_pump: up or dn never rises")
    return np.array([edges[np.argmin(np.abs(edges - moment))] for moment in moments])


def pump_balance(pin_errors, charges, lead, arrival):
    """Pump null, arbiter balance and pump slope from the small-error cycles.
    The null is where the charge between the two cycles that bracket zero
    crosses it, because the charge per picosecond peaks near the null and a
    straight line through every cycle puts its zero 1 to 3 ps low."""
    order = np.argsort(pin_errors)
    errors, ordered = np.asarray(pin_errors)[order], np.asarray(charges)[order]
    slope, _ = np.polyfit(errors, ordered, 1)
    if slope <= 0 or not np.all(np.diff(ordered) > 0):
        raise ValueError("pump charge does not rise with the phase error")
    if not ordered[0] < 0 < ordered[-1]:
        raise ValueError("pump charge does not change sign over the small errors")
    null = float(np.interp(0.0, ordered, errors))
    gain, offset = np.polyfit(pin_errors, arrival, 1)
    if gain <= 0:
        raise ValueError("up and dn arrival does not follow the phase error")
    balance = -offset / gain
    low, high = charge_pump.balance(np.asarray(pin_errors), np.asarray(lead))
    if not low - 1e-12 <= balance <= high + 1e-12:
        raise ValueError(f"arbiter balance {balance * 1e12:.1f} ps outside the held lead's "
                         f"change between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
    return float(null), float(balance), float(slope)


def pump_run(name, errors, lag, vctrl):
    deck, stop = pump_deck(errors, lag, vctrl)
    data = ngspice.transient(name, deck, stop, 1e-12, PUMP_VECTORS, kit=pfd.KIT,
                             initial=f"{PUMP_STEP:g}")
    return data, pfd.analyse(data, len(errors))


def pump_dynamics(vctrl):
    vdd = ngspice.supply()
    _, (_, measured, _, _, _) = pump_run("fit_pump_lag", [0.0] * LAG_CYCLES, 0.0, vctrl)
    lag = float(measured[-1])

    errors = [error * 1e-12 for error in PUMP_ERRORS_PS + WIDE_ERRORS_PS]
    data, (references, measured, charges, lead, wide) = pump_run("fit_pump", errors, lag, vctrl)

    small = slice(1, len(PUMP_ERRORS_PS))
    skew = float(np.median(measured[small] - np.array(errors[small])))
    pins = np.array(errors) + skew
    up = rising_near(data["time"], data["v(up)"], references, vdd / 2)
    down = rising_near(data["time"], data["v(dn)"], references + pins, vdd / 2)
    null, balance, slope = pump_balance(pins[small], charges[small], lead[small],
                                        (down - up)[small])

    pump_reach(pins[small], null)

    cycles = slice(len(PUMP_ERRORS_PS), len(errors) - 1)
    window = wide_window(np.array(errors[cycles]), wide[cycles])
    order = np.argsort(pins[small])
    return dict(null=null, balance=balance, slope=slope, skew=skew, window=window,
                table_error=[float(value) for value in pins[small][order]],
                table_charge=[float(value) for value in charges[small][order]])


def pump_reach(errors, null):
    errors = np.asarray(errors, dtype=float)
    reach = PUMP_SPAN_S + PUMP_REACH_S
    low, high = null - reach, null + reach
    if errors.min() > low or errors.max() < high:
        raise ValueError(f"pump table from {errors.min() * 1e12:.1f} to {errors.max() * 1e12:.1f} "
                         f"ps does not reach {low * 1e12:.1f} and {high * 1e12:.1f} ps, "
                         f"{reach * 1e12:.0f} ps either side of its null")


def wide_window(errors, wide):
    magnitude = np.abs(np.asarray(errors, dtype=float))
    wide = np.asarray(wide, dtype=bool)
    if wide.all() or not wide.any():
        raise ValueError("wide is " + ("set" if wide.all() else "low")
                         + " at every error, so its window is not bracketed")
    below, above = magnitude[~wide].max(), magnitude[wide].min()
    if below > above:
        raise ValueError(f"wide is low at {below * 1e12:.0f} ps but set at {above * 1e12:.0f} ps")
    return float((below + above) / 2)


# ----------------------------------------------------------------------------
# Loop filter and bias levels
# ----------------------------------------------------------------------------
# The filter cell alone, presets off, fed at its vctrl pin from a source at
# the locked control voltage, its preset levels from the bias cell loaded by
# the bias testbench's mirrors. One deck gives the bias operating point and
# the impedance.

def filter_and_bias(vctrl):
    deck = f"""
vvdd vdd 0 {{vdd}}
xbias vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias
{bias.LOADS}
vfeed vctrl 0 dc {vctrl:.4f} ac 1
vpreset preset 0 0
xfilter vctrl 0 vmid vlow preset preset loop_filter
"""
    control = ("op\nprint v(vmid) v(vlow)\n"
               f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}\n"
               "let zr = real(-1 / i(vfeed))\nlet zi = imag(-1 / i(vfeed))\n"
               "wrdata fit_filter.dat zr zi")
    text = ngspice.run("fit_filter", deck, control)
    found = dict(re.findall(r"^v\((vmid|vlow)\)\s*=\s*(\S+)", text, re.M))
    if set(found) != {"vmid", "vlow"}:
        raise ngspice.SimulationError("fit_filter: vmid or vlow not printed")
    table = ngspice.read_table(folder() / "fit_filter.dat")
    impedance = table["zr"] + 1j * table["zi"]
    return float(found["vmid"]), float(found["vlow"]), table["frequency"], impedance


def filter_model(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def fit_filter(frequency, impedance):
    """R, C1 and C2 by least squares on log impedance (magnitude and phase).
    Returns (r, c1, c2) and the largest relative misfit."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size < 6 or frequency.size != impedance.size:
        raise ValueError("the filter fit needs at least six impedance points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))
            and np.all(np.abs(impedance) > 0) and np.all(frequency > 0)):
        raise ValueError("impedance holds zero, NaN or inf")

    # start: total C from the lowest point, C2 from the highest, R from the plateau
    total = abs(1 / (2j * np.pi * frequency[0] * impedance[0]))
    c2 = min(abs(1 / (2j * np.pi * frequency[-1] * impedance[-1])), 0.5 * total)
    start = np.log([max(float(np.max(impedance.real)), 1.0), total - c2, c2])

    def residual(logs):
        ratio = np.log(filter_model(frequency, *np.exp(logs)) / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    values = np.exp(optimize.least_squares(residual, start, x_scale=1.0).x)
    misfit = np.max(np.abs(filter_model(frequency, *values) / impedance - 1))
    return tuple(float(value) for value in values), float(misfit)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def injection_table(before, change, period, target=TARGET_HZ):
    """Correction against the offset before the pulse, in seconds at the
    target's period, over a quarter period either side."""
    phase, correction = before / period, change / period
    grid = np.linspace(-0.25, 0.25, GRID)
    table, gap = correction_table(phase, correction, grid)
    return grid / target, table / target, table_gain(grid, table), gap


# ----------------------------------------------------------------------------
# Decks side by side
# ----------------------------------------------------------------------------
# Once the ring table has given the band and vctrl, the fit's other decks
# depend on those alone, so each runs from a thread of its own as a separate
# ngspice process of one thread (ngspice.side_by_side). INJCLOCK_FIT_JOBS
# caps how many run at once (1 runs them one after another in the listed
# order). A step's CPU is the user time of its own ngspice processes, which
# stays that of the serial fit however the decks overlap.

def fit_jobs():
    text = os.environ.get(JOBS_VARIABLE, str(MOST_JOBS))
    jobs = int(text) if text.strip().isdigit() else 0
    if jobs < 1:
        raise ValueError(f"{JOBS_VARIABLE} is {text!r}, expected a whole number from 1")
    return min(jobs, MOST_JOBS)


def fit(corner, target=TARGET_HZ):
    """Every block simulation and fit at the corner, with the ring at target
    (N times the reference) wherever it runs at the locked point. Returns
    the parameters and the CPU seconds of each step."""
    vdd = ngspice.supply()
    jobs = fit_jobs()

    # ring table, band and control voltage of 800 MHz
    with ngspice.metered() as meter:
        cases, measured = ring_table()
    spent = {"ring": meter.seconds}
    table, u, w, residual = ring_parameters(corner, cases, measured)
    band, vctrl = locked_point(table, target)
    detuned = vctrl_for(table, band, target * (1 + DETUNING))
    if detuned is None:
        detuned = vctrl_for(table, band, target * (1 - DETUNING))
    if detuned is None:
        raise ngspice.SimulationError(f"band {band} can't be detuned by {DETUNING:.0%}")

    # block decks at the locked point
    ratio = round(target / REFERENCE_HZ)
    results, steps = ngspice.side_by_side([
        ("vtoi",      lambda: vtoi_step(band, vctrl, "fit_vtoi_step")),
        ("supply",    lambda: supply_cases(band, vctrl)),
        ("injection", lambda: injection_figures(injection_run(band, detuned, ratio))),
        ("pump",      lambda: pump_currents(vctrl)),
        ("pump",      lambda: pump_dynamics(vctrl)),
        ("filter",    lambda: filter_and_bias(vctrl)),
    ], jobs)
    step, (high, low, starving), injection, currents, dynamics, bias_levels = results
    spent.update(steps)

    # vtoi pole
    table.vtoi_tau_s = step["tau_s"]

    # supply and injection
    nominal = (high + low) / 2
    table.supply_sensitivity = (high - low) / nominal / (2 * SUPPLY_STEP / vdd)
    error_grid, correction, beta, gap = injection_table(
        injection["before"], injection["change"], injection["period"], target)
    table.injection_error_s = [float(value) for value in error_grid]
    table.injection_correction_s = [float(value) for value in correction]
    table.pulse_delay_s = [float(value) for value in injection["delay_table"]]
    table.pulse_width_s = injection["width"]
    table.reference_delay_s = injection["reference_delay"]
    table.divider_delay_s = injection["divider_delay"]

    # pump, detector, filter and bias
    table.icp_up_a, table.icp_dn_a, table.icp_ratio_a = currents
    table.pump_null_s = dynamics["null"]
    table.arbiter_offset_s = dynamics["balance"] - dynamics["null"]
    table.wide_window_s = dynamics["window"]
    table.pump_error_s = dynamics["table_error"]
    table.pump_charge_c = dynamics["table_charge"]
    table.vmid_v, table.vlow_v, frequency, impedance = bias_levels
    (table.r_ohm, table.c1_f, table.c2_f), misfit = fit_filter(frequency, impedance)

    delay = np.array(table.pulse_delay_s)
    figures = {
        "band_800":              band,
        "vctrl_800":             vctrl,
        "kvco_mhz_per_v":        table.kvco(band, vctrl) / 1e6,
        "ring_unit_ratio":       u,
        "ring_switch_ratio":     w,
        "vtoi_tau_ns":           1e9 * table.vtoi_tau_s,
        "vtoi_tau_one_pole":     step["one_pole"],
        "vtoi_first_period_pct": 100 * step["first_fraction"],
        "vtoi_settle_5ns_pct":   step["settle_pct"],
        "fit_residual_pct":      100 * float(np.max(np.abs(residual))),
        "check_800_pct":         100 * (nominal / table.ring_frequency(band, vctrl) - 1),
        "supply_sensitivity":    table.supply_sensitivity,
        **starving,
        "beta":                  beta,
        "lock_range_pct":        100 * float(np.max(np.abs(correction))) * REFERENCE_HZ,
        "injection_pulses":      len(injection["before"]),
        "injection_gap_pct":     100 * gap / 0.5,
        "icp_ua":                1e6 * table.icp(8),
        "icp_up_ua":             1e6 * table.icp_up_a,
        "icp_dn_ua":             1e6 * table.icp_dn_a,
        "icp_n6_ua":             1e6 * table.icp(6),
        "icp_n7_ua":             1e6 * table.icp(7),
        "pump_null_ps":          1e12 * table.pump_null_s,
        "pump_gain_ua":          1e6 * dynamics["slope"],
        "arbiter_offset_ps":     1e12 * table.arbiter_offset_s,
        "pfd_skew_ps":           1e12 * dynamics["skew"],
        "wide_window_ns":        1e9 * table.wide_window_s,
        "r_kohm":                table.r_ohm / 1e3,
        "c1_pf":                 table.c1_f * 1e12,
        "c2_pf":                 table.c2_f * 1e12,
        "filter_residual_pct":   100 * misfit,
        "lsb_ps":                1e12 * float(np.mean(np.diff(delay))),
        "lsb_max_ps":            1e12 * float(np.max(np.diff(delay))),
        "pulse_min_ns":          1e9 * delay[0],
        "pulse_range_ns":        1e9 * (delay[-1] - delay[0]),
        "pulse_residual_ps":     1e12 * float(np.max(np.abs(injection["delay_residual"]))),
        "pulse_width_ps":        1e12 * table.pulse_width_s,
        "divider_delay_ps":      1e12 * table.divider_delay_s,
        "reference_delay_ps":    1e12 * table.reference_delay_s,
        "vmid_v":                table.vmid_v,
        "vlow_v":                table.vlow_v,
    }
    table.fit = {name: float(value) for name, value in figures.items()}
    broken = [name for name, value in table.fit.items() if not np.isfinite(value)]
    if broken:
        raise ValueError("figures not finite: " + " ".join(broken))
    table.check()
    return table, spent


def main():
    corner = ngspice.environment()["SIGNOFF_CORNER"]
    parameters, spent = fit(corner)
    for name, value in parameters.fit.items():
        print(f"{name} = {value:.6g}")
    print("# cpu by step: " + ", ".join(f"{name} {value:.1f} s" for name, value in spent.items()))
    print(f"cpu_s = {sum(spent.values()):.1f}")
    parameters.save(folder() / "parameters.json", GENERATOR.format(corner=corner))


GENERATOR = ("benches/fit.py on the extracted ring and the other blocks' schematics: "
             "signoff sim signoff/injclock.toml fit --corner "
             "{corner}, then the run folder's parameters.json copied")


if __name__ == "__main__":
    ngspice.bench(main)
