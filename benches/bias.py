# ----------------------------------------------------------------------------
# bias.py    testbench of the bias cell
# ----------------------------------------------------------------------------

import os
import pathlib
import resource

import numpy as np

import ngspice

# ----------------------------------------------------------------------------
# Schedule of the start-up run, in seconds
# ----------------------------------------------------------------------------

RAMP       = 10e-6
PRESET_ON  = 40e-6
PRESET_OFF = 78e-6
DISABLE    = 80e-6
ENABLE     = 100e-6
STOP       = 120e-6
STEP       = 10e-9
EDGE       = 100e-12
SETTLED    = 0.02

FILTER_RESISTOR = "L=26.98"

# The receiving blocks mirror each sink with a diode-connected PMOS at their
# own supply. ibias_cp passes through a 13.2 kOhm filter-kind resistor first,
# so the voltage across it is the corner's Icp times R at unit mirror ratio.
LOADS = f"""
Vload_cp vload_cp 0 {{vdd}}
Vload_vtoi vload_vtoi 0 {{vdd}}
Vload_pg vload_pg 0 {{vdd}}
XPcp diode_cp diode_cp vload_cp vload_cp sky130_fd_pr__pfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XRcp diode_cp ibias_cp 0 sky130_fd_pr__res_high_po_0p69 {FILTER_RESISTOR} mult=1 m=1
XPvtoi ibias_vtoi ibias_vtoi vload_vtoi vload_vtoi sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
XPpg ibias_pg ibias_pg vload_pg vload_pg sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 mult=1 m=1
"""

# Loop filter stand-in, preset switches and 29 pF
FILTER = """
XSpreset vmid preset filter 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XCfilter filter 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
XSlow vlow 0 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
"""


# ----------------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------------

def settle_time(time, wave, final, start):
    """First time after start from which wave stays within SETTLED of final."""
    window = time >= start
    outside = np.abs(wave[window] - final) > SETTLED * abs(final)
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 >= outside.size:
        raise ngspice.SimulationError("output never settles")
    return time[window][last + 1] - start


def value_at(time, wave, instant):
    return float(np.interp(instant, time, wave))


# ----------------------------------------------------------------------------
# Start-up, preset, disable and restart
# ----------------------------------------------------------------------------

def transient_run():
    vdd = ngspice.supply()
    circuit = f"""
Vdd vdd 0 PWL(0 0 {RAMP} {vdd})
Ven en 0 PWL(0 0 {RAMP} {vdd} {DISABLE} {vdd} {DISABLE + EDGE} 0 {ENABLE} 0 {ENABLE + EDGE} {vdd})
Vpreset preset 0 PWL(0 0 {PRESET_ON} 0 {PRESET_ON + EDGE} {vdd} {PRESET_OFF} {vdd} {PRESET_OFF + EDGE} 0)
Xdut vdd 0 en ibias_cp ibias_vtoi ibias_pg vmid vlow bias
{LOADS}
{FILTER}
.ic v(filter)=0
.save v(vmid) v(vlow) v(filter) v(diode_cp) v(ibias_cp) i(vdd) i(vload_cp) i(vload_vtoi) i(vload_pg)
"""
    vectors = ["v(vmid)", "v(vlow)", "v(filter)", "v(diode_cp)", "v(ibias_cp)",
               "i(vdd)", "i(vload_cp)", "i(vload_vtoi)", "i(vload_pg)"]
    data = ngspice.transient("bias_startup", circuit, STOP, STEP, vectors)
    time = data["time"]

    waves = {
        "ibias_cp": -data["i(vload_cp)"],
        "ibias_vtoi": -data["i(vload_vtoi)"],
        "ibias_pg": -data["i(vload_pg)"],
        "vmid": data["v(vmid)"],
        "vlow": data["v(vlow)"],
    }
    steady = PRESET_ON - 1e-6
    final = {name: value_at(time, wave, steady) for name, wave in waves.items()}
    startup = max(settle_time(time[time < PRESET_ON], wave[time < PRESET_ON], final[name], 0.0)
                  for name, wave in waves.items())

    window = time < PRESET_OFF
    preset = settle_time(time[window], data["v(filter)"][window], final["vmid"], PRESET_ON)

    restart_window = time >= ENABLE
    restart = max(settle_time(time[restart_window], wave[restart_window], final[name], ENABLE)
                  for name, wave in waves.items())

    across = value_at(time, data["v(diode_cp)"] - data["v(ibias_cp)"], steady)
    return {
        "ibias_cp_ua": final["ibias_cp"] * 1e6,
        "ibias_vtoi_ua": final["ibias_vtoi"] * 1e6,
        "ibias_pg_ua": final["ibias_pg"] * 1e6,
        "vmid_v": final["vmid"],
        "vlow_v": final["vlow"],
        "icp_r_v": across,
        "startup_us": startup * 1e6,
        "bias_ua": -value_at(time, data["i(vdd)"], steady) * 1e6,
        "preset_us": preset * 1e6,
        "restart_us": restart * 1e6,
    }


# ----------------------------------------------------------------------------
# Output compliance from 0.5 V to the supply
# ----------------------------------------------------------------------------

def compliance_run():
    vdd = ngspice.supply()
    circuit = f"""
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vout out 0 1
Vcp out ibias_cp 0
Vvtoi out ibias_vtoi 0
Vpg out ibias_pg 0
Xdut vdd 0 en ibias_cp ibias_vtoi ibias_pg vmid vlow bias
"""
    control = f"""dc Vout 0.5 {vdd} 0.01
wrdata bias_on.dat i(vcp) i(vvtoi) i(vpg) i(vdd)
alter Ven dc=0
dc Vout 0.5 {vdd} 0.01
wrdata bias_off.dat i(vcp) i(vvtoi) i(vpg) i(vdd)"""
    ngspice.run("bias_compliance", circuit, control)
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    enabled = ngspice.read_table(folder / "bias_on.dat")
    disabled = ngspice.read_table(folder / "bias_off.dat")

    worst = 0.0
    for name in ("i(vcp)", "i(vvtoi)", "i(vpg)"):
        current = enabled[name]
        worst = max(worst, 100 * (current.max() - current.min()) / np.abs(current).mean())
    leakage = max(np.abs(disabled[name]).max() for name in disabled if name.startswith("i("))
    return {"compliance_pct": worst, "off_ua": leakage * 1e6}


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = transient_run()
    figures.update(compliance_run())
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    ngspice.bench(main)
