# ----------------------------------------------------------------------------
# mismatch.py    mismatch of merged fingers against separate devices
# ----------------------------------------------------------------------------

import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import ngspice      # noqa: E402

KIT     = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
LIBRARY = KIT / "libs.tech/combined/sky130.lib.spice"
DRAWS   = 300
SEED    = 1
BIAS    = 0.9                 # gate and drain, as in the seeds' stages
WIDTH   = 0.8                 # the ring's five-finger devices
LIMIT   = 0.2                 # relative difference in Id sigma/mean
CURRENT = 0.05                # relative difference in mean Id, three standard errors
MODEL   = "sky130_fd_pr__nfet_01v8"
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set ngbehavior=hsa")

# Five separate fingers are the reference, as the extraction writes them.
# One device of the same total width is printed beside them but is no
# reference, because the kit's nfet scales the threshold draw of narrow and
# small devices up beyond 1/sqrt(l w mult), by about 1.7 times at 0.8/0.15
# against 4/0.15.

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def typical_library():
    """The kit's tt section with its mismatch switch on, paths made absolute."""
    lines, inside = [], False
    for line in LIBRARY.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", "tt"]:
            inside = True
            continue
        if words[:2] == [".endl", "tt"]:
            break
        if not inside or not words:
            continue
        if words[0] == ".include":
            line = f".include {LIBRARY.parent / words[1]}"
        lines.append(line.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"))
    if not any("MC_MM_SWITCH=1" in line for line in lines):
        raise ngspice.SimulationError(f"{LIBRARY}: no tt section with MC_MM_SWITCH")
    return lines


def fingers(name, width, count):
    devices = [f"X{k} d g 0 0 {MODEL} ad=0.2 pd=1.4 as=0.2 ps=1.4 w={width:g} l=0.15"
               for k in range(count)]
    return "\n".join([f".subckt {name} d g", *devices, ".ends"])


def without_mult(text):
    return "\n".join(" ".join(word for word in line.split() if not word.startswith("mult="))
                     for line in text.splitlines())


def subcircuits():
    """Five separate fingers, the same merged with and without mult, and one
    device of their total width."""
    separate = fingers("fingers", WIDTH, 5)
    merged = ngspice.merged(separate).replace("fingers", "merged")
    return {"fingers": separate, "merged": merged,
            "m_only": without_mult(merged).replace("merged", "m_only"),
            "single": fingers("single", 5 * WIDTH, 1)}


def deck(blocks):
    lines = ["* merged fingers against separate devices", *typical_library(),
             f".option seed={SEED}", *blocks.values(), f"vg g 0 {BIAS}"]
    for name in blocks:
        for draw in range(DRAWS):
            lines += [f"v{name}_{draw} d{name}_{draw} 0 {BIAS}",
                      f"x{name}_{draw} d{name}_{draw} g {name}"]
    lines += [".control", "op", "set filetype=ascii",
              "write mismatch.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def operating_point(path):
    """The operating point's value of every vector, by its name."""
    return {name.lower(): float(values[0]) for name, values in ngspice.raw_table(path).items()}


def spread(point, name):
    current = -np.array([point[f"i(v{name}_{draw})"] for draw in range(DRAWS)])
    return float(current.mean()), float(current.std(ddof=1) / current.mean())


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/mismatch")
    folder.mkdir(parents=True, exist_ok=True)
    blocks = subcircuits()
    (folder / "mismatch.spice").write_text(deck(blocks))

    # the same start-up settings as the signoff command's decks
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    (folder / "mismatch.raw").unlink(missing_ok=True)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "mismatch.spice"], cwd=folder,
                            capture_output=True, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve())))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    text = result.stdout + result.stderr
    (folder / "mismatch.log").write_text(text)
    failed = any(line.lower().startswith(("error", "fatal")) for line in text.splitlines())
    if result.returncode != 0 or failed or not (folder / "mismatch.raw").exists():
        raise ngspice.SimulationError(f"ngspice failed, see {folder / 'mismatch.log'}")
    point = operating_point(folder / "mismatch.raw")

    # per device kind
    figures = {name: spread(point, name) for name in blocks}
    print(f"{'device':<16} {'Id mean (uA)':>12} {'Id sigma/mean (%)':>18}")
    for name, (mean, relative) in figures.items():
        print(f"{name:<16} {mean * 1e6:>12.2f} {relative * 100:>18.2f}")
    print(f"draws = {DRAWS}")
    print(f"cpu_s = {cpu:.1f}")

    # checks
    failures = []
    merged, separate = figures["merged"], figures["fingers"]
    if not separate[1] > 0.01:
        sys.exit(f"mismatch: five fingers scatter by {separate[1]:.2%}, so no mismatch was drawn")
    if abs(merged[0] / separate[0] - 1) > CURRENT:
        failures.append(f"merged Id mean {merged[0] * 1e6:.2f} uA against "
                        f"{separate[0] * 1e6:.2f} uA for five fingers")
    if abs(merged[1] / separate[1] - 1) > LIMIT:
        failures.append(f"merged sigma/mean {merged[1]:.2%} against "
                        f"{separate[1]:.2%} for five fingers")
    if "mult=5" not in blocks["merged"]:
        failures.append("the merged device carries no mult=5")
    if failures:
        sys.exit("mismatch: " + "; ".join(failures))


if __name__ == "__main__":
    ngspice.bench(main)
