#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py    closed loop on transistors with injection on
# ----------------------------------------------------------------------------

import argparse
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice                      # noqa: E402
from model import measure           # noqa: E402

REFERENCE_HZ = 100e6
RATIO        = 8
TARGET_HZ    = REFERENCE_HZ * RATIO
ICP          = 5e-6 * RATIO
C1           = 27.6e-12
C2           = 1.38e-12
EDGE         = 100e-12
START        = 2.5e-9               # first reference edge, before calibration moves it
RELEASE      = 0.3e-9               # div_rst falls this long after the second reference edge
ENABLE_CYCLE = 5                    # cp_en rises before this reference edge
STEP_CYCLE   = 10                   # reference phase step before this edge
STEP         = 0.1e-9               # reference phase error, R7
WINDOW       = 16                   # lock window, reference cycles
HOLD         = 20                   # cycles held after settling
SETTLE_BAND  = 5e-12                # settled: within this of the final error
DRIFT_LIMIT  = 10e-12               # pump charge per cycle over Icp, in the window
TIME_STEP    = 1 / (200 * TARGET_HZ)
BLOCKS       = ("ring", "vtoi", "phase_buffer", "divider", "pfd", "charge_pump",
                "loop_filter", "pulse_gen", "bias")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

PHASES = ("p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3")     # lag order, 45 degrees apart
PLATES = tuple(f"{side}{stage}_b{bit}" for side in "pn" for stage in range(4) for bit in range(5))


def samplers():
    # StrongARM clock input and 40 fF of wire on every phase
    return "\n".join(
        f"xtail{k} vss_s clk{k} vss_s vss_s sky130_fd_pr__nfet_01v8 w=4 l=0.15\n"
        f"xpre{k}a vdd_s clk{k} vdd_s vdd_s sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        f"xpre{k}b vdd_s clk{k} vdd_s vdd_s sky130_fd_pr__pfet_01v8 w=1 l=0.15\n"
        f"cwire{k} clk{k} 0 40f" for k in range(8)) + "\nvsamp vdd_s 0 {vdd}\nvsampgnd vss_s 0 0"


def bits(value, width):
    return ["vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


def pwl(edges, low, high, rise=EDGE):
    # edges: (time, level) pairs, level 0 or 1, each a 100 ps ramp
    points, level = [(0.0, low)], 0
    for moment, target in edges:
        if target == level:
            continue
        points.append((moment, high if level else low))
        points.append((moment + rise, high if target else low))
        level = target
    return "pwl(" + " ".join(f"{t:.5e} {v:.4g}" for t, v in points) + ")"


def reference_edges(start, cycles, step_at=None, step=0.0):
    edges = []
    for cycle in range(cycles):
        moment = start + cycle / REFERENCE_HZ
        if step_at is not None and cycle >= step_at:
            moment += step
        edges += [(moment, 1), (moment + 0.5 / REFERENCE_HZ, 0)]
    return edges


def deck(setting, cycles, behavioural=()):
    vdd = ngspice.supply()
    start = setting.get("start", START)
    reference = reference_edges(start, cycles, setting.get("step_at"), setting.get("step", 0.0))
    release = start + 1 / REFERENCE_HZ + RELEASE + setting.get("shift", 0.0)
    release = [(release, 1)] if setting["release"] else []
    enable = setting.get("enable_cycle", ENABLE_CYCLE)
    enable = [(start + (enable - 0.5) / REFERENCE_HZ, 1)] if setting["pump"] else []
    polarity = setting["polarity"]
    controls = " ".join(bits(setting["band"], 5) + bits(setting["code"], 7))
    injection = "vdd" if setting.get("injection", True) else "0"
    top = pathlib.Path(ngspice.ROOT / "spice/injclock.spice").read_text()
    for block in behavioural:
        top = top.replace(f" {block}\n", f" {block}_behavioural\n")
    (pathlib.Path(ngspice.environment()["SIGNOFF_DIR"]) / "injclock_top.spice").write_text(top)

    start = "" if "ring" in behavioural else start_conditions(
        start_state(setting["band"], polarity, vdd), "xdut.")
    return f"""
.param bh_kick={polarity} bh_delay={0.3e-9 + setting['code'] * 10e-12:.4e}
vvdd vdd 0 {{vdd}}
vvddr vddr 0 {{vdd}}
vref refsource 0 {pwl(reference, 0, vdd)}
rref refsource ref 50
vrst rstsource 0 {pwl(release, vdd, 0) if release else vdd}
rrst rstsource div_rst 50
vcpen cpsource 0 {pwl(enable, 0, vdd) if enable else 0}
rcpen cpsource cp_en 50
xdut vdd vddr 0 ref vdd {controls} {injection} cp_en vdd 0 0 0 div_rst
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 lead wide vctrl injclock
{samplers()}
xleadff ref lead 0 0 vdd vdd leadq sky130_fd_sc_hd__dfxtp_1
xwideff ref wide 0 0 vdd vdd wideq sky130_fd_sc_hd__dfxtp_1
.ic v(vctrl)={setting['vctrl']:.4f} v(xdut.xfilter.zero)={setting['vctrl']:.4f}
{start}
"""


def simulate(name, setting, cycles, step, behavioural=()):
    includes = ["benches/behavioural.spice"] if behavioural else []
    circuit = deck(setting, cycles, behavioural)
    folder = pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])
    includes.append(str(folder / "injclock_top.spice"))
    stop = START + 1e-9 + (cycles - 0.5) / REFERENCE_HZ
    vectors = ["v(xdut.refb)", "v(xdut.div)", "v(vctrl)", "v(xdut.xfilter.zero)",
               "v(xdut.p0)", "v(xdut.n0)", "i(vvdd)", "i(vvddr)"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data = ngspice.transient(name, circuit, stop, step, vectors, includes,
                             kit=("sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__dfxtp_1"))
    data["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    return data


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------

def errors(data):
    vdd = ngspice.supply()
    reference = measure.crossings(data["time"], data["v(xdut.refb)"], vdd / 2)
    feedback = measure.crossings(data["time"], data["v(xdut.div)"], vdd / 2)
    feedback = feedback[feedback > reference[0] + 0.5 / REFERENCE_HZ]
    return feedback, measure.phase_error(reference, feedback, 1 / REFERENCE_HZ)


def ring_frequency(data, start):
    keep = data["time"] > start
    differential = data["v(xdut.p0)"][keep] - data["v(xdut.n0)"][keep]
    return measure.frequency(data["time"][keep], differential, 0.0)


def cycle_means(data, vector, edges):
    means = []
    for begin, end in zip(edges[:-1], edges[1:]):
        keep = (data["time"] >= begin) & (data["time"] < end)
        means.append(np.trapezoid(data[vector][keep], data["time"][keep]) / (end - begin))
    return np.array(means)


def pump_drift(data, edges):
    # Net pump charge per reference cycle, as the phase error that would give
    # it. The charge on C1 and C2 together is read 2 ns before each edge, when
    # no pump current flows, because the vctrl ripple recovers through R C2
    # (18 ns) and its mean is still building up in the first cycles.
    moments = np.asarray(edges) - 2e-9
    charge = (C1 * np.interp(moments, data["time"], data["v(xdut.xfilter.zero)"])
              + C2 * np.interp(moments, data["time"], data["v(vctrl)"]))
    return np.polyfit(np.arange(len(charge)), charge, 1)[0] / ICP


# ----------------------------------------------------------------------------
# Band and control voltage for the target
# ----------------------------------------------------------------------------
# Free-running oscillator path with vctrl from a source. The band search is
# the logic's: five binary steps at vmid, then one test at vlow that takes the
# next slower band if still fast. Every deck of this bench runs at the same
# time step, because the simulated ring frequency moves by 0.4 % between 25 ps
# and 6.25 ps steps.

def start_state(band, polarity, vdd):
    # Ring nodes start at the levels of one half period, which no static
    # state satisfies, so a transition runs round the ring from the first
    # step. Open bank plates start at their node's level, the level that
    # they settle to, and closed ones at ground.
    high = {"p0", "n1", "p2", "n3"} if polarity > 0 else {"n0", "p1", "n2", "p3"}
    nodes = {node: vdd if node in high else 0.0 for node in PHASES}
    plates = {node: 0.0 if (band >> int(node[-1])) & 1 else nodes[node.split("_")[0]]
              for node in PLATES}
    return {**nodes, **plates}


def start_conditions(levels, top):
    # ring nodes belong to the level above the ring, plates to the ring
    return ".ic " + " ".join(
        f"v({top}{'' if node in PHASES else 'xring.'}{node})={level:.4f}"
        for node, level in levels.items())


def free_running(band, vctrl, args, tag, stop=12e-9):
    vdd = ngspice.supply()
    name = lambda block: f"{block}_behavioural" if block in args.behavioural else block
    buffers = "\n".join(f"xbuf{k} vdd 0 {node} clk{k} tap{k} {name('phase_buffer')}"
                         for k, node in enumerate(PHASES))
    start = "" if args.behavioural else start_conditions(start_state(band, 1, vdd), "")
    circuit = f"""
vvdd vdd 0 {{vdd}}
vvddr vddr 0 {{vdd}}
vctrl vctrl 0 {vctrl:.4f}
xbias vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow {name('bias')}
xvtoi vddr 0 vctrl ibias_vtoi vbp vbn {name('vtoi')}
xring vddr 0 vbp vbn {" ".join(bits(band, 5))} 0 p0 p1 p2 p3 n0 n1 n2 n3 {name('ring')}
{buffers}
xdiv vdd 0 tap0 vdd 0 vdd div {name('divider')}
{samplers()}
{start}
"""
    includes = ["benches/behavioural.spice"] if args.behavioural else []
    data = ngspice.transient(f"free_{tag}", circuit, stop, TIME_STEP, ["v(p0)", "v(n0)"],
                             includes)
    keep = data["time"] > stop / 3
    return measure.frequency(data["time"][keep], data["v(p0)"][keep] - data["v(n0)"][keep], 0.0)


# An open band switch leaves its capacitor plate floating. Started from the
# operating point, the plate swings below ground with the node, the switch's
# drain junction rectifies it, and the plate charges for microseconds while
# the ring speeds up by about 0.4 %. Every deck therefore starts the open
# plates at their node's level (start_state).

def tune(args):
    band, step = 16, 8
    for index in range(5):
        fast = free_running(band, 0.9, args, f"b{index}") > TARGET_HZ
        if index == 4:
            band = band + 1 if fast else band
            break
        band += step if fast else -step
        step //= 2
    band = min(max(band, 0), 31)
    if free_running(band, 0.7, args, "low") > TARGET_HZ and band < 31:
        band += 1

    low, high = 0.5, 1.3
    f_low = free_running(band, low, args, "v0")
    f_high = free_running(band, high, args, "v1")
    if not f_low <= TARGET_HZ <= f_high:
        raise ngspice.SimulationError(
            f"band {band} spans {f_low/1e6:.1f} to {f_high/1e6:.1f} MHz, not {TARGET_HZ/1e6:.0f}")
    kvco = (f_high - f_low) / (high - low)
    for index in range(4):
        vctrl = low + (TARGET_HZ - f_low) * (high - low) / (f_high - f_low)
        frequency = free_running(band, vctrl, args, f"v{index + 2}", 40e-9)
        if abs(frequency - TARGET_HZ) < 0.2e6:
            break
        if frequency < TARGET_HZ:
            low, f_low = vctrl, frequency
        else:
            high, f_high = vctrl, frequency
    return band, vctrl, kvco


# ----------------------------------------------------------------------------
# Pulse delay calibration
# ----------------------------------------------------------------------------
# Injection on, and the pump running from the third reference edge. The ring
# follows the pulse, so the error at the PFD moves one for one with the pulse
# delay. The divider release picks the ring edge that the count starts from,
# then the code nulls the pump's net charge per cycle, read from the slope of
# vctrl, as the logic's calibration does. Where the code runs out the ring
# starts with the other polarity, so that the pulse holds the crossing of the
# other sign.

CAL_CYCLES = 8
CAL_ENABLE = 3                      # cp_en rises before this reference edge
LSB_GUESS  = 10e-12


def wrap(value, span):
    return (value + span / 2) % span - span / 2


def prelock(setting, args, tag):
    run = dict(setting, pump=True, enable_cycle=CAL_ENABLE)
    data = simulate(f"cal_{tag}", run, CAL_CYCLES, TIME_STEP, args.behavioural)
    feedback, error = errors(data)
    if len(error) < CAL_CYCLES - CAL_ENABLE:
        raise ngspice.SimulationError(f"cal_{tag}: only {len(error)} divider edges")
    return float(np.mean(error[-3:])), pump_drift(data, feedback[-4:])


def calibrate(band, vctrl, args):
    period = 1 / TARGET_HZ
    setting = dict(band=band, code=64, vctrl=vctrl, polarity=1, release=True, shift=0.0,
                   start=START)
    lsb, previous = LSB_GUESS, None

    for attempt in range(7):
        error, drift = prelock(setting, args, f"c{attempt}")

        # whole ring periods: count from another ring edge
        turns = round(error / period)
        if turns:
            setting["shift"] = wrap(setting["shift"] - turns * period, 1 / REFERENCE_HZ)
            previous = None
            continue

        if abs(drift) < lsb / 2 + 2e-12:
            return setting, lsb, error, drift
        if previous and previous[0] != setting["code"]:
            slope = (drift - previous[1]) / (setting["code"] - previous[0])
            lsb = slope if slope > 0 else lsb
        previous = (setting["code"], drift)

        # Pulse delay, or the other crossing where the code runs out. The
        # reference moves against the code, so that the first pulse lands where
        # it did and captures the same ring crossing as the run before.
        code = round(setting["code"] - drift / lsb)
        if 0 <= code <= 127:
            setting["start"] -= (code - setting["code"]) * lsb
            setting["code"] = code
        else:
            setting["polarity"] = -setting["polarity"]
            previous = None
    raise ngspice.SimulationError(
        f"calibration left {drift*1e12:.1f} ps of pump drift at code {setting['code']}")


# ----------------------------------------------------------------------------
# Locked run
# ----------------------------------------------------------------------------

def locked(setting, args, tag, cycles):
    run = dict(setting, pump=True, step_at=STEP_CYCLE, step=STEP)
    data = simulate(f"loop_{tag}", run, cycles, TIME_STEP, args.behavioural)
    feedback, error = errors(data)
    final = np.median(error[-WINDOW:])
    settled = np.nonzero(np.abs(error - final) >= SETTLE_BAND)[0]
    settle_index = settled[-1] + 1 if len(settled) else 0
    window = feedback[-WINDOW - 1:]
    vdd = ngspice.supply()

    power = -vdd * (cycle_means(data, "i(vvdd)", window) + cycle_means(data, "i(vvddr)", window))
    drift = pump_drift(data, window)
    keep = data["time"] >= window[0]
    spur = measure.spur_dbc(data["time"][keep], data["v(xdut.p0)"][keep],
                            REFERENCE_HZ, TARGET_HZ)
    return dict(error=error, lock=float(np.max(np.abs(error[-WINDOW:]))),
                held=len(error) - settle_index, power=float(np.mean(power)),
                drift=float(drift), spur=float(spur), cpu=data["cpu_s"],
                simulated=data["time"][-1], frequency=ring_frequency(data, window[0]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behavioural", default="",
                        help="comma-separated blocks to replace by bench-only models")
    parser.add_argument("--cycles", type=int, default=36)
    args = parser.parse_args()
    args.behavioural = tuple(b for b in args.behavioural.split(",") if b)
    unknown = set(args.behavioural) - set(BLOCKS)
    if unknown:
        parser.error("unknown blocks: " + " ".join(sorted(unknown)))

    band, vctrl, kvco = tune(args)
    print(f"band_800 = {band}")
    print(f"vctrl_800 = {vctrl:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")

    setting, lsb, residual, drift = calibrate(band, vctrl, args)
    print(f"code_800 = {setting['code']}")
    print(f"lsb_ps = {lsb * 1e12:.2f}")
    print(f"calibration_error_ps = {residual * 1e12:.2f}")
    print(f"calibration_drift_ps = {drift * 1e12:.2f}")

    cycles = args.cycles
    for attempt in range(3):
        result = locked(setting, args, f"r{attempt}", cycles)
        print(f"# run {attempt}: code {setting['code']} drift {result['drift']*1e12:.2f} ps "
              f"lock {result['lock']*1e12:.2f} ps held {result['held']} cycles")
        if result["held"] < HOLD + 1:
            cycles += HOLD
            continue
        if abs(result["drift"]) <= DRIFT_LIMIT:
            break
        correction = round(result["drift"] / lsb)
        if correction == 0:
            break
        setting["code"] = int(min(max(setting["code"] - correction, 0), 127))

    print(f"lock_error_ps = {result['lock'] * 1e12:.2f}")
    print(f"settled_cycles = {result['held']}")
    print(f"pump_drift_ps = {abs(result['drift']) * 1e12:.2f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
    print(f"spur_dbc = {result['spur']:.2f}")
    print(f"locked_mhz = {result['frequency'] / 1e6:.2f}")
    print(f"cpu_s = {result['cpu']:.1f}")
    print(f"cpu_s_per_us = {result['cpu'] / (result['simulated'] * 1e6):.1f}")
    if result["held"] < HOLD + 1 or abs(result["drift"]) > DRIFT_LIMIT:
        sys.exit("loop: not at equilibrium, vctrl still drifts or the error has not settled")


if __name__ == "__main__":
    ngspice.bench(main)
