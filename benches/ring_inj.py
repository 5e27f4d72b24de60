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
START          = 13e-9              # first reference edge
EDGE           = 100e-12
CODE           = 64                 # pulse delay, mid-scale
MIN_CYCLES     = 4                  # reference cycles with injection on, at least
MAX_CYCLES     = 10
WINDOW         = 2                  # measured reference cycles at the end
SETTLED        = 0.5e-12            # clk0 drift from one reference cycle to the next
PROBED         = 6                  # clk0 edges compared, all inside one cycle
LOCK_LIMIT     = 5e-4               # relative frequency error that counts as locked
LOOP_PHASE     = 4                  # phase whose rising edge follows the pulse in the loop

# ngspice keeps one step limit for a whole transient. 6.25 ps moved the
# spacing by less than 0.01 degree against 10 ps and cost 40 % more CPU time.
STEP           = 10e-12

# band search and first vctrl, short runs at the coarse step
VMID           = 0.9
VLOW           = 0.7
VCTRL_LOW      = 0.5
VCTRL_HIGH     = 1.3
TUNE_TOLERANCE = 0.5e6
EARLY_FAST     = 4.5e-3             # short runs above the settled fine ring
TUNE_TRIES     = 4
FREE_STEP      = 25e-12
FREE_SETTLE    = 2e-9
FREE_STOP      = 4.5e-9

# vctrl on the settled ring, coarse step, then a check at the fine step
DETUNING_LIMIT = 2e-4               # free-running error allowed at injection
COARSE_AIM     = 1e-4
COARSE_SETTLED = 30e-9
COARSE_TRIES   = 4
FINE_SETTLED   = 33e-9
FINE_TRIES     = 2
READ           = 8e-9               # frequency read, ten ring periods
TAIL           = 10e-9              # wait after a vctrl step
RATIO_STOP     = 6e-9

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
# Every step runs in one ngspice session, so the models are read once and
# one set of mismatch draws serves the search, the trim and the injected run.
#
# The ring settles over some 30 ns after a start from its operating point,
# because the vtoi's gate lines follow its swing slowly (note "Ring read
# before its bias settled"), and it follows a vctrl step with a tail of some
# 5 ns. The coarse step also reads it about 0.2 % slower than the fine one,
# on the early and the settled ring alike. The short runs of the band search
# and the first vctrl therefore stand about EARLY_FAST above the settled ring
# at the fine step, and they are compared with the target raised by as much.
#
# The trim reads the ring after COARSE_SETTLED in one long coarse run and
# moves vctrl within it until the ring lies within COARSE_AIM of the target
# over the step ratio. The ratio comes from a short fine run against the same
# window of the coarse run, both from the same start and vctrl. The injected
# run then starts free at the fine step and reads the settled ring before the
# first pulse. A ring more than DETUNING_LIMIT off is trimmed again there, at
# most FINE_TRIES times, and otherwise fails the seed.
#
# The injected run stops at the first reference edge from MIN_CYCLES on at
# which clk0 has moved by less than SETTLED since the cycle before, so that
# the measured window holds the locked pattern.
#
# Every measure is placed where it can't fail, because ngspice.run treats a
# failed measure as a failed run. The settled reads count whole periods
# between rising crossings of p0 over n0, because half periods of unequal
# length bias a short read by some 0.05 %.

def frequency_since(moment, name, edge="cross"):
    periods = 2 if edge == "cross" else 1
    return f"""
  meas tran first when v(p0)=v(n0) {edge}=1 td={moment}
  meas tran second when v(p0)=v(n0) {edge}=2 td={moment}
  meas tran final when v(p0)=v(n0) {edge}=last
  let counted = floor((final - first) / (second - first) + 0.5)
  let {name} = counted / ({periods} * (final - first))"""


def free_run():
    return f"""
  tran {FREE_STEP:.4g} {FREE_STOP:.4g}{frequency_since(f"{FREE_SETTLE:.4g}", "frequency")}
  set measured = "$&frequency"
  destroy all
  let frequency = $measured
  echo "free band $&band vctrl $&vtest frequency $&frequency"
"""


def set_band(vdd):
    return "\n".join(
        f"  let level = {vdd:.4f} * (floor(band / {2 ** b}) - 2 * floor(band / {2 ** (b + 1)}))\n"
        f"  alter vband{b} dc = $&level" for b in range(5))


def keep(*names):
    """Values carried across a destroy, which drops the transient's vectors."""
    saved = "\n".join(f'  set kept_{name} = "$&{name}"' for name in names)
    restored = "\n".join(f"  let {name} = $kept_{name}" for name in names)
    return f"{saved}\n  destroy all\n{restored}"


def control(vdd):
    period = 1 / REFERENCE_HZ
    coarse_stop = COARSE_SETTLED + READ + COARSE_TRIES * (TAIL + READ) + period
    fine_stop = (FINE_SETTLED + READ + FINE_TRIES * (TAIL + READ) + 1e-9
                 + (MAX_CYCLES + 1) * period)
    vectors = " ".join(f"v(clk{k})" for k in range(8)) + " v(inj)"
    return f"""
let target = {TARGET_HZ:.6g}
let early = {TARGET_HZ * (1 + EARLY_FAST):.6g}

* band search as the logic runs it, keeping each band's frequency at {VMID} V
let mids = vector(32) * 0
let band = 16
let bit = 16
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
    if frequency <= early
      let band = band - bit
    end
    let bit = bit / 2
    if index < 4
      let band = band + bit
    end
  end
  if index = 5
    let low_band = band
    let low_free = frequency
    if frequency > early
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

* first vctrl, by secant on the short runs inside the control window
let ready = 0
let index = 0
while index < {TUNE_TRIES}
  let vtest = vctrl_last + (early - free_last) * (vctrl_last - vctrl_prior) / (free_last - free_prior)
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
  if abs(frequency - early) < {TUNE_TOLERANCE:.4g}
    let ready = 1
    break
  end
  let index = index + 1
end
echo "search $&band $&vctrl_last $&free_last"

if ready = 1
  let gain = (free_last - free_prior) / (vctrl_last - vctrl_prior)
  let vtest = vctrl_last
  echo "tuned $&band $&vtest $&free_last"

* fine against coarse step, same start and vctrl
  alter vctrl dc = $&vtest
  tran {STEP:.4g} {RATIO_STOP:.4g}{frequency_since(f"{FREE_SETTLE:.4g}", "fine_early", "rise")}
{keep("fine_early")}

* trim on the settled ring at the coarse step
  stop when time > {RATIO_STOP:.4g}
  tran {FREE_STEP:.4g} {coarse_stop:.6g}
  delete all{frequency_since(f"{FREE_SETTLE:.4g}", "coarse_early", "rise")}
  let ratio = fine_early / coarse_early
  let aim = target / ratio
  echo "ratio $&fine_early $&coarse_early $&ratio"
  let read_from = {COARSE_SETTLED:.4g}
  let read_to = read_from + {READ:.4g}
  let trims = 0
  while trims <= {COARSE_TRIES}
    stop when time > $&read_to
    resume
    delete all{frequency_since("$&read_from", "natural", "rise")}
    echo "coarse $&trims $&vtest $&natural"
    if abs(natural / aim - 1) < {COARSE_AIM:.4g}
      break
    end
    if trims = {COARSE_TRIES}
      break
    end
    let vtest = vtest + (aim - natural) / gain
    alter vctrl dc = $&vtest
    let read_from = read_to + {TAIL:.4g}
    let read_to = read_from + {READ:.4g}
    let trims = trims + 1
  end
  let coarse_natural = natural * ratio
{keep("vtest", "gain", "ratio", "trims", "coarse_natural")}
  echo "trimmed $&trims $&vtest $&coarse_natural"

* injected run, free on the settled ring at the fine step first
  let checked = 0
  if abs(coarse_natural / target - 1) < {DETUNING_LIMIT:.4g}
    save {vectors} v(p0) v(n0)
    alter vctrl dc = $&vtest
    let read_from = {FINE_SETTLED:.4g}
    let read_to = read_from + {READ:.4g}
    stop when time > $&read_to
    tran {STEP:.4g} {fine_stop:.6g}
    delete all
    let checks = 0
    while checks <= {FINE_TRIES}{frequency_since("$&read_from", "natural", "rise")}
      let detuning = natural / target - 1
      echo "fine $&checks $&vtest $&natural"
      if abs(detuning) < {DETUNING_LIMIT:.4g}
        let checked = 1
        break
      end
      if checks = {FINE_TRIES}
        break
      end
      let vtest = vtest + (target - natural) / (gain * ratio)
      alter vctrl dc = $&vtest
      let read_from = read_to + {TAIL:.4g}
      let read_to = read_from + {READ:.4g}
      stop when time > $&read_to
      resume
      delete all
      let checks = checks + 1
    end
  end
  if checked = 1
    let inject_at = {START:.4g} + {period:.4g} * (floor((read_to + 1e-9 - {START:.4g}) / {period:.4g}) + 1)
    alter vinjen dc = {vdd:.4f}
    echo "inject $&inject_at $&vtest $&natural"

* reference cycles until clk0 repeats from one to the next
    let cycle = 0
    while cycle < {MAX_CYCLES}
      let cycle = cycle + 1
      let moment = inject_at + cycle * {period:.4g} + {STEP:.4g}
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
end
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The pulse can hold either crossing of p0 and n0, and the row reads the two
# differently, because a pulse on clk0's own crossing moves the edge that
# every other phase is taken against. The loop's calibration at tt (code 83)
# puts the pulse an even number of half periods ahead of the crossing behind
# a rising tap0 edge, and the tap inverts, so in the loop the pulse meets the
# crossing behind clk4's rising edge. START makes every seed's first pulse
# catch that crossing, and a seed that catches the other one fails.

def echoed(text, word, size):
    """Fields of every line that the control script echoed under word."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [word]]
    return [[float(field) for field in fields] for fields in found if len(fields) == size]


def tuned(text):
    """Band, vctrl and readings of each step before injection."""
    tuning = echoed(text, "tuned", 3)
    if not tuning:
        search = echoed(text, "search", 3)
        raise ngspice.SimulationError(
            "no vctrl in the window gives the target: "
            + (" ".join(f"{value:g}" for value in search[-1]) if search else "no band found"))
    ratio, coarse, trimmed, fine = (echoed(text, word, size) for word, size in
                                    (("ratio", 3), ("coarse", 3), ("trimmed", 3), ("fine", 3)))
    if not (ratio and coarse and trimmed):
        raise ngspice.SimulationError("the trim at the coarse step left no reading")
    band, vctrl, free = tuning[-1]
    steps = dict(band=int(round(band)), vctrl=vctrl, free=free, ratio=ratio[-1][2],
                 coarse_trims=int(round(trimmed[-1][0])), settled=trimmed[-1][2])
    if abs(steps["settled"] / TARGET_HZ - 1) >= DETUNING_LIMIT:
        raise ngspice.SimulationError(
            f"band {steps['band']}: ring at {steps['settled'] / 1e6:.3f} MHz on the settled ring "
            f"after {steps['coarse_trims']} trims at the coarse step, "
            f"{(steps['settled'] / TARGET_HZ - 1) * 100:+.4f} % against {DETUNING_LIMIT * 100:g} %")
    if not fine:
        raise ngspice.SimulationError("the injected run left no reading before injection")
    steps.update(fine_trims=int(round(fine[-1][0])), vctrl_injected=fine[-1][1], natural=fine[-1][2])
    if abs(steps["natural"] / TARGET_HZ - 1) >= DETUNING_LIMIT:
        raise ngspice.SimulationError(
            f"band {steps['band']}: ring at {steps['natural'] / 1e6:.3f} MHz at the fine step "
            f"after {steps['fine_trims']} trims there, "
            f"{(steps['natural'] / TARGET_HZ - 1) * 100:+.4f} % against {DETUNING_LIMIT * 100:g} %")
    injected = echoed(text, "inject", 3)
    if not injected:
        raise ngspice.SimulationError("the injected run never turned injection on")
    steps["inject_at"] = injected[-1][0]
    return steps


def settled_window(data, vdd, inject_at):
    """Last WINDOW reference cycles of the run, and clk0's drift in the last one."""
    period = 1 / REFERENCE_HZ
    cycles = int(np.floor((data["time"][-1] - inject_at) / period + 1e-3))
    if cycles < WINDOW + 1:
        raise ngspice.SimulationError(f"the injected run ended after {cycles} reference cycles")
    end = inject_at + cycles * period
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
    print(f"cpu_s = {cpu:.1f}")
    steps = tuned(text)

    data = ngspice.read_table(pathlib.Path(ngspice.environment()["SIGNOFF_DIR"]) / "ring_inj.dat")
    cycles, window, drift = settled_window(data, vdd, steps["inject_at"])
    time = data["time"][window]
    edges = [measure.crossings(time, data[f"v(clk{k})"][window], vdd / 2) for k in range(8)]
    pulses = measure.crossings(time, data["v(inj)"][window], vdd / 2)
    locked = (edges[0].size - 1) / (edges[0][-1] - edges[0][0])
    spacing = measure.spacing_error_deg(edges)
    static, shift, quiet = measure.phase_parts(edges, pulses)
    pulsed = measure.pulsed_phase(edges, pulses)

    # tuning
    print(f"band_800 = {steps['band']}")
    print(f"vctrl_800 = {steps['vctrl']:.4f}")
    print(f"free_mhz = {steps['free'] / 1e6:.2f}")
    print(f"step_ratio = {steps['ratio']:.5f}")
    print(f"coarse_trims = {steps['coarse_trims']}")
    print(f"settled_mhz = {steps['settled'] / 1e6:.3f}")
    print(f"fine_trims = {steps['fine_trims']}")
    print(f"vctrl_injected = {steps['vctrl_injected']:.5f}")
    print(f"natural_mhz = {steps['natural'] / 1e6:.3f}")
    print(f"detuning_pct = {(steps['natural'] / TARGET_HZ - 1) * 100:.4f}")

    # injected run
    print(f"injected_cycles = {cycles}")
    print(f"drift_ps = {drift * 1e12:.3f}")
    print(f"locked_mhz = {locked / 1e6:.3f}")
    print(f"pulsed_phase = {pulsed}")
    print(f"spacing_error_deg = {spacing:.3f}")
    print(f"adjacent_error_deg = {measure.adjacent_error_deg(edges):.3f}")
    print(f"mean_error_deg = {measure.mean_error_deg(edges):.3f}")
    print(f"static_worst_ps = {np.max(np.abs(static)) * 1e12:.2f}")
    print(f"pulse_shift_worst_ps = {np.max(shift) * 1e12:.2f}")
    print(f"quiet_shift_worst_ps = {np.max(quiet) * 1e12:.2f}")
    # each phase's static offset against clk0 as its own figure, so that the
    # sign-off's summary over the seeds gives sigma per phase on the row's
    # own measure (the random share needs at most 2.7 ps)
    for k in range(1, 8):
        print(f"static_clk{k}_ps = {static[k] * 1e12:.2f}")
    print("phase  static_ps  pulse_shift_ps  quiet_shift_ps")
    for k in range(8):
        print(f"clk{k}   {static[k] * 1e12:9.2f}  {shift[k] * 1e12:14.2f}  {quiet[k] * 1e12:14.2f}")

    if abs(locked / TARGET_HZ - 1) > LOCK_LIMIT:
        sys.exit(f"ring_inj: not locked, ring at {locked / 1e6:.3f} MHz")
    if drift > 2 * SETTLED:
        sys.exit(f"ring_inj: injection not settled after {cycles} cycles, "
                 f"clk0 moved {drift * 1e12:.2f} ps in the last one")
    if pulsed != LOOP_PHASE:
        sys.exit(f"ring_inj: the pulse holds the crossing behind clk{pulsed}, "
                 f"where the loop holds the one behind clk{LOOP_PHASE}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        sys.exit(f"ring_inj: {failure}")
