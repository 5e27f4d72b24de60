# ----------------------------------------------------------------------------
# ring_inj.py    phase spacing of the injection-locked ring
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import loop                         # noqa: E402
import ngspice                      # noqa: E402
from model import measure           # noqa: E402

REFERENCE_HZ   = 100e6
TARGET_HZ      = 800e6
START          = 2e-9               # first reference edge
EDGE           = 100e-12
CODE           = 64                 # pulse delay, mid-scale
CYCLES         = 20                 # reference cycles with injection on
WINDOW         = 8                  # measured reference cycles at the end
LOCK_LIMIT     = 5e-4               # relative frequency error that counts as locked

# ngspice keeps one step limit for a whole transient. 6.25 ps moved the
# spacing by less than 0.01 degree against 10 ps and cost 40 % more CPU time.
STEP           = 10e-12

VMID           = 0.9
VLOW           = 0.7
VCTRL_LOW      = 0.5
VCTRL_HIGH     = 1.3
TUNE_TOLERANCE = 2e6
TUNE_TRIES     = 3
TRIM_CYCLES    = (4, 6, 8, 10, 11)  # reference edges at which vctrl is trimmed
TRIM_PERIODS   = 3
QUIET          = 1.2e-9             # settling after a pulse before the trim edges
FREE_STEP      = 25e-12
FREE_STOP      = 9e-9
FREE_SETTLE    = 3.5e-9


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------
# Band bits, vctrl and inj_en are sources so that the control script can
# alter them between transients. Every transient then runs on the same
# netlist, which keeps one set of mismatch draws for the tuning and the
# injected run.

def circuit(vdd):
    code = " ".join(loop.bits(CODE, 7))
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
          for k, node in enumerate(loop.PHASES)),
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
    lines += ["", "* samplers", loop.samplers(), "", f".ic v(p0)={vdd:.4f} v(n0)=0"]

    # KLU solves this deck of 2800 equations about a fifth faster
    lines += [".options klu"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Control script
# ----------------------------------------------------------------------------
# The band and vctrl search runs inside ngspice, so the models are read once.
# Every measure is placed where it can't fail, because ngspice.run treats a
# failed measure as a failed run. The first two rising edges after the
# settling time exist for any ring above 370 MHz, and the cycle count
# between the first and the last edge is rounded from the first period.

def free_run(vdd):
    half = f"{vdd / 2:.4f}"
    return f"""
  tran {FREE_STEP:.4g} {FREE_STOP:.4g}
  meas tran first when v(p0)={half} rise=1 td={FREE_SETTLE:.4g}
  meas tran second when v(p0)={half} rise=2 td={FREE_SETTLE:.4g}
  meas tran final when v(p0)={half} rise=last
  let periods = floor((final - first) / (second - first) + 0.5)
  let frequency = periods / (final - first)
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
    half = f"{vdd / 2:.4f}"
    stop = START + CYCLES / REFERENCE_HZ
    vectors = " ".join(f"v(clk{k})" for k in range(8))
    trims = "".join(trim(half, START + cycle / REFERENCE_HZ, following)
                    for cycle, following in zip(TRIM_CYCLES, TRIM_CYCLES[1:] + (None,)))
    return f"""
let target = {TARGET_HZ:.6g}

* band search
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
{free_run(vdd)}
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
    if frequency > target
      if band < 31
        let band = band + 1
      end
    end
  end
  let index = index + 1
end
{set_band(vdd)}

* band edges
let vtest = {VCTRL_LOW}
alter vctrl dc = $&vtest
{free_run(vdd)}
let vctrl_low = vtest
let free_low = frequency
let vtest = {VCTRL_HIGH}
alter vctrl dc = $&vtest
{free_run(vdd)}
let vctrl_high = vtest
let free_high = frequency
echo "edges $&band $&free_low $&free_high"

let ready = 0
if free_low <= target
  if free_high >= target
    let ready = 1
  end
end

* vctrl for the target
if ready = 1
  let index = 0
  while index < {TUNE_TRIES}
    let vtest = vctrl_low + (target - free_low) * (vctrl_high - vctrl_low) / (free_high - free_low)
    alter vctrl dc = $&vtest
{free_run(vdd)}
    if abs(frequency - target) < {TUNE_TOLERANCE:.4g}
      break
    end
    if frequency < target
      let vctrl_low = vtest
      let free_low = frequency
    else
      let vctrl_high = vtest
      let free_high = frequency
    end
    let index = index + 1
  end
  let gain = (free_high - free_low) / (vctrl_high - vctrl_low)
  echo "tuned $&band $&vtest $&frequency"

* injected run, vctrl trimmed in place
  alter vinjen dc = {vdd:.4f}
  save {vectors} v(inj)
  stop when time > {START + TRIM_CYCLES[0] / REFERENCE_HZ:.6g}
  tran {STEP:.4g} {stop:.6g}
{trims}
  wrdata ring_inj.dat {vectors}
end
"""


def trim(half, moment, following):
    # The ring runs free between pulses, so the period there is its natural
    # one under injection. The pulse is found again at every trim because its
    # delay depends on the corner.
    resume = (f"  stop when time > {START + following / REFERENCE_HZ:.6g}\n"
              if following is not None else "")
    return f"""
  meas tran pulse when v(inj)={half} rise=1 td={moment - 1 / REFERENCE_HZ:.6g}
  let quiet = pulse + {QUIET:.4g}
  meas tran first when v(clk0)={half} rise=1 td=$&quiet
  meas tran last when v(clk0)={half} rise={TRIM_PERIODS + 1} td=$&quiet
  let natural = {TRIM_PERIODS} / (last - first)
  let vtest = vtest + (target - natural) / gain
  alter vctrl dc = $&vtest
  echo "trim $&natural $&vtest"
  delete all
{resume}  resume
"""


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def tuned(text):
    trims = [float(line.split()[2]) for line in text.splitlines() if line.startswith("trim ")]
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["tuned"] and len(fields) == 4:
            return (int(round(float(fields[1]))), float(fields[2]), float(fields[3]),
                    trims[-1] if trims else None)
    edges = [line for line in text.splitlines() if line.startswith("edges ")]
    raise ngspice.SimulationError(
        "no vctrl in the window gives the target: " + (edges[-1] if edges else "no band found"))


def main():
    vdd = ngspice.supply()
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = ngspice.run("ring_inj", circuit(vdd), control(vdd), kit=("sky130_fd_sc_hd__clkbuf_4",))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    band, vctrl, free, trimmed = tuned(text)
    if trimmed is None:
        raise ngspice.SimulationError("the injected run left no trim of vctrl")

    data = ngspice.read_table(pathlib.Path(ngspice.environment()["SIGNOFF_DIR"]) / "ring_inj.dat")
    window = data["time"] >= START + (CYCLES - WINDOW) / REFERENCE_HZ
    edges = [measure.crossings(data["time"][window], data[f"v(clk{k})"][window], vdd / 2)
             for k in range(8)]
    locked = (edges[0].size - 1) / (edges[0][-1] - edges[0][0])
    spacing = measure.spacing_error_deg(edges)

    print(f"band_800 = {band}")
    print(f"vctrl_800 = {vctrl:.4f}")
    print(f"free_mhz = {free / 1e6:.2f}")
    print(f"vctrl_injected = {trimmed:.4f}")
    print(f"locked_mhz = {locked / 1e6:.3f}")
    print(f"spacing_error_deg = {spacing:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    if abs(locked / TARGET_HZ - 1) > LOCK_LIMIT:
        sys.exit(f"ring_inj: not locked, ring at {locked / 1e6:.3f} MHz")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        sys.exit(f"ring_inj: {failure}")
