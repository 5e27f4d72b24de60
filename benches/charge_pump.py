# ----------------------------------------------------------------------------
# charge_pump.py    charge pump testbench, currents, offset and hold
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import resource

import numpy as np

import ngspice
import pfd

LEVELS = (0.5, 0.9, 1.3)
LOCKED = {"tt": 0.97, "ss": 1.03, "ff": 0.96}      # vctrl of the locked loop at 800 MHz

# ----------------------------------------------------------------------------
# Static currents
# ----------------------------------------------------------------------------
# up, dn and the selects are driven as static levels, and vctrl is held by a
# source in place of the loop filter.

STATIC = """
vdd   vdd   0 {vdd}
vup   up    0 0
vupb  upb   0 {vdd}
vdn   dn    0 0
vdnb  dnb   0 {vdd}
ven   en    0 {vdd}
vsel1 sel1  0 {vdd}
vsel0 sel0  0 0
ibias ibias 0 10u
vctl  vctrl 0 0.9
xdut  vdd 0 up upb dn dnb en sel1 sel0 ibias vctrl charge_pump
"""


def static_control(vdd):
    steps = []

    def measure(label, up, dn, vctrl, nsel1=1, nsel0=0):
        steps.extend([
            f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
            f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * (1 - dn)}",
            f"alter vsel1 dc={vdd * nsel1}", f"alter vsel0 dc={vdd * nsel0}",
            f"alter vctl dc={vctrl}", "op", "let current = i(vctl)",
            f"echo result {label} $&current", "let current = -i(vdd)",
            f"echo supply {label} $&current"])

    for vctrl in LEVELS:
        measure(f"up_{vctrl}", 1, 0, vctrl)
        measure(f"dn_{vctrl}", 0, 1, vctrl)
    for nsel1, nsel0, count in ((0, 0, 6), (0, 1, 7), (1, 1, 9)):
        measure(f"up_n{count}", 1, 0, 0.9, nsel1, nsel0)
        measure(f"dn_n{count}", 0, 1, 0.9, nsel1, nsel0)
    measure("idle", 0, 0, 0.9)
    return "\n".join(steps)


def static_currents(bias=pfd.IDEAL_BIAS):
    vdd = ngspice.supply()
    if STATIC.count(pfd.IDEAL_BIAS) != 1:
        raise ngspice.SimulationError("pump_static: the deck's bias source not found")
    text = ngspice.run("pump_static", STATIC.replace(pfd.IDEAL_BIAS, bias), static_control(vdd))
    values = {label: float(value)
              for label, value in re.findall(r"^result (\S+) (\S+)", text, re.M)}
    supplies = {label: float(value)
                for label, value in re.findall(r"^supply (\S+) (\S+)", text, re.M)}
    if len(values) != 13 or len(supplies) != 13:
        raise ngspice.SimulationError(f"pump_static: {len(values)} of 13 results")
    return values, supplies


# ----------------------------------------------------------------------------
# Pump null and arbiter balance
# ----------------------------------------------------------------------------
# The PFD drives the pump with a list of small phase errors, one a cycle, at
# each vctrl in one ngspice run. The pump's null is the error at the PFD pins
# where the line through the per-cycle charges crosses zero, and the
# arbiter's balance is the error where the held lead changes. A second deck
# refines the balance in eleven even steps around the bracket that the first
# one finds at the locked vctrl.

COARSE_PS = [0, -80, -40, -20, -10, 0, 10, 20, 40, 80]


def locked_vctrl():
    return LOCKED.get(os.environ.get("SIGNOFF_CORNER", ""), 1.0)


def balance(errors, lead):
    order = np.argsort(errors)
    errors, lead = errors[order], lead[order]
    flips = [k for k in range(len(errors) - 1) if lead[k] and not lead[k + 1]]
    if len(flips) != 1 or lead[-1] or not lead[0]:
        raise ngspice.SimulationError("lead does not change once across the errors")
    k = flips[0]
    return errors[k], errors[k + 1]


def null_sweep(skew, levels):
    vdd = ngspice.supply()
    errors = [error * 1e-12 for error in COARSE_PS]
    stop = (len(errors) + 1) * pfd.PERIOD
    control = []
    for index, level in enumerate(levels):
        control += [f"alter vctl dc={level}", f"tran 1e-12 {stop:.6g} 0 5e-12",
                    f"wrdata pump_null_{index}.dat " + " ".join(pfd.VECTORS)]
    ngspice.run("pump_null", pfd.circuit(errors, -skew, vdd, vctrl=levels[0]),
                "\n".join(control), kit=pfd.KIT)

    folder = pathlib.Path(ngspice.environment()["SIGNOFF_DIR"])
    results = []
    for index, level in enumerate(levels):
        data = ngspice.read_table(folder / f"pump_null_{index}.dat")
        _, measured, charges, lead, _ = pfd.analyse(data, len(errors))
        measured, charges, lead = measured[1:], charges[1:], lead[1:]
        slope, intercept = np.polyfit(measured, charges, 1)
        if slope <= 0:
            raise ngspice.SimulationError(f"pump charge falls with the error at {level} V")
        results.append(dict(vctrl=level, null=-intercept / slope, slope=slope,
                            measured=measured, lead=lead))
    return results


def arbiter_balance(skew, vctrl, measured, lead):
    # The fine steps reach half a bracket past both ends, because the
    # balance sits within a picosecond of a coarse error at some corners and
    # the arbiter's decision there depends on the cycle before.
    low, high = balance(measured, lead)
    margin = (high - low) / 2
    fine = [0.0] + list(np.linspace(low - margin, high + margin, 11))
    data = pfd.simulate("pump_fine", fine, skew=-skew, vctrl=vctrl)
    _, measured, _, lead, _ = pfd.analyse(data, len(fine))
    low, high = balance(measured[1:], lead[1:])
    return (low + high) / 2


# ----------------------------------------------------------------------------
# Hold
# ----------------------------------------------------------------------------
# With cp_en low the PFD keeps toggling the steering switches at a 100 ps
# error, and the current into the vctrl source is averaged over whole cycles.

def hold_leak(skew):
    errors = [100e-12] * 4
    data = pfd.simulate("pump_hold", errors, skew=-skew, cp_en="0")
    time = data["time"]
    ref_edges = pfd.crossings(time, data["v(ref)"], ngspice.supply() / 2)
    start, stop = ref_edges[1] - 0.4 * pfd.PERIOD, ref_edges[3] - 0.4 * pfd.PERIOD
    mask = (time >= start) & (time <= stop)
    return np.trapezoid(data["i(vctl)"][mask], time[mask]) / (stop - start)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    values, supplies = static_currents()
    up = {vctrl: values[f"up_{vctrl}"] for vctrl in LEVELS}
    dn = {vctrl: -values[f"dn_{vctrl}"] for vctrl in LEVELS}
    mismatch = max(abs(up[v] - dn[v]) / ((up[v] + dn[v]) / 2) for v in LEVELS)

    def mean(count):
        return (values[f"up_n{count}"] - values[f"dn_n{count}"]) / 2

    skew = pfd.clock_skew("pump_skew")
    locked = locked_vctrl()
    nulls = null_sweep(skew, (locked,) + LEVELS)
    arbiter_offset = arbiter_balance(skew, locked, nulls[0]["measured"],
                                     nulls[0]["lead"]) - nulls[0]["null"]
    worst = max(nulls, key=lambda result: abs(result["null"]))
    leak = hold_leak(skew)

    for vctrl in LEVELS:
        print(f"# vctrl {vctrl} V  up {up[vctrl] * 1e6:7.3f} uA  dn {dn[vctrl] * 1e6:7.3f} uA")
    for result in nulls:
        print(f"# vctrl {result['vctrl']} V  pump null {result['null'] * 1e12:7.2f} ps  "
              f"slope {result['slope'] * 1e6:6.2f} uA")
    print(f"iup_ua = {up[0.9] * 1e6:.3f}")
    print(f"idn_ua = {dn[0.9] * 1e6:.3f}")
    print(f"mismatch_pct = {mismatch * 100:.2f}")
    print(f"icp_n6_ua = {mean(6) * 1e6:.3f}")
    print(f"icp_n7_ua = {mean(7) * 1e6:.3f}")
    print(f"icp_n9_ua = {mean(9) * 1e6:.3f}")
    print(f"null_ps = {nulls[0]['null'] * 1e12:.2f}")
    print(f"null_worst_ps = {worst['null'] * 1e12:.2f}")
    print(f"offset_ps = {arbiter_offset * 1e12:.2f}")
    print(f"hold_leak_na = {abs(leak) * 1e9:.3f}")
    print(f"pump_ua = {supplies['idle'] * 1e6:.2f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")


if __name__ == "__main__":
    ngspice.bench(main)
