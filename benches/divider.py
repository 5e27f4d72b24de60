# ----------------------------------------------------------------------------
# divider.py    testbench of the divide-by-N clock divider
# ----------------------------------------------------------------------------

import pathlib
import resource
import sys

import numpy as np

import ngspice

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import measure  # noqa: E402

# ----------------------------------------------------------------------------
# Stimulus and loads
# ----------------------------------------------------------------------------
# Each case is its own divider with its own clock chain, so that one deck
# holds every case and the corner header is loaded once.

EDGE = 100e-12
SOURCE_OHM = 50
HOLD_CYCLES = 6
LOCAL_STEP = 10e-12
RELEASE_PHASES = 8
FINE_PHASES = 4
REFINE_LEVELS = 2
WINDOW_PHASES = 8
WINDOW_STEP = 25e-12
WINDOW_BEFORE = 170e-12
EDGE_PHASES = 6
EDGE_STEP = 5e-12
KIT = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1")


def period(frequency_mhz):
    return 1e-6 / frequency_mhz


def case(tag, frequency_mhz, modulus, release):
    vdd = ngspice.supply()
    clock = period(frequency_mhz)
    nsel = modulus - 6
    nsel1 = vdd if nsel & 2 else 0
    nsel0 = vdd if nsel & 1 else 0
    return f"""
Vclock_{tag} source_{tag} 0 PULSE(0 {vdd} 0.3n {EDGE} {EDGE} {clock / 2 - EDGE:.6g} {clock:.6g})
Rclock_{tag} source_{tag} gate_{tag} {SOURCE_OHM}
Xtap_{tag} gate_{tag} 0 0 vdd_bench vdd_bench clk_{tag} sky130_fd_sc_hd__inv_2
Vreset_{tag} reset_source_{tag} 0 PWL(0 {vdd} {release:.6g} {vdd} {release + EDGE:.6g} 0)
Rreset_{tag} reset_source_{tag} reset_gate_{tag} {SOURCE_OHM}
Xlogic_{tag} reset_gate_{tag} 0 0 vdd_bench vdd_bench rst_{tag} sky130_fd_sc_hd__buf_2
Vdd_{tag} vdd_{tag} 0 {vdd}
Vnsel1_{tag} nsel1_{tag} 0 {nsel1}
Vnsel0_{tag} nsel0_{tag} 0 {nsel0}
Xdut_{tag} vdd_{tag} 0 clk_{tag} nsel1_{tag} nsel0_{tag} rst_{tag} div_{tag} divider
Xpfd_{tag} div_{tag} vdd_bench vdd_bench 0 0 vdd_bench vdd_bench pfd_q_{tag} sky130_fd_sc_hd__dfrtp_1
"""


def simulate(name, cases, stop):
    vdd = ngspice.supply()
    circuit = f"Vdd_bench vdd_bench 0 {vdd}\n" + "".join(case(*item) for item in cases)
    vectors = []
    for tag, *_ in cases:
        vectors += [f"v(clk_{tag})", f"v(rst_{tag})", f"v(div_{tag})", f"i(vdd_{tag})"]
    circuit += ".save " + " ".join(vectors) + "\n"
    return ngspice.transient(name, circuit, stop, LOCAL_STEP, vectors, kit=KIT)


# ----------------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------------

def crossings(time, wave, level, rising=True):
    return measure.crossings(time, wave, level, "rise" if rising else "fall")


def edges(data, tag, signal, rising=True):
    return crossings(data["time"], data[f"v({signal}_{tag})"], ngspice.supply() / 2, rising)


def clean_pulses(data, tag, start):
    """True when every div pulse after start swings rail to rail."""
    vdd = ngspice.supply()
    time = data["time"]
    wave = data[f"v(div_{tag})"]
    rise = edges(data, tag, "div", True)
    fall = edges(data, tag, "div", False)
    rise = rise[rise > start]
    for edge in rise[:-1]:
        after = fall[fall > edge]
        if after.size == 0:
            return False
        window = (time >= edge) & (time <= after[0])
        if wave[window].max() < 0.9 * vdd:
            return False
    for edge in fall[fall > start][:-1]:
        after = rise[rise > edge]
        if after.size == 0:
            break
        window = (time >= edge) & (time <= after[0])
        if wave[window].min() > 0.1 * vdd:
            return False
    return True


def counts(data, tag, start):
    """Clock rising edges between successive div rising edges after start."""
    clock = edges(data, tag, "clk")
    divided = edges(data, tag, "div")
    divided = divided[divided > start]
    return np.array([np.count_nonzero((clock > first) & (clock <= second))
                     for first, second in zip(divided[:-1], divided[1:])])


def delay(data, tag, start):
    clock = edges(data, tag, "clk")
    divided = edges(data, tag, "div")
    divided = divided[divided > start]
    lags = [edge - clock[clock < edge][-1] for edge in divided]
    return np.array(lags)


def supply_current(data, tag, start):
    divided = edges(data, tag, "div")
    divided = divided[divided > start]
    window = (data["time"] >= divided[0]) & (data["time"] <= divided[-1])
    current = -data[f"i(vdd_{tag})"]
    return np.trapezoid(current[window], data["time"][window]) / (divided[-1] - divided[0])


# ----------------------------------------------------------------------------
# Modulus, speed and current
# ----------------------------------------------------------------------------

def modulus_run():
    release = HOLD_CYCLES * period(800)
    cycles = 6
    cases = [("n6", 800, 6, release), ("n7", 800, 7, release), ("n8", 800, 8, release),
             ("f1000", 1000, 8, release), ("f1200", 1200, 8, release)]
    stop = release + (cycles + 2) * 8 * period(800)
    data = simulate("divider_modulus", cases, stop)
    settle = release + 1.5 * 8 * period(800)
    figures = {}

    for tag, frequency, modulus, _ in cases:
        count = counts(data, tag, settle)
        if count.size < 4:
            raise ngspice.SimulationError(f"{tag}: only {count.size} div periods")
        correct = bool(np.all(count == modulus)) and clean_pulses(data, tag, settle)
        figures[tag] = (count.mean(), correct)

    lags = delay(data, "n8", settle)
    return {
        "n6_ratio": figures["n6"][0],
        "n7_ratio": figures["n7"][0],
        "n8_ratio": figures["n8"][0],
        "t_div_ps": lags.mean() * 1e12,
        "t_div_spread_ps": (lags.max() - lags.min()) * 1e12,
        "fmax_ok_mhz": max([0] + [frequency for tag, frequency in
                                  (("n8", 800), ("f1000", 1000), ("f1200", 1200))
                                  if figures[tag][1]]),
        "divider_ua": supply_current(data, "n8", settle) * 1e6,
    }


# ----------------------------------------------------------------------------
# Reset release against the clock phase
# ----------------------------------------------------------------------------
# The first div edge nominally follows the second clock edge after release.
# One edge more or less is accepted, because rst is asynchronous to clk and
# the first flop may sample it one cycle late, or early when the release comes
# inside the clock buffer delay after a clk edge at the pin.

def release_run(name, offsets):
    clock = period(800)
    base = HOLD_CYCLES * clock
    cases = [(f"r{index}", 800, 8, base + offset) for index, offset in enumerate(offsets)]
    stop = base + 6 * clock + 2 * 8 * clock
    data = simulate(name, cases, stop)
    results = []

    for tag, _, modulus, _ in cases:
        released = edges(data, tag, "rst", False)[-1]
        clock_edges = edges(data, tag, "clk")
        phase = released - clock_edges[clock_edges < released][-1]
        divided = edges(data, tag, "div")
        held = divided[(divided > 4 * clock) & (divided < released)]
        after = divided[divided > released]
        if held.size or after.size < 2:
            results.append((phase, None, False))
            continue
        first = np.count_nonzero((clock_edges > released) & (clock_edges < after[0]))
        following = counts(data, tag, released)
        good = (abs(first - 2) <= 1 and bool(np.all(following == modulus))
                and clean_pulses(data, tag, released))
        results.append((phase, first, good))
    return results


def boundary(offsets, results):
    """Neighbouring offsets whose first counts differ, with those counts."""
    for index in range(len(offsets) - 1):
        pair = (results[index][1], results[index + 1][1])
        if None not in pair and pair[0] != pair[1]:
            return offsets[index], offsets[index + 1], pair
    return None


def release_check():
    clock = period(800)
    offsets = [clock * index / RELEASE_PHASES for index in range(RELEASE_PHASES)]
    results = release_run("divider_release", offsets)

    # A release caught one edge early or late lies in a window only a few
    # tens of ps wide around a clk edge, which the coarse phases can miss.
    # That window is swept from the measured clock phase, densely at the edge
    # if needed, and then its boundary, the sampling instant of the first
    # flop, is closed in on.
    lag = results[0][0] - offsets[0]
    sweeps = (("window", clock - WINDOW_BEFORE + np.arange(WINDOW_PHASES) * WINDOW_STEP),
              ("edge", clock + np.arange(-EDGE_PHASES, EDGE_PHASES + 1) * EDGE_STEP))
    bracket = None
    for label, targets in sweeps:
        shift = -((targets[0] - lag) // clock) * clock
        offsets = [float(target - lag + shift) for target in targets]
        sweep = release_run(f"divider_release_{label}", offsets)
        results += sweep
        bracket = boundary(offsets, sweep)
        if bracket is not None:
            break

    for level in range(REFINE_LEVELS):
        if bracket is None:
            break
        low, high, (early, late) = bracket
        steps = list(np.linspace(low, high, FINE_PHASES + 2)[1:-1])
        refined = release_run(f"divider_release_fine{level + 1}", steps)
        results += refined
        bracket = boundary([low] + steps + [high],
                           [(None, early, True)] + refined + [(None, late, True)])

    return all(good for _, _, good in results), results


def main():
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    figures = modulus_run()
    release_ok, results = release_check()
    figures["release_ok"] = int(release_ok)
    figures["release_cases"] = len(results)
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started

    for phase, first, good in sorted(results, key=lambda result: result[0]):
        print(f"release at {phase * 1e12:7.1f} ps after clk: first count {first}, "
              f"{'clean' if good else 'FAILED'}", file=sys.stderr)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    ngspice.bench(main)
