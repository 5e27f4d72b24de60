#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# noise.py    impulse sensitivity and device noise for the jitter estimate
# ----------------------------------------------------------------------------

import argparse
import json
import os
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from circuit import PHASES, samplers, start_conditions, start_state   # noqa: E402
import ngspice                                # noqa: E402
from model import measure as wave             # noqa: E402
from model import noise as phase_noise        # noqa: E402
from model.parameters import Parameters       # noqa: E402

REFERENCE_HZ = 100e6
RATIO        = 8
TARGET_HZ    = REFERENCE_HZ * RATIO
EDGE         = 100e-12
TIME_STEP    = 1 / (80 * TARGET_HZ)

# charge kicks into p0
KICKS        = 24
KICK_CHARGE  = 10e-15
KICK_RISE    = 2e-12
KICK_FLAT    = 6e-12
KICK_SPACING = 2                    # whole ring periods between kicks, plus 1/KICKS
HALF_KICKS   = 2                    # first kicks repeated at half charge
KICK_LEAD    = 2                    # first kick, in kick steps ahead of p0's rising edge
SETTLE       = 4e-9                 # start-up before the first kick
LINEARITY    = 0.1                  # largest allowed relative error of the half-charge run

# vctrl trim toward the target within the band
TRIM_STEP    = 0.05
TRIM_STOP    = 10e-9
VCTRL_RANGE  = (0.5, 1.3)
TRIM_TOLERANCE = 0.03               # the kick train has room for a ring 4 % slow

# device noise fixtures
INSTANTS     = 3                    # held states over one eighth of the period
SPOT_HZ      = (1e4, 1e6)           # .noise points that split flicker from white
SWEEP        = "dec 5 1e3 1e8"

# starting point where the parameter set has no fitted one
BAND         = 8
VCTRL        = 1.11

# Both pump currents flow for the PFD's reset pulse in every reference
# cycle. The longest reset pulse of the architecture is taken, because the
# PFD is no cell of this bench.
RESET_PULSE  = 300e-12
ROOM_C       = 27.0
REFERENCE_FLOOR = -150.0            # dBc/Hz, an input of the estimate

NODES = PHASES
WHITE_PARTS = (".id", ".rd", ".rs", ".rg", ".igb", ".igd", ".igs", ".rbdb", ".rbpb",
               ".rbpd", ".rbps", ".rbsb", "_thermal")
FLICKER_PARTS = (".1overf", "_1overf")


class MeasureError(ngspice.SimulationError):
    pass


# ----------------------------------------------------------------------------
# Ring with kicks
# ----------------------------------------------------------------------------
# Every tap carries the divider's input load, because the divider is no
# cell of this bench.
#
# The kick is a current pulse into p0 whose pulse vector the control script
# alters between runs: none for the reference run, then the full and the
# half charge. Every run starts from the same state, so the reference and
# the kicked runs are equal up to the first kick.

def ring_circuit(band, vctrl):
    vdd = ngspice.supply()
    buffers = "\n".join(f"xbuf{k} vdd 0 {node} clk{k} tap{k} phase_buffer"
                        for k, node in enumerate(NODES))
    taps = "\n".join(f"xtapn{k} 0 tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                      f"xtapp{k} vdd tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15\n"
                      f"ctap{k} tap{k} 0 3f" for k in range(len(NODES)))
    start = start_conditions(start_state(band, 1, vdd), "")
    return f"""
vvdd    vdd   0 {{vdd}}
vvddr   vddr  0 {{vdd}}
vctrl   vctrl 0 {vctrl:.4f}
xbias   vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias
xvtoi   vddr 0 vctrl ibias_vtoi vbp vbn vtoi
xring   vddr 0 vbp vbn {" ".join(ngspice.bits(band, 5))} 0 p0 p1 p2 p3 n0 n1 n2 n3 ring
{buffers}
{taps}
{samplers()}
ikick   0 p0 pulse(0 0 {SETTLE:.4g} {KICK_RISE:.3g} {KICK_RISE:.3g} {KICK_FLAT:.3g} 1e-6)
{start}
"""


def kick_vector(amplitude, spacing):
    return (f"[ 0 {amplitude} $start {KICK_RISE:.3g} {KICK_RISE:.3g} "
            f"{KICK_FLAT:.3g} {spacing} ]")


def trim_control(vdd, vctrl):
    # Two short free-running runs and one secant step bring the ring near
    # the target within the given band. The frequencies are kept as control
    # variables, because destroying the plots also removes vectors.
    half = f"{vdd / 2:.4f}"
    lines = []
    for index, level in enumerate((vctrl, vctrl + TRIM_STEP)):
        lines += [f"alter vctrl dc = {level:.4f}", f"tran {TIME_STEP:.4g} {TRIM_STOP:.4g}",
                  f"meas tran first when v(p0)={half} rise=2 td={SETTLE / 2:.4g}",
                  f"meas tran last when v(p0)={half} rise=5 td={SETTLE / 2:.4g}",
                  "let trim = 3 / (last - first)", f"set trim{index} = \"$&trim\"",
                  "destroy all"]
    lines += [f"let vnew = {vctrl:.4f} + {TRIM_STEP} * ({TARGET_HZ:.6g} - $trim0) / ($trim1 - $trim0)",
              f"if vnew < {VCTRL_RANGE[0]}", f"  let vnew = {VCTRL_RANGE[0]}", "end",
              f"if vnew > {VCTRL_RANGE[1]}", f"  let vnew = {VCTRL_RANGE[1]}", "end",
              "alter vctrl dc = $&vnew", "echo \"trimmed vctrl $&vnew from $trim0 $trim1\""]
    return "\n".join(lines)


def kick_control(vdd):
    # The kick spacing comes from the reference run's own period, so that the
    # kicks step through the cycle in equal parts. The first kicks fall on the
    # rising edge of p0, where the sensitivity peaks, and the half-charge run
    # repeats them, so that linearity is checked where it is weakest. The
    # measures sit where a running ring always has edges, and the period is
    # checked again from the waveform afterwards.
    amplitude = KICK_CHARGE / (KICK_FLAT + KICK_RISE)
    stop = SETTLE + (KICKS + 2.5) * (KICK_SPACING + 1 / KICKS) / TARGET_HZ
    half_stop = SETTLE + (HALF_KICKS + 2.5) * (KICK_SPACING + 1 / KICKS) / TARGET_HZ
    half = f"{vdd / 2:.4f}"
    vectors = " ".join(f"v({node})" for node in NODES)
    return f"""
tran {TIME_STEP:.4g} {stop:.5g}
wrdata kick_reference.dat {vectors}
meas tran first when v(p0)={half} rise=2 td={SETTLE / 2:.4g}
meas tran last when v(p0)={half} rise=12 td={SETTLE / 2:.4g}
meas tran anchor when v(p0)={half} rise=1 td={SETTLE:.4g}
let period = (last - first) / 10
let spacing = period * {KICK_SPACING + 1 / KICKS:.8f}
let start = anchor - {KICK_LEAD} * period / {KICKS} - {KICK_RISE + KICK_FLAT / 2:.4g}
echo "kick period $&period start $&start"
set spacing = "$&spacing"
set start = "$&start"
alter @ikick[pulse] = {kick_vector(f"{amplitude:.5g}", "$spacing")}
tran {TIME_STEP:.4g} {stop:.5g}
wrdata kick_full.dat v(p0) v(n0)
alter @ikick[pulse] = {kick_vector(f"{amplitude / 2:.5g}", "$spacing")}
tran {TIME_STEP:.4g} {half_stop:.5g}
wrdata kick_half.dat v(p0) v(n0)
"""


def differential_edges(data):
    return wave.crossings(data["time"], data["v(p0)"] - data["v(n0)"], 0.0, "rise")


def kick_period(text):
    found = re.findall(r"kick period\s*([0-9.eE+-]+)\s*start\s*([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError("kick period not reported by the control script")
    period, start = (float(v) for v in found[-1])
    if not 0.5 / TARGET_HZ < period < 2 / TARGET_HZ:
        raise MeasureError(f"ring period {period:.4g} s is far from 800 MHz")
    return period, start


def shifts(reference, kicked, moments, spacing):
    """Phase of each kick in the cycle, and the delay that it adds.

    The delay is read at the last edge before the next kick would come, and
    the phase counts from the last rising edge of p0 - n0 before the kick.
    """
    count = min(reference.size, kicked.size)
    delay = kicked[:count] - reference[:count]
    edges = kicked[:count]
    period = float(np.median(np.diff(reference)))
    phase, added = [], []
    for index, moment in enumerate(moments):
        before = np.flatnonzero(edges < moment)
        after = np.flatnonzero(edges < moment + spacing)
        if before.size == 0 or after[-1] - before[-1] < 2 or after[-1] == count - 1:
            raise MeasureError(f"kick {index}: too few ring edges around it")
        phase.append(((moment - edges[before[-1]]) / period) % 1.0)
        added.append(delay[after[-1]] - delay[before[-1]])
    return np.array(phase), np.array(added)


def impulse_sensitivity(band, vctrl, trim=False):
    vdd = ngspice.supply()
    control = (trim_control(vdd, vctrl) + "\n" if trim else "") + kick_control(vdd)
    text = ngspice.run("kicks", ring_circuit(band, vctrl), control)
    kvco = None
    if trim:
        found = re.findall(r"trimmed vctrl\s*([0-9.eE+-]+) from\s*([0-9.eE+-]+)\s*([0-9.eE+-]+)", text)
        if not found:
            raise MeasureError("trimmed vctrl not reported")
        vctrl, low, high = (float(v) for v in found[-1])
        kvco = (high - low) / TRIM_STEP
    folder = pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])
    reference = ngspice.read_table(folder / "kick_reference.dat")
    full = ngspice.read_table(folder / "kick_full.dat")
    half = ngspice.read_table(folder / "kick_half.dat")

    # period from the waveform against the control script's
    edges = differential_edges(reference)
    period = float(np.mean(np.diff(edges[edges > SETTLE / 2])))
    control_period, start = kick_period(text)
    if abs(control_period - period) > 0.01 * period:
        raise MeasureError("the control script's period disagrees with the waveform")
    if abs(period * TARGET_HZ - 1) > TRIM_TOLERANCE:
        raise MeasureError(f"ring at {1e-6 / period:.1f} MHz in band {band} at {vctrl:.3f} V, "
                           f"not within {TRIM_TOLERANCE:.0%} of {TARGET_HZ / 1e6:.0f} MHz")

    # delay per kick at the full and the half charge
    centre = start + KICK_RISE + KICK_FLAT / 2
    spacing = control_period * (KICK_SPACING + 1 / KICKS)
    phase, delay = shifts(edges, differential_edges(full),
                          centre + spacing * np.arange(KICKS), spacing)
    _, delay_half = shifts(edges, differential_edges(half),
                           centre + spacing * np.arange(HALF_KICKS), spacing)

    # linearity: twice the half-charge delay against the full charge
    scale = np.max(np.abs(delay))
    if not scale > 0:
        raise MeasureError("the kicks moved no edge")
    linearity = float(np.max(np.abs(2 * delay_half - delay[:HALF_KICKS])) / scale)
    if linearity > LINEARITY:
        raise MeasureError(f"kicks not linear: half charge off by {linearity:.1%}")

    # phase advance per coulomb, positive when a kick moves the edges earlier
    radians = -2 * np.pi * delay / period / KICK_CHARGE
    order = np.argsort(phase)
    return dict(period_s=period, charge_c=KICK_CHARGE, linearity=linearity,
                phase=phase[order].tolist(), radians_per_c=radians[order].tolist(),
                reference=reference, vctrl=vctrl, kvco_hz_per_v=kvco)


# ----------------------------------------------------------------------------
# Reference buffer and pulse generator edges
# ----------------------------------------------------------------------------
# One reference edge runs through refbuf and pulse_gen. Each node that
# switches on the way to the pulse is then held at the instant of its own
# crossing. Its noise current over the time that the node takes from the
# start of its swing to the crossing, over the current that charges it
# there, gives that edge's timing noise. The injection follows the pulse's
# centre, so a node of the common path counts fully and a node of the rising
# or the falling edge alone counts half.

PULSE_COMMON = ("ref_n", "ref_line", "node_a", "node_a_x", "node_a_y", "line_a",
                "node_b", "node_b_x", "node_b_y", "line_b")
PULSE_FALL   = ("node_w", "node_w_x", "late_n")
PULSE_BOTH   = ("inj_n",)
PULSE_STATIC = ("ref_latch", "mask", "mask_n", "enable", "bit6", "bit5", "bit4", "bit3",
                "bit2", "bit1", "bit0")
REFBUF_NODES = ("xrefbuf.a_27_47#", "refb")
EDGE_NODES   = REFBUF_NODES + tuple(f"xpulse.{n}" for n in PULSE_COMMON + PULSE_FALL
                                    + PULSE_BOTH) + ("inj",)
HELD_EDGE    = ("ref",) + EDGE_NODES + tuple(f"xpulse.{n}" for n in PULSE_STATIC)
EDGE_START   = 1e-9
EDGE_STOP    = 8e-9
EDGE_STEP    = 2e-12
CODE         = 64
KIT          = ("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1",
                "sky130_fd_sc_hd__dlxtn_1")


def edge_circuit(driven=True, code=CODE):
    vdd = ngspice.supply()
    if driven:
        source = f"pwl(0 0 {EDGE_START:.4g} 0 {EDGE_START + EDGE:.4g} {vdd:.4f})"
        reference = f"vref refsource 0 {source}\nrref refsource ref 50"
    else:
        reference = "rref ref 0 50"
    return f"""
{reference}
vhalf    vhalf 0 {vdd / 2:.4f}
xrefbuf  ref 0 0 vdd vdd refb sky130_fd_sc_hd__clkbuf_4
xpfdload refb refb 0 0 vdd vdd pfdq sky130_fd_sc_hd__dfxtp_1
xpulse   vdd 0 refb {" ".join(ngspice.bits(code, 7))} vdd inj pulse_gen
xswitch  vhalf inj vhalf 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0
"""


def edge_group(node):
    name = node.split(".")[-1]
    if node in REFBUF_NODES:
        return "refbuf", 1.0
    if name in PULSE_COMMON:
        return "pulse", 1.0
    return "pulse", 0.5


def edge_list(code=CODE):
    """Every crossing on the way to the pulse, with the held levels there."""
    vdd = ngspice.supply()
    vectors = [f"v({node})" for node in HELD_EDGE]
    circuit = "vvdd vdd 0 {vdd}\n" + edge_circuit(code=code)
    data = ngspice.transient("edges", circuit, EDGE_STOP, EDGE_STEP, vectors, kit=KIT)
    time = data["time"]
    edges = []
    for node in EDGE_NODES:
        level = data[f"v({node})"]
        found = wave.crossings(time, level, vdd / 2, "both") if np.ptp(level) > vdd / 2 else []
        found = [t for t in found if EDGE_START < t]
        expected = 2 if node.split(".")[-1] in PULSE_BOTH + ("inj",) else 1
        if len(found) != expected:
            raise MeasureError(f"{node}: {len(found)} edges after the reference edge, "
                               f"expected {expected}")
        for moment in found:
            rising = np.interp(moment + 1e-12, time, level) > vdd / 2
            start = wave.crossings(time, level, (0.1 if rising else 0.9) * vdd, "both")
            start = [t for t in start if t < moment]
            if not start:
                raise MeasureError(f"{node}: no start of swing before its crossing")
            group, weight = edge_group(node)
            edges.append(dict(
                node=node, moment=float(moment), group=group, weight=weight,
                window=float(moment - start[-1]),
                held={n: float(np.interp(moment, time, data[f"v({n})"])) for n in HELD_EDGE}))
    return edges


# ----------------------------------------------------------------------------
# Held states of the ring
# ----------------------------------------------------------------------------
# Node k runs behind p0 by its own delay, so the eight nodes held at one
# instant are eight states of one node. INSTANTS instants over an eighth of a
# period then cover the cycle in 8 * INSTANTS nearly equal steps.

def held_states(reference, period):
    vdd = ngspice.supply()
    time = reference["time"]
    edges = differential_edges(reference)
    start = edges[edges < SETTLE][-2]
    own = {node: wave.crossings(time, reference[f"v({node})"], vdd / 2, "rise")
           for node in NODES}
    anchor = own["p0"][np.argmin(np.abs(own["p0"] - start))]
    delays = {node: float(((own[node][np.argmin(np.abs(own[node] - anchor))] - anchor)
                           / period) % 1.0) for node in NODES}
    slope = {node: np.gradient(reference[f"v({node})"], time) for node in NODES}

    states = []
    for index in range(INSTANTS):
        moment = start + index * period / (8 * INSTANTS)
        states.append(dict(
            volts={node: float(np.interp(moment, time, reference[f"v({node})"]))
                   for node in NODES},
            slope={node: float(np.interp(moment, time, slope[node])) for node in NODES},
            phase={node: float(((moment - start) / period - delays[node]) % 1.0)
                   for node in NODES}))
    keep = (time > start - period) & (time < start)
    swing = float(np.ptp(reference["v(p0)"][keep]))
    return states, delays, swing


# ----------------------------------------------------------------------------
# Fixtures for .noise
# ----------------------------------------------------------------------------
# Every fixture holds its signal nodes with sources at one instant of the
# transient and reads the noise current into one held node through a 1 ohm
# current-controlled voltage source. The default solver is kept, because KLU
# breaks .noise.

def raw_table(path):
    """Vectors of one ASCII raw file: name -> array, read by ngspice.raw_table."""
    try:
        return ngspice.raw_table(path)
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from error


def split_devices(vectors, group=""):
    """White and flicker noise power of each device of a group, per point."""
    white, flicker = {}, {}
    for name, value in vectors.items():
        if not name.startswith("onoise") or group not in name:
            continue
        parts = [p for p in WHITE_PARTS + FLICKER_PARTS if name.endswith(p)]
        if not parts:
            continue
        if np.any(value < 0):
            raise MeasureError(f"{name}: negative noise density")
        device = name[len("onoise") + 1:-len(parts[0])]
        target = flicker if parts[0] in FLICKER_PARTS else white
        target[device] = target.get(device, 0.0) + value ** 2
    return white, flicker


def ring_position(net):
    """Place of a ring net along the ring, p0 to p3 then n0 to n3, since the
    last stage crosses over; None for a net that is no ring node."""
    match = re.match(r"(p|n)(\d)(_b\d)?$", net)
    if not match:
        return None
    side, stage, bit = match.groups()
    return int(stage) + (4 if side == "n" else 0), bit or ""


def relative(net, node):
    """A ring net named by where it lies from the sense node."""
    if net == "inj":
        return "vss"                # held at ground in the noise decks
    here = ring_position(node)[0]
    place = ring_position(net)
    if place is not None:
        return f"node{(place[0] - here) % 8}{place[1]}"
    match = re.match(r"(top|bot)(\d)$", net)
    if match:
        return f"{match.group(1)}{(int(match.group(2)) - here) % 4}"
    return net


def role(device, node, devices):
    """Part that a ring device plays for a node, from its connections, so
    that the schematic and the extracted ring give the same parts at every
    stage and the fingers of one device pool."""
    if device not in devices:
        raise MeasureError(f"{device}: noise of a device that the ring netlist lacks")
    model, drain, gate, source = devices[device]
    ends = sorted(relative(net, node) for net in (drain, source))
    return " ".join([model.rsplit("__", 1)[-1], relative(gate, node)] + ends)


def ring_devices():
    """Noise vector stem of every ring transistor, with its model and its
    drain, gate and source nets, from the netlist."""
    ring = ngspice.subcircuits(ngspice.netlist().read_text()).get("ring")
    if not ring:
        raise MeasureError("ring subcircuit not in the netlist")
    devices = {}
    for line in ring:
        words = line.split()
        models = [w for w in words if w.startswith("sky130_fd_pr__") and "fet" in w]
        if words and words[0][0] in "Xx" and models and len(words) > 5:
            stem = f"m.xring.{words[0].lower()}.m{models[0]}"
            devices[stem] = (models[0], *(w.lower() for w in words[1:4]))
    if not devices:
        raise MeasureError("no transistors found in the ring subcircuit")
    return devices


def noise_run(output, source, name, vectors="all"):
    # Every .noise leaves two plots, and the spectra are in the first.
    # Destroying all plots after each write keeps that plot named noise1.
    return [f"noise v({output}) {source} lin 2 {SPOT_HZ[0]:.3g} {SPOT_HZ[1]:.3g} 1",
            "setplot noise1", f"write {name}.raw {vectors}", "destroy all"]


def printed(text, pattern, count):
    values = [float(v) for v in re.findall(pattern + r"\s*=\s*([0-9.eE+-]+)", text)]
    if len(values) != count:
        raise MeasureError(f"{len(values)} values of {pattern} printed, expected {count}")
    return np.array(values)


def spot_powers(vectors, group):
    """White and flicker power of each device at the upper spot frequency."""
    white, flicker = split_devices(vectors, group)
    frequency = vectors["frequency"]
    if frequency.size != 2:
        raise MeasureError("noise spot run without its two points")
    exponent = {device: float(np.log(power[0] / power[1]) / np.log(frequency[1] / frequency[0]))
                for device, power in flicker.items() if power[0] > 0 and power[1] > 0}
    white = {device: float(power[1]) for device, power in white.items()}
    flicker = {device: float(power[1]) for device, power in flicker.items()}
    return white, flicker, exponent


def folder():
    return pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])


# ----------------------------------------------------------------------------
# Ring devices and vtoi
# ----------------------------------------------------------------------------
# vtoi is read as a noise voltage at vctrl, through a probe that weighs the
# two tail gates by half each over their own gain, because its noise reaches
# every stage at once and turns into frequency noise through Kvco.

def ring_noise(band, vctrl, states):
    held = "\n".join(f"vhold{k} {node} 0 dc 0\nhsense{k} sense{k} 0 vhold{k} 1"
                     for k, node in enumerate(NODES))
    circuit = f"""
vvdd    vdd   0 {{vdd}}
vvddr   vddr  0 {{vdd}}
vctrl   vctrl 0 dc {vctrl:.4f} ac 1
xbias   vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias
xvtoi   vddr 0 vctrl ibias_vtoi vbp vbn vtoi
xring   vddr 0 vbp vbn {" ".join(ngspice.bits(band, 5))} 0 p0 p1 p2 p3 n0 n1 n2 n3 ring
{held}
ebn     probe_n 0       vbn 0 1
ebp     probe   probe_n vbp 0 1
"""
    devices = ring_devices()
    lines = ["set filetype=ascii",
             "op", "let bn0 = v(vbn)", "let bp0 = v(vbp)",
             f"alter vctrl dc = {vctrl + 0.01:.4f}", "op",
             "let gbn = (v(vbn) - op1.bn0) / 0.01", "let gbp = (v(vbp) - op1.bp0) / 0.01",
             "echo \"gain vbn $&gbn vbp $&gbp\"",
             "alter ebn gain = 0.5 / $&gbn", "alter ebp gain = 0.5 / $&gbp",
             f"alter vctrl dc = {vctrl:.4f}", "destroy all",
             f"noise v(probe) vctrl {SWEEP}", "setplot noise1",
             "write noise_vtoi.raw inoise_spectrum", "destroy all"]
    for index, state in enumerate(states):
        lines += [f"alter vhold{k} dc = {state['volts'][node]:.5f}" for k, node in enumerate(NODES)]
        lines += ["op", "print " + " ".join(f"i(vhold{k})" for k in range(len(NODES))),
                  "destroy all"]
        for k in range(len(NODES)):
            lines += noise_run(f"sense{k}", "vctrl", f"noise_ring_{index}_{k}")
    text = ngspice.run("ring_noise", circuit, "\n".join(lines))

    gains = re.findall(r"gain vbn\s*([0-9.eE+-]+)\s*vbp\s*([0-9.eE+-]+)", text)
    if not gains:
        raise MeasureError("vtoi gains not reported")
    gain_n, gain_p = (float(g) for g in gains[-1])
    if not (gain_n > 0 and gain_p < 0):
        raise MeasureError(f"vtoi gains {gain_n:.3g} and {gain_p:.3g} V/V have the wrong sign")
    vtoi = raw_table(folder() / "noise_vtoi.raw")
    currents = printed(text, r"i\(vhold\d\)", len(states) * len(NODES)).reshape(len(states), -1)

    # ring devices by role, pooled over the eight nodes
    samples, exponents = [], []
    for index, state in enumerate(states):
        for k, node in enumerate(NODES):
            white, flicker, exponent = spot_powers(
                raw_table(folder() / f"noise_ring_{index}_{k}.raw"), ".xring.")
            if not white:
                raise MeasureError(f"no ring device noise at {node}")
            by_role = {"white": {}, "flicker": {}}
            for kind, powers in (("white", white), ("flicker", flicker)):
                for device, power in powers.items():
                    key = role(device, node, devices)
                    by_role[kind][key] = by_role[kind].get(key, 0.0) + power
            exponents += [(flicker[d], e) for d, e in exponent.items()]
            samples.append(dict(node=node, phase=state["phase"][node],
                                volts=state["volts"][node], slope=state["slope"][node],
                                current=float(-currents[index, k]),
                                white_a2_hz=by_role["white"], flicker_a2_hz=by_role["flicker"]))
    weights = np.array([w for w, _ in exponents])
    if not weights.sum() > 0:
        raise MeasureError("no flicker noise in the ring")
    exponent = float(np.average([e for _, e in exponents], weights=weights))
    return dict(samples=samples, flicker_exponent=exponent, spot_hz=SPOT_HZ[1],
                vtoi=dict(gain=[gain_n, gain_p], frequency=vtoi["frequency"].tolist(),
                          v2_hz=(vtoi["inoise_spectrum"] ** 2).tolist()))


# ----------------------------------------------------------------------------
# Charge pump
# ----------------------------------------------------------------------------

def pump_noise(vctrl):
    circuit = f"""
vvdd    vdd   0 {{vdd}}
xbias   vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias
xpump   vdd 0 vdd 0 vdd 0 vdd vdd 0 ibias_cp vctrl charge_pump
vpump   vctrl 0 dc {vctrl:.4f} ac 1
hpump   sense 0 vpump 1
"""
    control = "\n".join(["set filetype=ascii", f"noise v(sense) vpump {SWEEP}",
                         "setplot noise1", "write noise_pump.raw onoise_spectrum"])
    ngspice.run("pump_noise", circuit, control)
    pump = raw_table(folder() / "noise_pump.raw")
    return dict(frequency=pump["frequency"].tolist(),
                on_a2_hz=(pump["onoise_spectrum"] ** 2).tolist(),
                duty=RESET_PULSE * REFERENCE_HZ)


# ----------------------------------------------------------------------------
# Reference buffer and pulse generator fixtures
# ----------------------------------------------------------------------------

def edge_noise(edges, code=CODE):
    held = "\n".join(f"vedge{k} {node} 0 dc 0\nhedge{k} edge_sense{k} 0 vedge{k} 1"
                     for k, node in enumerate(HELD_EDGE))
    circuit = "vvdd vdd 0 {vdd}\nvin vin 0 dc 0 ac 1\nrin vin 0 1k\n" + \
        edge_circuit(driven=False, code=code) + held
    lines = ["set filetype=ascii"]
    for index, edge in enumerate(edges):
        lines += [f"alter vedge{k} dc = {edge['held'][node]:.5f}"
                  for k, node in enumerate(HELD_EDGE)]
        target = HELD_EDGE.index(edge["node"])
        lines += ["op", f"print i(vedge{target})", "destroy all"]
        lines += noise_run(f"edge_sense{target}", "vin", f"noise_edge_{index}")
    text = ngspice.run("edge_noise", circuit, "\n".join(lines), kit=KIT)
    currents = printed(text, r"i\(vedge\d+\)", len(edges))

    result = []
    for index, edge in enumerate(edges):
        white, flicker, _ = spot_powers(raw_table(folder() / f"noise_edge_{index}.raw"), "")
        entry = {key: value for key, value in edge.items() if key != "held"}
        entry.update(current_a=float(abs(currents[index])),
                     white_a2_hz=float(sum(white.values())),
                     flicker_a2_hz=float(sum(flicker.values())), spot_hz=SPOT_HZ[1])
        if not entry["current_a"] > 0:
            raise MeasureError(f"{edge['node']}: no charging current at its crossing")
        result.append(entry)
    return result


# ----------------------------------------------------------------------------
# All sources
# ----------------------------------------------------------------------------

def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def measure(band, vctrl, trim=False, code=CODE):
    cpu = {"start": children_cpu()}
    kicks = impulse_sensitivity(band, vctrl, trim)
    reference = kicks.pop("reference")
    vctrl = kicks.pop("vctrl")
    cpu["kicks"] = children_cpu()
    states, delays, swing = held_states(reference, kicks["period_s"])
    ring = ring_noise(band, vctrl, states)
    cpu["ring_noise"] = children_cpu()
    pump = pump_noise(vctrl)
    cpu["pump_noise"] = children_cpu()
    edges = edge_noise(edge_list(code), code)
    cpu["edges"] = children_cpu()
    steps = list(cpu.values())
    return dict(
        corner=os.environ.get("SIGNOFF_CORNER", ""), band=int(band), vctrl=float(vctrl),
        code=int(code), temperature_c=float(os.environ.get("SIGNOFF_TEMP", ROOM_C)),
        ring_hz=1 / kicks["period_s"], swing_v=swing, node_delay=delays, kicks=kicks,
        ring_noise=ring["samples"], flicker_exponent=ring["flicker_exponent"],
        spot_hz=ring["spot_hz"], vtoi=ring["vtoi"], pump=pump, edges=edges,
        reference_floor_dbc=REFERENCE_FLOOR,
        cpu_parts={name: later - earlier for name, earlier, later
                   in zip(list(cpu)[1:], steps[:-1], steps[1:])},
        cpu_s=steps[-1] - steps[0])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    # The fitted parameters of the corner are used where they exist, with
    # their band and vctrl for 800 MHz, and the synthetic set otherwise.
    corner = ngspice.environment()["SIGNOFF_CORNER"]
    fitted = ngspice.ROOT / f"tests/cases/parameters_{corner}.json"
    synthetic = ngspice.ROOT / "tests/cases/parameters_synthetic.json"
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--code", type=int, default=CODE)
    parser.add_argument("--parameters", default=str(fitted if fitted.exists() else synthetic))
    args = parser.parse_args()

    parameters = Parameters.load(args.parameters)
    band = args.band if args.band is not None else int(parameters.fit.get("band_800", BAND))
    vctrl = args.vctrl if args.vctrl is not None else float(parameters.fit.get("vctrl_800", VCTRL))
    sources = measure(band, vctrl, trim=True, code=args.code)
    folder = pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])
    (folder / "noise_sources.json").write_text(json.dumps(sources, indent=1) + "\n")

    result = phase_noise.estimate(parameters, sources, sources["band"], sources["vctrl"], RATIO)
    print("# jitter: an estimate from simulated sensitivities and .noise, not a noise simulation")
    print(f"# parameters: {pathlib.Path(args.parameters).name}")
    print(f"jitter_estimate_ps = {result['rms_s'] * 1e12:.3f}")
    for source, seconds in result["shares"].items():
        print(f"jitter_{source}_ps = {seconds * 1e12:.3f}")
    print(f"ring_pn_1mhz_dbc = {result['ring_pn_1mhz_dbc']:.1f}")
    figures = result["figures"]
    print(f"ring_gamma_rms = {figures['gamma_rms']:.3f}")
    print(f"ring_gamma_dc = {figures['gamma_dc']:.4f}")
    print(f"ring_q_max_fc = {figures['q_max_c'] * 1e15:.1f}")
    print(f"ring_flicker_corner_mhz = {figures['flicker_corner_hz'] / 1e6:.1f}")
    print(f"beta = {result['beta']:.3f}")
    print(f"ring_mhz = {sources['ring_hz'] / 1e6:.2f}")
    print(f"vctrl_v = {sources['vctrl']:.4f}")
    print(f"kvco_bench_mhz_per_v = {sources['kicks']['kvco_hz_per_v'] / 1e6:.1f}")
    print(f"kvco_model_mhz_per_v = {parameters.kvco(sources['band'], sources['vctrl']) / 1e6:.1f}")
    print(f"kick_linearity_pct = {sources['kicks']['linearity'] * 100:.2f}")
    print("# cpu by deck: " + ", ".join(f"{name} {seconds:.1f} s"
                                        for name, seconds in sources["cpu_parts"].items()))
    print(f"cpu_s = {sources['cpu_s']:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
