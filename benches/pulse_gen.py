# ----------------------------------------------------------------------------
# pulse_gen.py    delay trim sweep and code-step check of pulse_gen
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

import numpy as np

import ngspice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

VDD = ngspice.supply()
HALF = VDD / 2
CODES = 128
PERIOD = 10e-9
STEP_FROM, STEP_TO = 64, 63
KIT = ("sky130_fd_sc_hd__clkbuf_4",)

# Codes simulated in the sweep. The delay is measured at both ends of the
# range, at the carries of the two upper bits and at the first step above
# each of them, which is where the full sweep at tt finds its largest and
# smallest steps. The step figures cover only these pairs.
SWEEP = (0, 1, 31, 32, 62, 63, 64, 65, 95, 96, 126, 127)

# ----------------------------------------------------------------------------
# Block under test
# ----------------------------------------------------------------------------
# The injection switch of the ring is stood in for by a kit device of the
# ring's kind and width (MI0 of cells/ring.sch, low-threshold, 3/0.15) with
# its channel held at mid-supply, as it sits across stage 0 of a running ring.
# The bench is handed the pulse_gen netlist alone, so the switch is copied
# here and must follow MI0.

FIXTURE = """
vdd      vdd     0  {vdd}
vpg      vpg     0  {vdd}
vss      vss     0  0
vhalf    vhalf   0  {half}

rsource  src0    src  50
xrefbuf  src vss vss vdd vdd ref sky130_fd_sc_hd__clkbuf_4

xdut     vpg vss ref code6 code5 code4 code3 code2 code1 code0 enable inj pulse_gen
venable  enable  0  {vdd}

xswitch  vhalf inj vhalf vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0
cwire    inj     0  10f
"""


def fixture(source, codes):
    text = FIXTURE.format(vdd="{vdd}", half=f"{HALF:.4f}")
    return "\n".join([text, f"vsource src0 0 {source}"] + codes)


def edge(start):
    return f"pulse(0 {VDD:.4f} {start:.4g} 100p 100p 4.9n {PERIOD:.4g})"


# ----------------------------------------------------------------------------
# Delay at the sampled codes
# ----------------------------------------------------------------------------
# One transient of a single reference edge per code, all in one process.
# Every code starts from the operating point with ref low, which is the state
# that the line returns to before each edge.

def sweep():
    codes = [f"vcode{bit} code{bit} 0 0" for bit in range(7)]
    tables = "\n".join(
        f"compose level{bit} values " + " ".join(
            f"{VDD * ((code >> bit) & 1):.4f}" for code in SWEEP)
        for bit in range(7))
    tables += "\ncompose sampled values " + " ".join(str(code) for code in SWEEP)
    alters = "\n".join(f"  let level = level{bit}[index]\n  alter vcode{bit} dc = $&level"
                       for bit in range(7))
    control = f"""
option noinit
save v(ref) v(inj)
{tables}
let index = 0
while index < {len(SWEEP)}
{alters}
  tran 5p 4.3n
  meas tran reference when v(ref)={HALF:.4f} rise=1
  meas tran rising when v(inj)={HALF:.4f} rise=1
  meas tran falling when v(inj)={HALF:.4f} fall=1
  let code = sampled[index]
  echo "code $&code $&reference $&rising $&falling"
  destroy all
  let index = index + 1
end
"""
    text = ngspice.run("pulse_gen_sweep", fixture(edge(0.3e-9), codes), control, kit=KIT)

    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "code":
            rows[int(float(fields[1]))] = [float(value) for value in fields[2:]]
    if sorted(rows) != list(SWEEP):
        raise ngspice.SimulationError(f"sweep returned {len(rows)} of {len(SWEEP)} codes")

    table = {code: np.array(values) for code, values in rows.items()}
    centre = {code: (row[1] + row[2]) / 2 - row[0] for code, row in table.items()}
    width = {code: row[2] - row[1] for code, row in table.items()}
    return centre, width


def steps(centre):
    return np.array([centre[code + 1] - centre[code] for code in SWEEP if code + 1 in centre])


# ----------------------------------------------------------------------------
# Code step after a reference edge
# ----------------------------------------------------------------------------
# The code moves from 64 to 63 right after the second edge and back after the
# fourth, each time while that edge is still in the line. Bits are skewed by
# 60 ps each so that the latches see every intermediate code that a real bus
# would show.

def step_sources(first, second, start, back):
    sources = []
    for bit in range(7):
        before = VDD * ((first >> bit) & 1)
        after = VDD * ((second >> bit) & 1)
        skew = 60e-12 * bit
        points = [(0, before), (start + skew, before), (start + skew + 100e-12, after),
                  (back + skew, after), (back + skew + 100e-12, before)]
        pwl = " ".join(f"{time:.4g} {level:.4f}" for time, level in points)
        sources.append(f"vcode{bit} code{bit} 0 pwl({pwl})")
    return sources


def crossings(time, signal, level, rising):
    return measure.crossings(time, signal, level, "rise" if rising else "fall")


def code_step(centre):
    edges = 5
    start = 0.5e-9
    change, back = start + PERIOD + 0.3e-9, start + 3 * PERIOD + 0.3e-9
    sources = step_sources(STEP_FROM, STEP_TO, change, back)
    wave = ngspice.transient("pulse_gen_step", fixture(edge(start), sources),
                             start + (edges - 0.4) * PERIOD, 5e-12,
                             ["v(ref)", "v(inj)", "i(vpg)"], kit=KIT)
    time, ref, inj = wave["time"], wave["v(ref)"], wave["v(inj)"]

    references = crossings(time, ref, HALF, True)
    rising = crossings(time, inj, HALF, True)
    falling = crossings(time, inj, HALF, False)
    if len(references) != edges:
        raise ngspice.SimulationError(f"step run saw {len(references)} reference edges")

    window = (time >= references[0]) & (time < references[1])
    current = -np.trapezoid(wave["i(vpg)"][window], time[window]) / (references[1] - references[0])

    low, high = sorted((centre[STEP_FROM], centre[STEP_TO]))
    margin = abs(centre[STEP_FROM] - centre[STEP_TO]) / 2
    peaks = [inj[(time >= up) & (time <= down)].max() for up, down in zip(rising, falling)]
    ok = len(rising) == edges and len(falling) == edges
    if ok:
        offsets = (rising + falling) / 2 - references
        ok = bool(np.all((offsets > low - margin) & (offsets < high + margin)))
    return int(ok), current, min(peaks) if peaks else 0.0


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    centre, width = sweep()
    step = steps(centre)
    ok, current, peak = code_step(centre)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started

    figures = [
        ("delay_min_ns", centre[0] * 1e9),
        ("delay_max_ns", centre[CODES - 1] * 1e9),
        ("range_ns",     (centre[CODES - 1] - centre[0]) * 1e9),
        ("lsb_max_ps",   step.max() * 1e12),
        ("lsb_min_ps",   step.min() * 1e12),
        ("width_ps",     width[64] * 1e12),
        ("swing_pct",    100 * peak / VDD),
        ("pg_ua",        current * 1e6),
        ("code_step_ok", ok),
        ("cpu_s",        cpu),
    ]
    for name, value in figures:
        print(f"{name:<13}= {value:.4g}")


if __name__ == "__main__":
    ngspice.bench(main)
