# ----------------------------------------------------------------------------
# pfd.py    phase detector testbench with the pump as load
# ----------------------------------------------------------------------------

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
           "v(lead_sync)", "v(wide_sync)"]

KIT = ["sky130_fd_sc_hd__" + name for name in (
    "dfrtp_1", "dfxtp_1", "a22oi_2", "and2_1", "nand2_1", "nor2_1", "inv_1", "buf_1",
    "buf_2", "clkbuf_1", "clkbuf_4", "dlygate4sd1_1", "dlygate4sd3_1")]

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------
# Both clocks come from 50 ohm sources with 100 ps edges. ref passes a kit
# clkbuf_4 as at the top level. div passes an inverter of the divider's own
# output size (1/0.15 and 2/0.15) with its 10 fF of wire, because the slow
# edge that it gives at the PFD pin moves the pump's null. Each cycle k
# carries its own phase error, so one transient covers a whole list of errors.

def clock_pwl(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return " ".join(f"{time:.6e} {level:.4g}" for time, level in points)


def reference_rises(cycles):
    return [(k + 1) * PERIOD for k in range(cycles)]


def circuit(errors, skew, vdd, cp_en="{vdd}", nsel1="{vdd}", nsel0="0", vctrl=None):
    vctrl = VCTRL if vctrl is None else vctrl
    ref_rises = reference_rises(len(errors))
    div_rises = [rise + error + skew for rise, error in zip(ref_rises, errors)]
    return f"""
* supplies and pump controls
vdd   vdd   0 {{vdd}}
vpfd  vddp  0 {{vdd}}
ven   en    0 {cp_en}
vsel1 sel1  0 {nsel1}
vsel0 sel0  0 {nsel0}
ibias ibias 0 10u
vctl  vctrl 0 {vctrl}

* clocks
vrs ref_src 0 PWL({clock_pwl(ref_rises, vdd)})
rrs ref_src ref_in 50
xrb ref_in 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vds div_src 0 PWL({clock_pwl(div_rises, vdd)})
rds div_src div_in 50
xdb div_in 0 0 vdd vdd div_pre sky130_fd_sc_hd__inv_1
xdn div div_pre 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdp div div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
cdw div 0 10f

* device under test and its loads
xdut vddp 0 ref div up upb dn dnb lead wide pfd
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
# The decks run with a 20 ps step limit to hold the bench near 40 s of CPU a
# corner. Held lead and wide do not depend on it, the reset pulse moves by
# about 1 ps, and the printed cycle charges by up to 0.2 fC.

SMALL     = range(2, 10)
LARGE     = range(11, 15)
ERRORS_PS = [0, 0, -5, 5, -10, 10, -20, 20, -40, 40, 0, -2000, -20, 20, 2000, 0]
MAX_STEP  = 20e-12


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

    # supply current over the small-error cycles
    time = data["time"]
    mask = (time >= ref_edges[2] - 0.4 * PERIOD) & (time <= ref_edges[10] - 0.4 * PERIOD)
    supply = -np.trapezoid(data["i(vpfd)"][mask], time[mask]) / (time[mask][-1] - time[mask][0])

    for k, error in enumerate(ERRORS_PS):
        print(f"# cycle {k:2d} set {error:6d} ps  at pins {measured[k] * 1e12:8.2f} ps  "
              f"charge {charges[k] * 1e15:8.3f} fC  lead {int(lead[k])}  wide {int(wide[k])}")
    print(f"reset_ps = {reset * 1e12:.1f}")
    print(f"dead_zone_ps = {dead_zone:.0f}")
    print(f"lead_ok = {int(lead_ok)}")
    print(f"wide_ok = {int(wide_ok)}")
    print(f"pfd_ua = {supply * 1e6:.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
