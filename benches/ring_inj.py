# ----------------------------------------------------------------------------
# ring_inj.py    phase spacing of the injection-locked ring
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from circuit import PHASES, samplers   # noqa: E402
import ngspice                      # noqa: E402
from model import measure           # noqa: E402

REFERENCE_HZ   = 100e6
TARGET_HZ      = 800e6
START          = 16e-9              # first reference edge, after the free start
EDGE           = 100e-12
CODE           = 64                 # pulse delay, mid-scale
MIN_CYCLES     = 4                  # reference cycles with injection on, at least
MAX_CYCLES     = 10
WINDOW         = 2                  # measured reference cycles at the end
SETTLED        = 0.5e-12            # clk0 drift from one reference cycle to the next
PROBED         = 6                  # clk0 edges compared, all inside one cycle
LOCK_LIMIT     = 5e-4               # relative frequency error that counts as locked

# ngspice keeps one step limit for a whole transient. 6.25 ps moved the
# spacing by less than 0.01 degree against 10 ps and cost 40 % more CPU time.
STEP           = 10e-12

VMID           = 0.9
VLOW           = 0.7
VCTRL_LOW      = 0.5
VCTRL_HIGH     = 1.3
TUNE_TOLERANCE = 0.5e6
TUNE_TRIES     = 4
FREE_STEP      = 25e-12
FREE_SETTLE    = 2e-9
FREE_STOP      = 4.5e-9
TRIM_AT        = 15e-9              # end of the free start of the injected run
TRIM_SPAN      = 3.75e-9            # three periods measured before it

# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------
# Band bits, vctrl and inj_en are sources so that the control script can
# alter them between transients. Every transient then runs on the same
# netlist, which keeps one set of mismatch draws for the tuning and the
# injected run.

def circuit(vdd):
    code = " ".join(ngspice.bits(CODE, 7))
    bands = " ".join(f"band{b}" for b in (4, 3, 2, 1, 0))
    reference = (f"pulse(0 {vdd:.4f} {START:.4g} {EDGE:.4g} {EDGE:.4g} "
                 f"{0.5 / REFERENCE_HZ - EDGE:.4g} {1 / REFERENCE_HZ:.4g})")
    lines = [
        "* supplies and tuning sources",
        "vvdd   vdd     0  {vdd}",
        "vvddr  vddr    0  {vdd}",
        f"vctrl  vctrl   0  {VMID}",
        "vinjen inj_en  0  0",
        *(f"vband{b} band{b}  0  0" for b in (4, 3, 2, 1, 0)),
        "",
        "* reference",
        f"vref   refsource 0 {reference}",
        "rref   refsource ref 50",
        "xrefbuf ref 0 0 vdd vdd refb sky130_fd_sc_hd__clkbuf_4",
        "",
        "* bias, oscillator and pulse",
        "xbias  vdd 0 vdd ibias_cp ibias_vtoi ibias_pg vmid vlow bias",
        "xvtoi  vddr 0 vctrl ibias_vtoi vbp vbn vtoi",
        f"xring  vddr 0 vbp vbn {bands} inj p0 p1 p2 p3 n0 n1 n2 n3 ring",
        f"xpulse vdd 0 refb {code} inj_en inj pulse_gen",
        "",
        "* phase buffers in lag order",
        *(f"xbuf{k} vdd 0 {node} clk{k} tap{k} phase_buffer"
          for k, node in enumerate(PHASES)),
        "",
        "* divider on tap 0, held in reset",
        "xdiv   vdd 0 tap0 vdd 0 vdd div divider",
        "",
        "* divider-sized loads on the other taps",
    ]
    for k in range(1, 8):
        lines += [f"xtapn{k} 0 tap{k} 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
                  f"xtapp{k} vdd tap{k} vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15",
                  f"ctap{k} tap{k} 0 3f"]
    lines += ["", "* samplers", samplers(), "", f".ic v(p0)={vdd:.4f} v(n0)=0"]

    # KLU solves this deck of 2800 equations about a fifth faster
    lines += [".options klu"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Control script
# ----------------------------------------------------------------------------
# The band and vctrl search runs inside ngspice, so the models are read once.
# Every transient starts from its own operating point, because the ring's
# frequency follows a vctrl step with a tail of some 5 ns. The same tail
# makes a ring that starts from its operating point run about 0.14 % fast in
# its first few nanoseconds, and the ring runs about 0.2 % slower at the
# coarse step than at the fine one, so the short tuning runs only bring vctrl
# near the target. The injected run
# then starts free at the fine step, measures the settled frequency before
# TRIM_AT, corrects vctrl once and turns injection on before the first
# reference edge. It stops at the first reference edge from MIN_CYCLES on at
# which clk0 has moved by less than SETTLED since the cycle before, so that
# the measured window holds the locked pattern. The vctrl correction is
# small, and its own tail has died out by then.
#
# Every measure is placed where it can't fail, because ngspice.run treats a
# failed measure as a failed run. A run holds two crossings of p0 and n0
# after settling for any ring above 400 MHz, and the count of half periods
# between the first and the last crossing is rounded from the first one.

def frequency_since(moment, name):
    return f"""
  meas tran first when v(p0)=v(n0) cross=1 td={moment:.4g}
  meas tran second when v(p0)=v(n0) cross=2 td={moment:.4g}
  meas tran final when v(p0)=v(n0) cross=last
  let halves = floor((final - first) / (second - first) + 0.5)
  let {name} = halves / (2 * (final - first))"""


def free_run():
    return f"""
  tran {FREE_STEP:.4g} {FREE_STOP:.4g}{frequency_since(FREE_SETTLE, "frequency")}
  set measured = "$&frequency"
  destroy all
  let frequency = $measured
  echo "free band $&band vctrl $&vtest frequency $&frequency"
"""


def set_band(vdd):
    return "\n".join(
        f"  let level = {vdd:.4f} * (floor(band / {2 ** b}) - 2 * floor(band / {2 ** (b + 1)}))\n"
        f"  alter vband{b} dc = $&level" for b in range(5))


def control(vdd):
    period = 1 / REFERENCE_HZ
    stop = START + MAX_CYCLES * period
    vectors = " ".join(f"v(clk{k})" for k in range(8))
    return f"""
let target = {TARGET_HZ:.6g}

* band search, keeping each band's frequency at {VMID} V
let mids = vector(32) * 0
let band = 16
let stride = 8
let index = 0
while index < 6
  let vtest = {VMID}
  if index = 5
    let vtest = {VLOW}
  end
{set_band(vdd)}
  alter vctrl dc = $&vtest
{free_run()}
  if index < 5
    let mids[band] = frequency
  end
  if index < 4
    if frequency > target
      let band = band + stride
    else
      let band = band - stride
    end
    let stride = stride / 2
  end
  if index = 4
    if frequency > target
      let band = band + 1
    end
    if band > 31
      let band = 31
    end
  end
  if index = 5
    let low_band = band
    let low_free = frequency
    if frequency > target
      if band < 31
        let band = band + 1
      end
    end
  end
  let index = index + 1
end
{set_band(vdd)}

* first two points of the secant, from the search where it ran this band
let vctrl_prior = {VLOW}
let free_prior = low_free
if low_band <> band
  let vtest = vctrl_prior
  alter vctrl dc = $&vtest
{free_run()}
  let free_prior = frequency
end
let vctrl_last = {VMID}
let free_last = mids[band]
if free_last = 0
  let vtest = vctrl_last
  alter vctrl dc = $&vtest
{free_run()}
  let free_last = frequency
end

* vctrl for the target, by secant inside the control window
let ready = 0
let index = 0
while index < {TUNE_TRIES}
  let vtest = vctrl_last + (target - free_last) * (vctrl_last - vctrl_prior) / (free_last - free_prior)
  if vtest > {VCTRL_HIGH}
    let vtest = {VCTRL_HIGH}
  end
  if vtest < {VCTRL_LOW}
    let vtest = {VCTRL_LOW}
  end
  if vtest = vctrl_last
    break
  end
  alter vctrl dc = $&vtest
{free_run()}
  let vctrl_prior = vctrl_last
  let free_prior = free_last
  let vctrl_last = vtest
  let free_last = frequency
  if abs(frequency - target) < {TUNE_TOLERANCE:.4g}
    let ready = 1
    break
  end
  let index = index + 1
end
echo "search $&band $&vtest $&frequency"

if ready = 1
  let gain = (free_last - free_prior) / (vctrl_last - vctrl_prior)
  echo "tuned $&band $&vtest $&frequency"

* injected run, free until the trim
  save {vectors} v(p0) v(n0)
  stop when time > {TRIM_AT:.4g}
  tran {STEP:.4g} {stop:.6g}
  delete all{frequency_since(TRIM_AT - TRIM_SPAN, "natural")}
  let vtest = vtest + (target - natural) / gain
  alter vctrl dc = $&vtest
  alter vinjen dc = {vdd:.4f}
  echo "trim $&natural $&vtest"

* reference cycles until clk0 repeats from one to the next
  let cycle = 0
  while cycle < {MAX_CYCLES}
    let cycle = cycle + 1
    let moment = {START:.4g} + cycle * {period:.4g} + {STEP:.4g}
    stop when time > $&moment
    resume
    delete all
    if cycle > 1
      let drift = 0
      let edge = 0
      while edge < {PROBED}
        let edge = edge + 1
        let probe = moment - {period:.4g}
        meas tran late when v(clk0)={vdd / 2:.4f} rise=$&edge td=$&probe
        let probe = probe - {period:.4g}
        meas tran early when v(clk0)={vdd / 2:.4f} rise=$&edge td=$&probe
        let drift = max(drift, abs(late - early - {period:.4g}))
      end
      echo "cycle $&cycle drift $&drift"
      if cycle >= {MIN_CYCLES}
        if drift < {SETTLED:.4g}
          break
        end
      end
    end
  end
  wrdata ring_inj.dat {vectors}
end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tuned(text):
    lines = [line.split() for line in text.splitlines()]
    tuning = [fields for fields in lines if fields[:1] == ["tuned"] and len(fields) == 4]
    trims = [fields for fields in lines if fields[:1] == ["trim"] and len(fields) == 3]
    if not tuning:
        search = [" ".join(fields) for fields in lines if fields[:1] == ["search"]]
        raise ngspice.SimulationError(
            "no vctrl in the window gives the target: " + (search[-1] if search else "no band found"))
    if not trims:
        raise ngspice.SimulationError("the run at the injected step left no trim of vctrl")
    return (int(round(float(tuning[-1][1]))), float(tuning[-1][2]),
            float(trims[-1][1]), float(trims[-1][2]))


def settled_window(data, vdd):
    """Last WINDOW reference cycles of the run, and clk0's drift in the last one."""
    period = 1 / REFERENCE_HZ
    cycles = int(np.floor((data["time"][-1] - START) / period + 1e-3))
    if cycles < WINDOW + 1:
        raise ngspice.SimulationError(f"the injected run ended after {cycles} reference cycles")
    end = START + cycles * period
    edges = measure.crossings(data["time"], data["v(clk0)"], vdd / 2)
    late = edges[edges >= end - period][:PROBED]
    early = edges[edges >= end - 2 * period][:PROBED]
    if late.size < PROBED:
        raise ngspice.SimulationError(f"clk0 has {late.size} edges in the last reference cycle")
    drift = float(np.max(np.abs(late - early - period)))
    return cycles, (data["time"] >= end - WINDOW * period) & (data["time"] <= end), drift


def main():
    vdd = ngspice.supply()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = ngspice.run("ring_inj", circuit(vdd), control(vdd), kit=("sky130_fd_sc_hd__clkbuf_4",))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    band, vctrl, free, trimmed = tuned(text)

    data = ngspice.read_table(pathlib.Path(ngspice.environment()["SIGNOFF_DIR"]) / "ring_inj.dat")
    cycles, window, drift = settled_window(data, vdd)
    edges = [measure.crossings(data["time"][window], data[f"v(clk{k})"][window], vdd / 2)
             for k in range(8)]
    locked = (edges[0].size - 1) / (edges[0][-1] - edges[0][0])
    spacing = measure.spacing_error_deg(edges)

    print(f"band_800 = {band}")
    print(f"vctrl_800 = {vctrl:.4f}")
    print(f"free_mhz = {free / 1e6:.2f}")
    print(f"vctrl_injected = {trimmed:.4f}")
    print(f"injected_cycles = {cycles}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"locked_mhz = {locked / 1e6:.3f}")
    print(f"spacing_error_deg = {spacing:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    if abs(locked / TARGET_HZ - 1) > LOCK_LIMIT:
        sys.exit(f"ring_inj: not locked, ring at {locked / 1e6:.3f} MHz")
    if drift > 2 * SETTLED:
        sys.exit(f"ring_inj: injection not settled after {cycles} cycles, "
                 f"clk0 moved {drift * 1e12:.2f} ps in the last one")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        sys.exit(f"ring_inj: {failure}")
