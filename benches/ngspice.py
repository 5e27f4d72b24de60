# ----------------------------------------------------------------------------
# ngspice.py    deck runner for the signoff command benches
# ----------------------------------------------------------------------------

import fcntl
import hashlib
import os
import pathlib
import shutil
import subprocess
import sys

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

    netlist = pathlib.Path(env["SIGNOFF_NETLIST"])
    files = [pathlib.Path(env["SIGNOFF_HEADER"])] + ([STDCELLS] if stdcells else []) + [netlist] \
        + ([kit_cells(kit, folder)] if kit else []) + [ROOT / path for path in includes]
    lines = [f"* {name}"] + [f'.include "{path}"' for path in files]
    lines += [".options method=trap", circuit.strip(), ".control",
              "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              control.strip(), "quit", ".endc", ".end", ""]
    deck.write_text("\n".join(lines))

    key = fingerprint(circuit, control, netlist.read_text(),
                      [path.read_text() for path in files if path != netlist])
    with cached(key, folder, log) as entry:
        if entry.text is not None:
            READ_BACK.append(name)
            return entry.text
        before = listing(folder)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        text = result.stdout + result.stderr
        failed = [line for line in text.splitlines()
                  if line.lower().startswith(("error", "fatal"))
                  or "simulation(s) aborted" in line or "timestep too small" in line]
        if result.returncode != 0 or failed:
            raise SimulationError(f"{name}: ngspice failed, see {log}: "
                                  + (failed[0] if failed else f"exit {result.returncode}"))
        written = [path for path, stamp in listing(folder).items()
                   if before.get(path) != stamp and path not in (deck.name, log.name)]
        entry.keep(text, written)
        return text


# ----------------------------------------------------------------------------
# Run cache
# ----------------------------------------------------------------------------
# The model and loop benches fit the same block decks at each corner, and a
# planted fault in one cell leaves every deck that doesn't reach that cell as
# it was. A deck's results are therefore kept under a hash of all that it
# reads: its own text, the corner header, the kit cells and hand-written
# levels that it includes whole, and of the leaf netlists only the cells that
# its instances reach. A deck with the same hash, run later in the same
# build, reads back the first run's log and the files it wrote, and its log
# says so. Failed runs are not kept.

CACHE = ROOT / "build" / "runs"
READ_BACK = []                      # names of the decks read back in this bench


def read_back_note():
    if not READ_BACK:
        return "# run cache: every deck of this bench ran here"
    return (f"# run cache: {len(READ_BACK)} decks read back from an earlier run of the same "
            "deck in this build, so their CPU time is not counted here: " + " ".join(READ_BACK))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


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


def instances(text):
    """Subcircuit names of the instances in a netlist text."""
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX":
            names = [word for word in words[1:] if "=" not in word]
            if names:
                yield names[-1].lower()


def fingerprint(circuit, control, netlist, whole):
    """Hash of a deck: circuit and control text, the included files read
    whole, and the cells of the leaf netlist that the circuit reaches."""
    cells = subcircuits(netlist)
    others = {}
    for text in whole:
        others.update(subcircuits(text))
    reached, waiting = set(), list(instances(circuit))
    while waiting:
        name = waiting.pop()
        if name in reached:
            continue
        reached.add(name)
        waiting += instances("\n".join(cells.get(name, others.get(name, []))))
    digest = hashlib.sha256()
    for part in [*whole, circuit, control] + ["\n".join(cells[name])
                                             for name in sorted(reached & cells.keys())]:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def listing(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in folder.iterdir() if path.is_file()}


class cached:
    """Holds the key's lock while the deck runs, so that a second bench with
    the same deck waits and reads the result instead of running it again."""

    def __init__(self, key, folder, log):
        self.place, self.folder, self.log, self.text = CACHE / key, folder, log, None

    def __enter__(self):
        CACHE.mkdir(parents=True, exist_ok=True)
        self.lock = open(f"{self.place}.lock", "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        if (self.place / "log").is_file():
            for path in self.place.iterdir():
                if path.name != "log":
                    shutil.copyfile(path, self.folder / path.name)
            self.text = (self.place / "log").read_text()
            self.log.write_text(f"* read from the run cache {self.place.relative_to(ROOT)}: "
                                "the same deck, header and cells ran earlier in this build\n"
                                + self.text)
        return self

    def keep(self, text, written):
        partial = self.place.with_name(f"{self.place.name}.{os.getpid()}")
        partial.mkdir()
        for name in written:
            shutil.copyfile(self.folder / name, partial / name)
        (partial / "log").write_text(text)
        os.rename(partial, self.place)

    def __exit__(self, *failure):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()
        return False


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
# a deck takes only the cells that it names and the leaf netlists lack.

def kit_cells(names, folder):
    wanted = {name.lower() for name in names} \
        - subcircuits(pathlib.Path(environment()["SIGNOFF_NETLIST"]).read_text()).keys()
    found = subcircuits(STDCELLS.read_text())
    blocks = [line for name, block in found.items() if name in wanted for line in block]
    missing = wanted - found.keys()
    if missing:
        raise SimulationError("kit cells not found: " + " ".join(sorted(missing)))
    path = folder / "kit_cells.spice"
    path.write_text("* kit cells copied at run time\n" + "\n".join(blocks) + "\n")
    return path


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
