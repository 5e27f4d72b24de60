#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# injection_sweep.py    pulse width and injection switch sweep
# ----------------------------------------------------------------------------

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/injclock.toml"
BUILD  = ROOT / "build"

# Point name, then the node that ends the pulse, the length of Rw (um) and
# the switch width (um). late_n is the drawn three-inverter path. node_w
# takes the pulse's end straight from the RC node, which drops two gate
# delays and gives the short pulses.
POINTS = {
    "late3_w3":   ("late_n", 3.0, 3.0),
    "node3_w3":   ("node_w", 3.0, 3.0),
    "late3_w6":   ("late_n", 3.0, 6.0),
    "node3_w6":   ("node_w", 3.0, 6.0),
    "node4_w6":   ("node_w", 4.5, 6.0),
    "late3_w45":  ("late_n", 3.0, 4.5),
    "node22_w6":  ("node_w", 2.2, 6.0),
    "node4_w45":  ("node_w", 4.5, 4.5),
    "node6_w6":   ("node_w", 6.0, 6.0),
    "late05_w6":  ("late_n", 0.5, 6.0),
    "late05_w45": ("late_n", 0.5, 4.5),
}

FIGURES = {
    "ring_inj": ("spacing_error_deg", "locked_mhz", "drift_ps", "cpu_s"),
    "fit":      ("lock_range_pct", "beta", "pulse_width_ps", "cpu_s"),
}


# ----------------------------------------------------------------------------
# Netlists and layout of one point
# ----------------------------------------------------------------------------

def run(command, **options):
    print("+ " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True, **options)


def rebuild():
    for path in ("netlist/pulse_gen.spice", "netlist/ring.spice", "layout/ring.gds"):
        (BUILD / path).unlink(missing_ok=True)
    run(["make", "netlist", "layout"])


def switch_line(line, width):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    squares = 0.29 / width
    return re.sub(r"W=\S+ nf=1 ad=\S+ as=\S+ pd=\S+ ps=\S+ nrd=\S+ nrs=\S+",
                  f"W={width:g} nf=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} "
                  f"ps={perimeter:.4g} nrd={squares:.4g} nrs={squares:.4g}", line)


def prepare(tap, length, width):
    for path in ("netlist/pulse_gen.spice", "netlist/ring.spice", "layout/ring.gds"):
        (BUILD / path).unlink(missing_ok=True)
    run(["make", "netlist"])

    pulse = BUILD / "netlist/pulse_gen.spice"
    text = pulse.read_text()
    text = re.sub(r"^(XRw .* L=)\S+", rf"\g<1>{length:g}", text, flags=re.M)
    text = re.sub(r"^(XMgate1p inj_n )late_n", rf"\g<1>{tap}", text, flags=re.M)
    text = re.sub(r"^(XMgate1n gate_x )late_n", rf"\g<1>{tap}", text, flags=re.M)
    pulse.write_text(text)

    ring = BUILD / "netlist/ring.spice"
    lines = [switch_line(line, width) if re.match(r"XM(I0|D[123]) ", line) else line
             for line in ring.read_text().splitlines()]
    ring.write_text("\n".join(lines) + "\n")

    # the switch is drawn as fingers of the script's own width, so a copy of
    # the script takes the finger count of this point
    gds = BUILD / "layout/ring.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    script = (ROOT / "layout/ring.tcl").read_text()
    finger = float(re.search(r"^set switch_finger_w\s+(\S+)", script, re.M).group(1))
    fingers = round(width / finger)
    if abs(fingers * finger - width) > 1e-6:
        sys.exit(f"injection_sweep: a {width:g} um switch is no whole number of {finger:g} um fingers")
    script, count = re.subn(r"^set switch_fingers\s.*$", f"set switch_fingers  {fingers}", script, flags=re.M)
    if count != 1:
        sys.exit("injection_sweep: no switch_fingers line in layout/ring.tcl")
    copy = BUILD / "layout/ring_sweep.tcl"
    copy.write_text(script)

    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    magicrc = str(kit / f"libs.tech/magic/{kit.name}.magicrc")
    with open(BUILD / "layout/magic.log", "w") as log:
        run(["magic", "-dnull", "-noconsole", "-rcfile", magicrc, str(copy.relative_to(ROOT))],
            stdout=log, stderr=subprocess.STDOUT,
            env={**os.environ, "RING_LAYOUT_DIR": "build/layout"})
    if not gds.exists() or gds.stat().st_size == 0:
        sys.exit(f"injection_sweep: no layout for a {width:g} um switch")


# ----------------------------------------------------------------------------
# Benches of one point
# ----------------------------------------------------------------------------

def figures(bench, folder):
    # signoff's own summary line drops figures past its width, so the
    # bench's full print is read from the run folder
    logs = sorted(folder.glob(f"{bench}/spec/{bench}/*/command.log")) or [folder / f"{bench}.log"]
    text = logs[-1].read_text()
    found = {}
    for name in FIGURES[bench]:
        values = re.findall(rf"(?:^|[\s,:.]){name}\s*=\s*([^,\s]+)", text, re.M)
        found[name] = values[-1] if values else "none"
    return found


def measure(name):
    folder = BUILD / "sweep" / name
    folder.mkdir(parents=True, exist_ok=True)
    benches = {
        "ring_inj": ["signoff", "sim", CONFIG, "ring_inj", "--corner", "tt", "--samples", "0",
                     "--out", f"build/sweep/{name}/ring_inj"],
        "fit":      ["signoff", "sim", CONFIG, "fit", "--corner", "ss",
                     "--out", f"build/sweep/{name}/fit"],
    }
    started = {}
    for bench, command in benches.items():
        print("+ " + " ".join(command), flush=True)
        log = open(folder / f"{bench}.log", "w")
        started[bench] = (subprocess.Popen(command, cwd=ROOT, stdout=log,
                                           stderr=subprocess.STDOUT), log)
    codes = {}
    for bench, (process, log) in started.items():
        codes[bench] = process.wait()
        log.close()
    (folder / "status").write_text("".join(f"{bench} {code}\n" for bench, code in codes.items()))
    return collect(name)


def collect(name):
    folder = BUILD / "sweep" / name
    codes = dict(line.split() for line in (folder / "status").read_text().splitlines())
    result = {}
    for bench in FIGURES:
        found = figures(bench, folder)
        found["status"] = "ok" if codes.get(bench) == "0" else f"exit {codes.get(bench)}"
        result[bench] = found
    return result


def record(name, point, result):
    tap, length, width = point
    row = [name, tap, f"{length:g}", f"{width:g}",
           *(result["ring_inj"][key] for key in FIGURES["ring_inj"]), result["ring_inj"]["status"],
           *(result["fit"][key] for key in FIGURES["fit"]), result["fit"]["status"]]
    table = BUILD / "sweep" / "results.csv"
    if not table.exists():
        header = ["point", "tap", "rw_um", "switch_um",
                  *(f"tt_{key}" for key in FIGURES["ring_inj"]), "tt_status",
                  *(f"ss_{key}" for key in FIGURES["fit"]), "ss_status"]
        table.write_text(",".join(header) + "\n")
    with open(table, "a") as handle:
        handle.write(",".join(row) + "\n")
    print(",".join(row), flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points", nargs="*", default=list(POINTS))
    parser.add_argument("--table", action="store_true",
                        help="rebuild results.csv from the points' logs without running")
    arguments = parser.parse_args()
    names = arguments.points
    unknown = [name for name in names if name not in POINTS]
    if unknown:
        sys.exit("injection_sweep: unknown point " + " ".join(unknown))
    if arguments.table:
        (BUILD / "sweep" / "results.csv").unlink(missing_ok=True)
        for name in names:
            if (BUILD / "sweep" / name / "status").exists():
                record(name, POINTS[name], collect(name))
        return
    failed = False
    try:
        for name in names:
            prepare(*POINTS[name])
            result = measure(name)
            record(name, POINTS[name], result)
            failed |= any(part["status"] != "ok" for part in result.values())
    finally:
        rebuild()
    if failed:
        sys.exit("injection_sweep: a bench failed at one or more points")


if __name__ == "__main__":
    main()
