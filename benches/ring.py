# ----------------------------------------------------------------------------
# ring.py    ring tuning range over bands and control voltage
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

import numpy as np

import ngspice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

BANDS       = 32
VCTRL_LOW   = 0.5
VCTRL_HIGH  = 1.3
VCTRL_FIXED = 0.9
BAND_FIXED  = 16
TARGET_MHZ  = 800.0

STEP        = 15e-12
STEP_BAND   = 0.5e-12
STOP        = 9e-9
STOP_BAND   = 0.4e-9
SETTLE      = 3e-9
MIN_SWING   = 0.6
MIN_EDGES   = 4

# Lowest ring frequency of the corner over that of ss, rounded down (ring
# bench of the sign-off run of 57e7ce5: 327.4, 230.2 and 468.8 MHz). Any
# other corner keeps the run lengths of ss. Band 0 at 0.5 V held only three
# rising edges at ff with its whole run so shortened.
PACE        = {"tt": 1.35, "ss": 1.0, "ff": 1.9}

SEARCH_VCTRL = (0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2)
PHASES = ("p0", "n1", "p2", "n3", "n0", "p1", "n2", "p3")


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------
# Every phase drives a buffer, its sampler and one divider-sized tap load. The
# ring starts from p0 high and n0 low, which no static state of the ring
# satisfies, so a transition runs round the loop from the first time step.
# Every case starts from the operating point, not from the settled state of
# the loop bench. The plate bias ties each open plate to its node, so both
# starts gave the same frequency within 0.001 % at ss over bands 0, 3, 15, 16
# and 31 at both ends of the control window.

def circuit(vdd):
    bits = " ".join(f"band{b}" for b in (4, 3, 2, 1, 0))
    nodes = " ".join(f"p{k}" for k in range(4)) + " " + " ".join(f"n{k}" for k in range(4))
    lines = [
        "* supplies and controls",
        "vvddr vddr 0 {vdd}",
        "vvdd  vdd  0 {vdd}",
        f"vctrl vctrl 0 {VCTRL_FIXED}",
        "vinj  inj  0 0",
        *(f"vb{b} band{b} 0 0" for b in range(5)),
        "xbias vdd 0 vdd vdd ibias vdd vmid vlow bias",
        "",
        "* ring and its bias",
        "xvtoi vddr 0 vctrl ibias vbp vbn vtoi",
        f"xring vddr 0 vbp vbn {bits} inj {nodes} ring",
        "",
        "* buffers, samplers and taps",
    ]
    for node in PHASES:
        lines += [
            f"xbuf_{node} vdd 0 {node} clk_{node} tap_{node} phase_buffer",
            f"xtail_{node} 0 clk_{node} 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15",
            f"xpre1_{node} vdd clk_{node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15",
            f"xpre2_{node} vdd clk_{node} vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15",
            f"cwire_{node} clk_{node} 0 40f",
            f"xtapn_{node} 0 tap_{node} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15",
            f"xtapp_{node} vdd tap_{node} vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15",
            f"ctap_{node} tap_{node} 0 3f",
        ]
    lines += ["", f".ic v(p0)={vdd:g} v(n0)=0"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
# One ngspice process runs every case in turn, altering the band sources and
# vctrl between transients. Slower bands get longer runs and coarser steps,
# so every case keeps four periods of the slow corner after start-up at about
# 50 steps a period. The faster corners keep the same step and a shorter
# band term, which leaves every band at least five of its own periods. A
# vctrl step can't be taken within one transient, because the ring's
# frequency follows it with a tail of more than 10 ns.
#
# Only the written vectors are saved, which cut the CPU time by about 3 %.
# KLU left it unchanged on this deck.

VECTORS = ("v(p0)", "v(n0)", "i(vvddr)", "i(vvdd)")


def control(cases):
    pace = PACE.get(ngspice.environment()["SIGNOFF_CORNER"], 1.0)
    lines = [ngspice.save(VECTORS)]
    for index, (band, vctrl) in enumerate(cases):
        lines += [f"alter vctrl dc = {vctrl:g}"]
        lines += [f"alter vb{b} dc = {ngspice.supply() if band >> b & 1 else 0:g}" for b in range(5)]
        step = STEP + band * STEP_BAND
        stop = STOP + band * STOP_BAND / pace
        lines += [f"tran {step:g} {stop:g} 0 {step:g}",
                  f"wrdata case{index}.dat " + " ".join(VECTORS),
                  "destroy all", ""]
    return "\n".join(lines)


def measure_case(table):
    time = table["time"]
    difference = table["v(p0)"] - table["v(n0)"]
    window = time >= SETTLE
    swing = np.ptp(difference[window]) if window.any() else 0.0
    if swing < MIN_SWING:
        raise ngspice.SimulationError(f"ring not oscillating, differential swing {swing:.3f} V")

    edges = measure.crossings(time, difference, 0.0, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < MIN_EDGES:
        raise ngspice.SimulationError(f"{edges.size} rising edges after settling, need {MIN_EDGES}")
    period = (edges[-1] - edges[0]) / (edges.size - 1)

    # currents over whole cycles
    held = (time >= edges[0]) & (time <= edges[-1])
    ring = -np.trapezoid(table["i(vvddr)"][held], time[held]) / (edges[-1] - edges[0])
    buffer = -np.trapezoid(table["i(vvdd)"][held], time[held]) / (edges[-1] - edges[0])
    return 1e-6 / period, ring, buffer


def sweep(name, cases):
    env = ngspice.environment()
    ngspice.run(name, circuit(ngspice.supply()), control(cases))
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    results = []
    for index, case in enumerate(cases):
        try:
            results.append(measure_case(ngspice.read_table(folder / f"case{index}.dat")))
        except (ValueError, OSError, ngspice.SimulationError) as error:
            raise ngspice.SimulationError(f"{name}, band {case[0]} at vctrl {case[1]} V: {error}")
    return np.array(results)


# ----------------------------------------------------------------------------
# Injection switch at the crossing
# ----------------------------------------------------------------------------
# Every device whose gate is on inj is copied from the ring as the netlist
# gives it, with its source at half the supply (the level where p0 and n0
# cross), 10 mV across it and its gate at the supply. The body stays at vss,
# as in the ring, so the figure carries the switch's body effect.

SWITCH_ACROSS = 0.01


def switch_devices(text):
    ring = ngspice.subcircuits(ngspice.merged(text)).get("ring")
    if ring is None:
        raise ngspice.SimulationError("no subcircuit ring in the netlist")
    devices = []
    for line in ring:
        words = line.split()
        models = [w for w in words if w.lower().startswith("sky130_fd_pr__") and "fet" in w.lower()]
        if not words or words[0][0] not in "xX" or not models:
            continue
        nets = words[1:words.index(models[0])]
        if len(nets) == 4 and nets[1] == "inj":
            devices.append(" ".join([f"{words[0]}_switch", "sw_d", "sw_g", "sw_s", "0",
                                     *words[words.index(models[0]):]]))
    if not devices:
        raise ngspice.SimulationError("no device on inj in the ring")
    return devices


def switch_us():
    env = ngspice.environment()
    vdd = ngspice.supply()
    devices = switch_devices(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text())
    circuit = "\n".join([f"vdrain sw_d 0 {vdd / 2 + SWITCH_ACROSS:.4f}",
                         f"vsource sw_s 0 {vdd / 2:.4f}",
                         f"vgate sw_g 0 {vdd:.4f}", *devices])
    control = f"op\nlet conductance = -i(vdrain) / {SWITCH_ACROSS:g}\necho \"switch $&conductance\""
    text = ngspice.run("ring_switch", circuit, control)
    found = [line.split() for line in text.splitlines() if line.startswith("switch ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise ngspice.SimulationError("switch deck printed no conductance")
    return 1e6 * float(found[0][1])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def overlap_pct(low, high):
    """Least overlap of adjacent bands, relative to the faster band's lower edge."""
    return float(np.min(100 * (high[1:] - low[:-1]) / low[:-1]))


def band_for(target, low, high):
    """Band whose window holds target nearest its middle, or None."""
    holding = [b for b in range(len(low)) if low[b] <= target <= high[b]]
    if not holding:
        return None
    return min(holding, key=lambda b: abs(target - (low[b] + high[b]) / 2))


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    cases = [(band, vctrl) for band in range(BANDS) for vctrl in (VCTRL_LOW, VCTRL_HIGH)]
    cases.append((BAND_FIXED, VCTRL_FIXED))
    results = sweep("ring_bands", cases)
    frequency = results[:-1, 0].reshape(BANDS, 2)
    low, high = frequency[:, 0], frequency[:, 1]

    print(f"low_mhz = {frequency.min():.1f}")
    print(f"high_mhz = {frequency.max():.1f}")
    print(f"overlap_pct = {overlap_pct(low, high):.2f}")
    print(f"fixed_mhz = {results[-1, 0]:.1f}")
    if np.any(np.diff(low) >= 0) or np.any(np.diff(high) >= 0):
        print("warning: frequency does not fall with every band step", file=sys.stderr)

    band = band_for(TARGET_MHZ, low, high)
    if band is None:
        sys.exit(f"no band holds {TARGET_MHZ:g} MHz inside the control window")

    # vctrl for 800 MHz
    search = [(band, vctrl) for vctrl in SEARCH_VCTRL]
    inner = sweep("ring_target", search)
    vctrl = np.array((VCTRL_LOW, *SEARCH_VCTRL, VCTRL_HIGH))
    edges = results[[2 * band, 2 * band + 1]]
    table = np.vstack((edges[0], inner, edges[1]))
    if np.any(np.diff(table[:, 0]) <= 0):
        sys.exit(f"band {band}: frequency not monotonic in vctrl")
    target = float(np.interp(TARGET_MHZ, table[:, 0], vctrl))
    segment = min(max(int(np.searchsorted(vctrl, target)), 1), len(vctrl) - 1)
    kvco = (table[segment, 0] - table[segment - 1, 0]) / (vctrl[segment] - vctrl[segment - 1])

    print(f"band_800 = {band}")
    print(f"vctrl_800 = {target:.3f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"ring_ma = {1e3 * np.interp(target, vctrl, table[:, 1]):.3f}")
    print(f"buffer_ma = {1e3 * np.interp(target, vctrl, table[:, 2]):.3f}")
    print(f"switch_us = {switch_us():.1f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
