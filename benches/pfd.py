# ----------------------------------------------------------------------------
# pfd.py    phase detector testbench with the pump as load
# ----------------------------------------------------------------------------

import math
import pathlib
import resource
import sys

import numpy as np

import ngspice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

PERIOD = 10e-9
EDGE   = 100e-12
VCTRL  = 0.9
WINDOW = 0.5e-9

VECTORS = ["v(ref)", "v(div)", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vctl)", "i(vpfd)",
           "v(lead_sync)", "v(wide_sync)", "v(div_rst)"]

KIT = ["sky130_fd_sc_hd__" + name for name in (
    "dfrtp_1", "dfxtp_1", "a221oi_2", "and2_1", "nand2_1", "nor2_1", "inv_1", "buf_1",
    "buf_2", "clkbuf_1", "clkbuf_4", "dlygate4sd1_1", "dlygate4sd3_1")]

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Both clocks come from 50 ohm sources with 100 ps edges. ref passes a kit
# clkbuf_4 as at the top level. div passes an inverter of the divider's own
# output size (1/0.15 and 2/0.15) with its 10 fF of wire, because the slow
# edge that it gives at the PFD pin moves the pump's null. A driver passed
# to circuit can take the inverter's place. Each cycle k
# carries its own phase error, so one transient covers a whole list of errors.
# An error of None leaves that cycle without a divided edge. resets lists
# the reference edges at which div_rst rises and falls. It then comes from a
# kit flop clocked by ref, as in the logic, and is otherwise held low.

def clock_pwl(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def reference_rises(cycles):
    return [(k + 1) * PERIOD for k in range(cycles)]


def reset_pwl(ref_rises, resets, vdd):
    # data changes half a period ahead of the clocking edge
    points, level = [(0.0, 0.0)], 0.0
    for edge in resets:
        change = ref_rises[edge] - PERIOD / 2
        points += [(change - EDGE / 2, level), (change + EDGE / 2, vdd - level)]
        level = vdd - level
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def reset_driver(ref_rises, resets, vdd):
    if not resets:
        return "vrd rst_src 0 0\nrrd rst_src div_rst 50"
    return f"""vrd rst_src 0 PWL({reset_pwl(ref_rises, resets, vdd)})
rrd rst_src rst_d 50
* the flop is cleared at start, as the logic's are
vri init_b 0 PWL(0 0 {PERIOD / 2 - EDGE / 2:.6e} 0 {PERIOD / 2 + EDGE / 2:.6e} {vdd:.4g})
xrd ref rst_d init_b 0 0 vdd vdd div_rst sky130_fd_sc_hd__dfrtp_1"""


IDEAL_BIAS = "ibias ibias 0 10u"


def inverter_driver(div_rises, vdd):
    return f"""vds div_src 0 PWL({clock_pwl(div_rises, vdd)})
rds div_src div_in 50
xdb div_in 0 0 vdd vdd div_pre sky130_fd_sc_hd__inv_1
xdn div div_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdp div div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cdw div 0 10f"""


def circuit(errors, skew, vdd, cp_en="{vdd}", nsel1="{vdd}", nsel0="0", vctrl=None,
            resets=(), driver=inverter_driver, bias=IDEAL_BIAS):
    vctrl = VCTRL if vctrl is None else vctrl
    ref_rises = reference_rises(len(errors))
    div_rises = [rise + error + skew for rise, error in zip(ref_rises, errors)
                 if error is not None]
    return f"""
* supplies and pump controls
vdd   vdd   0 {{vdd}}
vpfd  vddp  0 {{vdd}}
ven   en    0 {cp_en}
vsel1 sel1  0 {nsel1}
vsel0 sel0  0 {nsel0}
{bias}
vctl  vctrl 0 {vctrl}

* clocks
vrs ref_src 0 PWL({clock_pwl(ref_rises, vdd)})
rrs ref_src ref_in 50
xrb ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
{driver(div_rises, vdd)}

* divider reset
{reset_driver(ref_rises, resets, vdd)}

* device under test and its loads
xdut vddp 0 ref div div_rst up upb dn dnb lead wide pfd
xcp  vdd 0 up upb dn dnb en sel1 sel0 ibias vctrl charge_pump
xsl  ref lead 0 0 vdd vdd lead_sync sky130_fd_sc_hd__dfxtp_1
xsw  ref wide 0 0 vdd vdd wide_sync sky130_fd_sc_hd__dfxtp_1
"""


def simulate(name, errors, skew=0.0, max_step=5e-12, **controls):
    vdd = ngspice.supply()
    stop = (len(errors) + 1) * PERIOD
    return ngspice.transient(name, circuit(errors, skew, vdd, **controls), stop, 1e-12,
                             VECTORS, kit=KIT, initial=f"{max_step:g}")


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    return measure.crossings(time, signal, level, "rise" if rising else "fall")


def pair_edges(ref_edges, div_edges):
    errors = []
    for rise in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - rise))]
        errors.append(nearest - rise)
    return np.array(errors)


def cycle_charge(time, current, ref_edges):
    charges = []
    for rise in ref_edges:
        mask = (time >= rise - 0.4 * PERIOD) & (time <= rise + 0.6 * PERIOD)
        charges.append(np.trapezoid(current[mask], time[mask]))
    return np.array(charges)


def value_at(time, signal, instant):
    return float(np.interp(instant, time, signal))


def analyse(data, cycles):
    vdd = ngspice.supply()
    time = data["time"]
    ref_edges = crossings(time, data["v(ref)"], vdd / 2)
    div_edges = crossings(time, data["v(div)"], vdd / 2)
    if len(ref_edges) != cycles or len(div_edges) != cycles:
        raise ngspice.SimulationError(
            f"expected {cycles} clock edges, saw {len(ref_edges)} ref and {len(div_edges)} div")
    errors = pair_edges(ref_edges, div_edges)
    charges = cycle_charge(time, data["i(vctl)"], ref_edges)

    # held values, read one reference edge later through the logic's flop
    lead, wide = [], []
    for rise in ref_edges:
        instant = rise + PERIOD + 2e-9
        lead.append(value_at(time, data["v(lead_sync)"], instant) > vdd / 2)
        wide.append(value_at(time, data["v(wide_sync)"], instant) > vdd / 2)
    return ref_edges, errors, charges, np.array(lead), np.array(wide)


def overlap(data, ref_edge):
    vdd = ngspice.supply()
    time = data["time"]
    mask = (time > ref_edge - 0.3 * PERIOD) & (time < ref_edge + 0.3 * PERIOD)
    t = time[mask]
    rises = [crossings(t, data[name][mask], vdd / 2, True) for name in ("v(up)", "v(dn)")]
    falls = [crossings(t, data[name][mask], vdd / 2, False) for name in ("v(up)", "v(dn)")]
    if any(len(edges) != 1 for edges in rises + falls):
        raise ngspice.SimulationError("up or dn did not pulse once in the reset cycle")
    return min(falls[0][0], falls[1][0]) - max(rises[0][0], rises[1][0])


def release(data, errors, resets):
    """Each hold of div_rst and the first comparison after its release. up
    and dn must stay low from the hold's start to that comparison. The flag
    of its earlier edge then rises first and falls after the later edge, so
    its width is the error plus the reset, and lead is read right at the
    next reference edge."""
    vdd = ngspice.supply()
    time = data["time"]
    ref_edges = crossings(time, data["v(ref)"], vdd / 2)
    div_edges = crossings(time, data["v(div)"], vdd / 2)
    holds = crossings(time, data["v(div_rst)"], vdd / 2)
    releases = crossings(time, data["v(div_rst)"], vdd / 2, False)
    expected = sum(error is not None for error in errors)
    if len(ref_edges) != len(errors) or len(div_edges) != expected \
            or len(holds) != len(resets) // 2 or len(releases) != len(resets) // 2:
        raise ngspice.SimulationError(
            f"release deck: {len(ref_edges)} ref, {len(div_edges)} div, {len(holds)} div_rst "
            f"rises and {len(releases)} falls, expected {len(errors)}, {expected}, "
            f"{len(resets) // 2} and {len(resets) // 2}")

    results = []
    for hold, freed, edge in zip(holds, releases, resets[1::2]):
        reference = ref_edges[edge + 1]
        divided = div_edges[np.argmin(np.abs(div_edges - reference))]
        opened, closed = min(reference, divided), max(reference, divided)

        # flags held low
        window = (time > hold + HOLD_START) & (time < opened - 0.1e-9)
        quiet = bool(np.all(data["v(up)"][window] < vdd / 2)
                     and np.all(data["v(dn)"][window] < vdd / 2))

        # the first comparison's own pulse
        span = (time > opened - 0.1e-9) & (time < closed + FLAG_END)
        first, second = ("v(up)", "v(dn)") if reference < divided else ("v(dn)", "v(up)")
        rises = crossings(time[span], data[first][span], vdd / 2)
        falls = crossings(time[span], data[first][span], vdd / 2, False)
        others = crossings(time[span], data[second][span], vdd / 2)
        width = falls[0] - rises[0] if len(rises) == 1 and len(falls) == 1 else math.nan
        own = bool(abs(width - (closed - opened)) < FLAG_SPREAD
                   and all(other > rises[0] for other in others))
        ended = value_at(time, data["v(up)"], closed + FLAG_END) < vdd / 2 \
            and value_at(time, data["v(dn)"], closed + FLAG_END) < vdd / 2
        lead = value_at(time, data["v(lead_sync)"], reference + PERIOD + 2e-9) > vdd / 2
        results.append(dict(hold=freed - hold, error=divided - reference, width=width,
                            quiet=quiet, own=own, ended=ended, lead=lead,
                            ok=quiet and own and ended and lead == (divided < reference)))
    return results


def clock_skew(name, max_step=5e-12):
    data = simulate(name, [0.0, 0.0], max_step=max_step)
    _, errors, _, _, _ = analyse(data, 2)
    return float(errors[-1])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
# The first deck measures the clock buffers' skew at the PFD pins, and the
# second applies the errors below with that skew taken out. The small errors
# come first because a 2 ns error leaves the dump node off for a few cycles.
# The third holds the PFD with div_rst and releases it.
# The decks run with a 20 ps step limit to hold the bench near 40 s of CPU a
# corner. Held lead and wide do not depend on it, the reset pulse moves by
# about 1 ps, and the printed cycle charges by up to 0.2 fC.

SMALL     = range(2, 10)
LARGE     = range(11, 15)
ERRORS_PS = [0, 0, -5, 5, -10, 10, -20, 20, -40, 40, 0, -2000, -20, 20, 2000, 0]
MAX_STEP  = 20e-12

# Three holds of div_rst after the comparison of a zero error: across two
# reference edges with the divider idle, then late, across one with the
# divider idle, then early (a fast ring), and across one with div toggling,
# then late. The logic's own hold is one reference edge. A flag's width
# over a 1 ns error may differ from it by the reset pulse and the skew of
# the two flag paths, well inside FLAG_SPREAD.
RELEASE_PS  = [0, None, None, 1000, 0, None, -1000, 0, -1000, 1000, 0]
RESETS      = [0, 2, 4, 5, 7, 8]
FLAG_SPREAD = 0.5e-9
FLAG_END    = 2e-9

# The hold reaches the flops through the PFD's delay gate, about 1 ns at ss,
# and the zero-error comparison before it ends 0.8 ns after its edge there.
HOLD_START  = 2e-9

# The release deck runs at a 100 ps step limit, which took its CPU from 27
# to 13 s at tt. Against 20 ps it moved the edges by 7 ps and the flag
# widths by 40 ps, and left every flag and lead as they were.
RELEASE_STEP = 100e-12


def main():
    skew = clock_skew("pfd_skew", MAX_STEP)

    errors = [error * 1e-12 for error in ERRORS_PS]
    data = simulate("pfd_errors", errors, skew=-skew, max_step=MAX_STEP)
    ref_edges, measured, charges, lead, wide = analyse(data, len(errors))

    reset = overlap(data, ref_edges[1])

    # dead zone from the smallest pair of errors that charges the right way
    # A wrong sign even at 40 ps is printed as 80 ps, beyond what was tried.
    dead_zone = 80.0
    for magnitude in (40, 20, 10, 5):
        picks = [k for k in SMALL if abs(ERRORS_PS[k]) == magnitude]
        if not all(np.sign(charges[k]) == np.sign(measured[k]) for k in picks):
            break
        dead_zone = 0.0 if magnitude == 5 else float(magnitude)

    lead_ok = all(lead[k] == (measured[k] < 0) for k in LARGE)
    wide_ok = all(wide[k] == (abs(measured[k]) > WINDOW) for k in LARGE)

    errors = [None if error is None else error * 1e-12 for error in RELEASE_PS]
    held = simulate("pfd_release", errors, skew=-skew, max_step=RELEASE_STEP, resets=RESETS)
    releases = release(held, errors, RESETS)

    # supply current over the small-error cycles
    time = data["time"]
    mask = (time >= ref_edges[2] - 0.4 * PERIOD) & (time <= ref_edges[10] - 0.4 * PERIOD)
    supply = -np.trapezoid(data["i(vpfd)"][mask], time[mask]) / (time[mask][-1] - time[mask][0])

    for k, error in enumerate(ERRORS_PS):
        print(f"# cycle {k:2d} set {error:6d} ps  at pins {measured[k] * 1e12:8.2f} ps  "
              f"charge {charges[k] * 1e15:8.3f} fC  lead {int(lead[k])}  wide {int(wide[k])}")
    for k, result in enumerate(releases):
        print(f"# release {k}: div_rst held {result['hold'] * 1e9:6.2f} ns  "
              f"first error {result['error'] * 1e12:8.1f} ps  flag width "
              f"{result['width'] * 1e12:8.1f} ps  flags low {int(result['quiet'])}  "
              f"own {int(result['own'])}  ended {int(result['ended'])}  "
              f"lead {int(result['lead'])}")
    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"dead_zone_ps = {dead_zone:.0f}")
    print(f"lead_ok = {int(lead_ok)}")
    print(f"wide_ok = {int(wide_ok)}")
    print(f"release_ok = {int(all(result['ok'] for result in releases))}")
    print(f"pfd_ua = {supply * 1e6:.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
