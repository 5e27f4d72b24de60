# ----------------------------------------------------------------------------
# ngspice.py    deck runner for the signoff command benches
# ----------------------------------------------------------------------------

import concurrent.futures
import contextlib
import hashlib
import os
import pathlib
import subprocess
import sys
import tempfile
import threading

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get(
    "PDK", "sky130A") / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class SimulationError(RuntimeError):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff, unset: " + " ".join(missing))
    return {name: os.environ[name] for name in names}


def supply():
    return float(os.environ.get("SIGNOFF_VDD", "1.8"))


# ----------------------------------------------------------------------------
# One deck
# ----------------------------------------------------------------------------
# Every deck includes the corner header and the leaf netlists that signoff
# hands over. `includes` adds the hand-written levels above them.

def run(name, circuit, control, includes=(), stdcells=False, kit=()):
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    deck = folder / f"{name}.spice"
    log = folder / f"{name}.log"

    files = [pathlib.Path(env["SIGNOFF_HEADER"])] + ([STDCELLS] if stdcells else []) + [netlist()] \
        + ([kit_cells(kit, folder)] if kit else []) + [ROOT / path for path in includes]
    lines = [f"* {name}"] + [f'.include "{path}"' for path in files]
    lines += [".options method=trap", circuit.strip(), ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control.strip(), "quit", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))

    returncode, text, seconds = spawn(["ngspice", "-b", deck.name], folder)
    for meter in getattr(METERS, "active", ()):
        meter.seconds += seconds
    log.write_text(text)
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal"))
              or "simulation(s) aborted" in line or "timestep too small" in line]
    if returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed, see {log}: "
                              + (failed[0] if failed else f"exit {returncode}"))
    return text


# ----------------------------------------------------------------------------
# CPU of each deck
# ----------------------------------------------------------------------------
# Decks can run side by side from several threads, where marks of
# RUSAGE_CHILDREN would overlap. Each process is therefore reaped with
# wait4, whose usage is that child's own, and its user time goes to every
# meter open in the thread that started it. A child reaped this way still
# counts in RUSAGE_CHILDREN, so benches that read it keep their totals.

METERS = threading.local()


class Meter:
    def __init__(self):
        self.seconds = 0.0


@contextlib.contextmanager
def metered():
    """User time of every deck that this thread runs inside the block."""
    meter = Meter()
    active = getattr(METERS, "active", ())
    METERS.active = active + (meter,)
    try:
        yield meter
    finally:
        METERS.active = active


def side_by_side(tasks, jobs=1):
    """Independent decks, each (step, work) task in a thread of its own, at
    most jobs at once. Returns each task's result in the listed order and
    the ngspice user time summed by step. The first failure in that order
    is raised once every running deck has ended, and tasks still waiting
    when a failure is seen are dropped."""
    def timed(work):
        with metered() as meter:
            result = work()
        return result, meter.seconds

    with concurrent.futures.ThreadPoolExecutor(min(jobs, len(tasks))) as pool:
        futures = [pool.submit(timed, work) for _, work in tasks]
        concurrent.futures.wait(futures, return_when=concurrent.futures.FIRST_EXCEPTION)
        for future in futures:
            future.cancel()
    failed = [future.exception() for future in futures
              if not future.cancelled() and future.exception()]
    if failed:
        raise failed[0]
    results, spent = [], {}
    for (step, _), future in zip(tasks, futures):
        result, seconds = future.result()
        results.append(result)
        spent[step] = spent.get(step, 0.0) + seconds
    return results, spent


def spawn(command, folder):
    """Exit code, stdout followed by stderr, and the child's own user time."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text = out.read() + err.read()
    return process.returncode, text, usage.ru_utime


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------
# The extracted ring holds every finger as its own device, four times the
# devices of its schematic and about as much more simulation time. Fingers
# that share their gate, body, size and pair of channel nets are therefore
# merged into one device with m, carrying the mean junction area and
# perimeter on each net, so that the totals stay those of the extraction.
# MIM units with the same plates and size merge the same way. Every wire
# capacitor stays as extracted.
#
# A merged device also carries mult = m. The kit scales its mismatch draw by
# 1/sqrt(l w mult) and leaves mult out of the device itself, so without it
# the one draw of a merged device would stand for every finger at the width
# of one. m alone multiplies the current.

def netlist():
    """The leaf netlist that signoff hands over, parallel fingers merged,
    written into the run folder."""
    env = environment()
    path = pathlib.Path(env["SIGNOFF_DIR"]) / "cells_merged.spice"
    return publish(path, merged(pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()))


def publish(path, text):
    # A deck running beside may be reading the file, so it is written only
    # when its text changes, and then under a temporary name and renamed.
    try:
        if path.read_text() == text:
            return path
    except OSError:
        pass
    temporary = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def merged(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines, groups, order = [], {}, []
    for line in joined:
        words = line.split()
        single = words and words[0][0] in "xX" and "=" in line
        models = [w for w in words if w.lower().startswith("sky130_fd_pr__")]
        if not single or not models:
            if line.strip().lower().startswith(".ends"):
                lines += [merge(groups[key]) for key in order]
                groups, order = {}, []
            lines.append(line)
            continue
        model = models[0]
        nets = words[1:words.index(model)]
        values = dict(w.lower().split("=", 1) for w in words[words.index(model) + 1:] if "=" in w)
        if "fet" in model and len(nets) == 4:
            drain, gate, source, body = nets
            key = (model, gate, body, frozenset((drain, source)),
                   tuple(sorted((k, v) for k, v in values.items()
                                if k not in ("ad", "as", "pd", "ps", "m", "mult"))))
        elif "cap_mim" in model and len(nets) == 2:
            key = (model, *nets, tuple(sorted(values.items())))
        else:
            lines.append(line)
            continue
        if any(k in values for k in ("m", "mult")):
            lines.append(line)
            continue
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((words[0], model, nets, values))
    return "\n".join(lines) + "\n"


def merge(fingers):
    name, model, nets, values = fingers[0]
    count = len(fingers)
    if "fet" not in model:
        return " ".join([name, *nets, model] + [f"{k}={v}" for k, v in values.items()]
                        + [f"m={count}", f"mult={count}"])
    area, perimeter = {}, {}
    for _, _, (drain, _, source, _), finger in fingers:
        for net, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
            area[net] = area.get(net, 0.0) + float(finger.get(a, 0))
            perimeter[net] = perimeter.get(net, 0.0) + float(finger.get(p, 0))
    drain, gate, source, body = nets
    share = 2 if drain == source else 1
    rest = {k: v for k, v in values.items() if k not in ("ad", "as", "pd", "ps")}
    junction = dict(ad=area[drain] / count / share, pd=perimeter[drain] / count / share,
                    **{"as": area[source] / count / share, "ps": perimeter[source] / count / share})
    return " ".join([name, drain, gate, source, body, model]
                    + [f"{k}={v:.6g}" for k, v in junction.items()]
                    + [f"{k}={v}" for k, v in rest.items()] + [f"m={count}", f"mult={count}"])

def subcircuits(text):
    """Each subcircuit's lines as written, by its name in lower case."""
    found, name = {}, None
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt"):
            name = line.split()[1].lower()
            found[name] = []
        if name is not None:
            found[name].append(line)
            if word.startswith(".ends"):
                name = None
    return found


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def bits(value, width):
    return ["vdd" if (value >> bit) & 1 else "0" for bit in reversed(range(width))]


def pwl(edges, low, high, rise=100e-12):
    # edges: (time, level) pairs, level 0 or 1, each a ramp of rise
    points, level = [(0.0, low)], 0
    for moment, target in edges:
        if target == level:
            continue
        points.append((moment, high if level else low))
        points.append((moment + rise, high if target else low))
        level = target
    return "pwl(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in points) + ")"


# ----------------------------------------------------------------------------
# Kit standard cells
# ----------------------------------------------------------------------------
# The whole kit netlist costs about 20 s of subcircuit expansion a deck, so
# a deck takes only the cells that it names and the leaf netlists lack. Each
# set of cells has its own file, named by its text, because decks with
# different sets can run together.

def kit_cells(names, folder):
    wanted = {name.lower() for name in names} \
        - subcircuits(pathlib.Path(environment()["SIGNOFF_NETLIST"]).read_text()).keys()
    found = subcircuits(STDCELLS.read_text())
    blocks = [line for name, block in found.items() if name in wanted for line in block]
    missing = wanted - found.keys()
    if missing:
        raise SimulationError("kit cells not found: " + " ".join(sorted(missing)))
    text = "* kit cells copied at run time\n" + "\n".join(blocks) + "\n"
    digest = hashlib.sha1(text.encode()).hexdigest()[:10]
    return publish(folder / f"kit_cells_{digest}.spice", text)


# ----------------------------------------------------------------------------
# Transient with waveforms
# ----------------------------------------------------------------------------

def save(vectors):
    # Keeping only the written vectors cut a whole-clock transient's CPU time
    # by 11 %, with the same waveforms.
    return "save " + " ".join(vectors)


def transient(name, circuit, stop, step, vectors, includes=(), stdcells=False,
              start=0.0, initial="", kit=()):
    data = f"{name}.dat"
    control = (save(vectors) + f"\ntran {step:.4g} {stop:.6g} {start:.6g} {initial}\n"
               f"wrdata {data} " + " ".join(vectors))
    run(name, circuit, control, includes, stdcells, kit)
    return read_table(pathlib.Path(environment()["SIGNOFF_DIR"]) / data)


def raw_table(path):
    """Vectors of one ASCII raw file (ngspice's write): name -> array."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
        count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        numbers = np.array([float(v) for v in values], dtype=float)
    except (OSError, StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path}: missing or garbled raw file") from error
    if numbers.size != points * (count + 1):
        raise SimulationError(f"{path}: {numbers.size} values for {points} points")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: NaN or inf in the raw file")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.size == 0 or values.shape[1] != len(names):
        raise SimulationError(f"{path}: empty or garbled table")
    return {label: values[:, index] for index, label in enumerate(names)}


# ----------------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------------
# A failed simulation or an unreadable waveform ends the bench with a
# non-zero exit, so that signoff counts it as a failed run.

def bench(main):
    try:
        main()
    except (SimulationError, ValueError) as failure:
        sys.exit(f"{pathlib.Path(sys.argv[0]).stem}: {failure}")
