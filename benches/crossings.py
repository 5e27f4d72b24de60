#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py    block benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import datetime
import hashlib
import json
import os
import pathlib
import re
import resource
import subprocess
import sys
import tomllib

ROOT   = pathlib.Path(__file__).resolve().parent.parent
CONFIG = pathlib.Path("benches/crossings.toml")
OUT    = pathlib.Path("build/crossings")
DOC    = pathlib.Path("doc/crossings.rst")

# Bias is also run at tt, because its Icp times R budget is a spread about
# the typical value.
REFERENCE = {"bias": "tt"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eEinfa]+)\s*$")

# ----------------------------------------------------------------------------
# Budgets judged at every crossing
# ----------------------------------------------------------------------------
# bench, figure, least, most, source. A figure named "run" is the bench's own
# completion, which for the bias cell is its start-up.

ARCHITECTURE = "the architecture, Section 2"
SPECIFICATION = "the specification, ring row (schematic)"
OWN_ROW = "the project's own row"

BUDGETS = [
    ("bias",        "run",            None,   None,   ARCHITECTURE + ", starts"),
    ("bias",        "icp_r_pct",      -15,    15,     ARCHITECTURE),
    ("pfd",         "lead_ok",        1,      None,   OWN_ROW + " lead_held"),
    ("pfd",         "wide_ok",        1,      None,   OWN_ROW + " wide_held"),
    ("pfd",         "reset_ps",       150,    300,    ARCHITECTURE),
    ("pfd",         "dead_zone_ps",   None,   0,      ARCHITECTURE),
    ("charge_pump", "mismatch_pct",   None,   5,      ARCHITECTURE),
    ("charge_pump", "offset_ps",      -10,    10,     ARCHITECTURE),
    ("pulse_gen",   "code_step_ok",   1,      None,   OWN_ROW + " code_step"),
    ("pulse_gen",   "range_ns",       1.1,    None,   ARCHITECTURE),
    ("pulse_gen",   "lsb_max_ps",     None,   20,     ARCHITECTURE),
    ("pulse_gen",   "width_ps",       None,   150,    ARCHITECTURE + ", under a stage delay"),
    ("divider",     "n6_ratio",       6,      6,      ARCHITECTURE),
    ("divider",     "n7_ratio",       7,      7,      ARCHITECTURE),
    ("divider",     "n8_ratio",       8,      8,      ARCHITECTURE),
    ("divider",     "fmax_ok_mhz",    1200,   None,   ARCHITECTURE),
    ("divider",     "release_ok",     1,      None,   ARCHITECTURE),
    ("ring",        "low_mhz",        None,   600,    SPECIFICATION),
    ("ring",        "high_mhz",       800,    None,   SPECIFICATION),
    ("ring",        "overlap_pct",    5,      None,   SPECIFICATION),
    ("ring",        "margin_pct",     20,     None,   "the architecture, Section 6"),
    ("ring",        "kvco_mhz_per_v", 150,    250,    ARCHITECTURE),
]

# The schematic ring keeps this much speed above 800 MHz for extraction.
TARGET_MHZ = 800.0

# Blocks that have no bench of their own in the configuration
UNCOVERED = [
    "The phase_buffer cell has no block bench. Its eight buffers and taps load "
    "the ring bench, which prints their current (buffer_ma).",
    "The vtoi cell is simulated inside the ring bench, which prints its Kvco.",
    "The loop_filter cell has no block bench. It holds only kit resistors and "
    "capacitors, and it is not simulated at the crossings.",
]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class CrossingError(RuntimeError):
    pass


def configuration():
    data = tomllib.loads((ROOT / CONFIG).read_text())
    corners = {corner["name"]: corner for corner in data["corner"]}
    benches = {bench["name"]: bench["cell"] for bench in data["bench"]}
    return corners, benches, data["library"]["cells"]


def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def cell_state(cells):
    """HEAD, schematics edited in the work tree, and netlists older than them."""
    edited, stale = [], []
    for cell in cells:
        schematic = ROOT / "cells" / f"{cell}.sch"
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if git("status", "--porcelain", "--", str(schematic)):
            edited.append(f"{cell} ({digest(schematic)})")
        if netlist.exists() and schematic.exists() \
                and schematic.stat().st_mtime > netlist.stat().st_mtime:
            stale.append(cell)
    return {"head": git("rev-parse", "--short", "HEAD"), "edited": edited, "stale": stale}


def digest(path):
    return hashlib.sha1(path.read_bytes()).hexdigest()[:10] if path.exists() else "missing"


def figures_of(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CrossingError(f"{log}: unreadable figure: {line.strip()}")
    return figures


def cause_of(bench_text, text):
    for line in reversed(bench_text.splitlines()):
        if line.strip() and not FIGURE.match(line) and not line.startswith("#"):
            return line.strip()[:300]
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    flagged = [line for line in lines
               if re.search(r"error|fail|abort|no band|never|not found|traceback", line, re.I)]
    return (flagged or lines or ["no output"])[-1][:300]


def run(bench, corner, cells):
    folder = OUT / bench / corner
    state = cell_state(cells)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder)]
    started = datetime.datetime.now(datetime.timezone.utc)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    text = result.stdout + result.stderr
    (ROOT / OUT / bench).mkdir(parents=True, exist_ok=True)
    (ROOT / OUT / bench / f"{corner}.log").write_text(text)

    log = ROOT / folder / "spec" / bench / corner / "command.log"
    copy = ROOT / folder / "spec" / bench / corner / "cells.spice"
    try:
        figures, garbled = (figures_of(log) if log.exists() else {}), ""
    except CrossingError as failure:
        figures, garbled = {}, str(failure)
    record = {
        "bench": bench, "corner": corner, "command": " ".join(command),
        "started": started.strftime("%Y-%m-%d %H:%M UTC"), "cpu_s": round(cpu, 1),
        "exit": result.returncode, "figures": figures, "netlist": digest(copy),
        "cause": garbled, **state,
    }
    if not garbled and (result.returncode != 0 or not figures):
        bench_text = log.read_text() if log.exists() else ""
        record["cause"] = cause_of(bench_text, text)
    return record


def state_of_cells(cells):
    rows = []
    for cell in cells:
        schematic = ROOT / "cells" / f"{cell}.sch"
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        rows.append({
            "cell": cell,
            "commit": git("log", "-1", "--format=%h %cd", "--date=format:%H:%M", "--",
                          str(schematic)) or "not committed",
            "edited": "yes" if git("status", "--porcelain", "--", str(schematic)) else "no",
            "saved": clock(schematic),
            "netlist": clock(netlist),
            "digest": digest(netlist),
        })
    return rows


def clock(path):
    if not path.exists():
        return "missing"
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%H:%M")


# ----------------------------------------------------------------------------
# Judgement against the budgets
# ----------------------------------------------------------------------------

def derived(results):
    reference = results.get(f"bias/{REFERENCE['bias']}", {}).get("figures", {})
    nominal = reference.get("icp_r_v")
    for record in results.values():
        figures = record["figures"]
        if record["bench"] == "bias" and nominal and "icp_r_v" in figures:
            figures["icp_r_pct"] = round(100 * (figures["icp_r_v"] / nominal - 1), 2)
        if record["bench"] == "ring" and "high_mhz" in figures:
            figures["margin_pct"] = round(100 * (figures["high_mhz"] / TARGET_MHZ - 1), 2)


def judge(record):
    misses = []
    for bench, name, least, most, source in BUDGETS:
        if bench != record["bench"]:
            continue
        if name == "run":
            if record["exit"] != 0:
                misses.append(f"the bench did not complete ({source})")
            continue
        value = record["figures"].get(name)
        if value is None:
            if record["exit"] == 0:
                misses.append(f"{name} not printed")
        elif (least is not None and value < least) or (most is not None and value > most):
            misses.append(f"{name} = {value:g} against {limits(least, most)} ({source})")
    return misses


def limits(least, most):
    if least is not None and most is not None:
        return f"{least:g}" if least == most else f"{least:g} to {most:g}"
    return f"at least {least:g}" if least is not None else f"at most {most:g}"


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def table(header, rows):
    columns = list(zip(*([header] + rows)))
    widths = [max(len(str(cell)) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def listed(names):
    return ".." if names is None else ", ".join(names) or "none"


def heading(text, mark):
    return [text, mark * len(text), ""]


def number(value):
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.6g}"


def document(corners, benches, results, cells):
    crossings = [name for name in corners if name not in REFERENCE.values()]
    lines = ["=" * 16, "Corner crossings", "=" * 16, ""]
    lines += [
        "Each block's shortest bench is run at the crossings of process, supply,",
        "temperature and passives that the specification's ranges allow, beyond the",
        "three sign-off corners. Every figure below comes from the schematic (leaf",
        "netlists from xschem with junction areas and estimated wire loads), and none",
        "from an extracted layout or the model. The crossings are run outside CI by",
        "``python3 benches/crossings.py``, which calls",
        "``signoff sim benches/crossings.toml BENCH --corner CORNER --out",
        "build/crossings/BENCH/CORNER`` for every bench and corner, one run at a time.",
        "",
    ]
    starts = sorted(record["started"] for record in results.values())
    if starts:
        lines += [f"The runs recorded here started between {starts[0]} and {starts[-1][11:]}.",
                  ""]

    lines += heading("1. Crossings", "=")
    lines += ["The corners below are defined in ``benches/crossings.toml``.", ""]
    rows = []
    for name, corner in corners.items():
        role = "reference for the bias spread" if name in REFERENCE.values() else "crossing"
        rows.append([name, corner.get("process", "tt"), f"{corner.get('vdd', 1.8):.2f}",
                     f"{corner.get('temp', 27):g}", corner.get("res", "typical"),
                     corner.get("cap", "typical"), role])
    lines += table(["Corner", "Transistors", "Supply (V)", "Temperature (C)", "Resistors",
                    "Capacitors", "Use"], rows)

    lines += heading("2. Results", "=")
    lines += [
        "A figure is judged against the block budget of the architecture (Section 2),",
        "against the project's own rows, or, for the ring, against the specification's",
        "rows as the schematic holds them. A figure outside its budget is marked with",
        "an asterisk, and a run that did not complete shows its cause in Section 3.",
        "Two figures are derived here from the printed ones: icp_r_pct is the bias",
        "cell's Icp times R against its tt run, and margin_pct is the ring's highest",
        "frequency above 800 MHz.",
        "",
    ]
    for index, bench in enumerate(benches, start=1):
        columns = [corner for corner in corners
                   if f"{bench}/{corner}" in results
                   and (corner in crossings or REFERENCE.get(bench) == corner)]
        if not columns:
            continue
        lines += heading(f"2.{index}. {bench}", "-")
        runs = [results[f"{bench}/{corner}"] for corner in columns]
        lines += [
            f"The table below gives the figures of the {bench} bench from",
            f"``signoff sim benches/crossings.toml {bench} --corner CORNER`` at each",
            "corner of the columns, on the schematic. The last rows give the commit and",
            "the bench's schematics that held uncommitted edits (with the digest of the",
            "file) when the run started, the cells whose netlist was older than their",
            "schematic then, the start time, and the CPU time (user time of signoff and",
            "its children).",
            "",
        ]
        names = []
        for record in runs:
            names += [name for name in record["figures"]
                      if name not in names and name != "cpu_s"]
        judged = {(name, least, most) for b, name, least, most, _ in BUDGETS if b == bench}
        budget = {name: limits(least, most) for name, least, most in judged if name != "run"}
        rows = []
        for name in names:
            row = [name, budget.get(name, "")]
            for record in runs:
                value = record["figures"].get(name)
                if value is None:
                    row.append("failed" if record["exit"] else "..")
                    continue
                text = number(value)
                if any(miss.startswith(f"{name} =") for miss in judge(record)):
                    text += " *"
                row.append(text)
            rows.append(row)
        rows.append(["exit", ""] + [str(record["exit"]) for record in runs])
        rows.append(["HEAD", ""] + [record.get("head", "..") for record in runs])
        rows.append(["edited cells", ""] + [listed(record.get("edited")) for record in runs])
        rows.append(["netlist older", ""] + [listed(record.get("stale")) for record in runs])
        rows.append(["started (UTC)", ""] + [record["started"][11:16] for record in runs])
        rows.append(["CPU (s)", ""] + [f"{record['cpu_s']:.0f}" for record in runs])
        lines += table(["Figure", "Budget"] + columns, rows)

    lines += heading("3. Failures and misses", "=")
    failures = []
    for key, record in results.items():
        if record["corner"] not in crossings and REFERENCE.get(record["bench"]) != record["corner"]:
            continue
        for miss in judge(record):
            failures.append([record["bench"], record["corner"], miss])
        if record["exit"] != 0 or not record["figures"]:
            failures.append([record["bench"], record["corner"],
                             f"run failed (exit {record['exit']}): {record['cause']}"])
    if failures:
        lines += ["Every miss and failed run of Section 2 is listed below with the figure or",
                  "the message that the run left. The causes that the waveforms of these runs",
                  "show are given in the note \"crossings: misses at the corner crossings\"",
                  "under ``doc/notes``.", ""]
        lines += table(["Bench", "Corner", "Miss or failure"], failures)
    else:
        lines += ["No figure missed its budget and every run completed.", ""]
    missing = [f"{bench} at {corner}" for bench in benches for corner in crossings
               if f"{bench}/{corner}" not in results]
    if missing:
        lines += ["These runs were not made: " + ", ".join(missing) + ".", ""]
    for sentence in UNCOVERED:
        lines += [sentence, ""]

    lines += heading("4. State of the cells", "=")
    lines += [
        "The schematics were being changed while the crossings ran. The table below",
        "gives, for each leaf cell when the document was written, the last commit of",
        "its schematic, whether the work tree held uncommitted edits to it, and the",
        "times (UTC) at which the schematic and its netlist were last written. Every",
        "run copies the netlists that it reads, and the digest of that copy is kept",
        "for each run in ``build/crossings/results.json``.",
        "",
    ]
    rows = [[row["cell"], row["commit"], row["edited"], row["saved"], row["netlist"],
             row["digest"]] for row in cells]
    lines += table(["Cell", "Schematic committed", "Edited", "Schematic saved",
                    "Netlist built", "Netlist digest"], rows)
    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these corners")
    parser.add_argument("--document", action="store_true",
                        help="write the document from the stored results, run nothing")
    options = parser.parse_args()

    os.chdir(ROOT)
    corners, benches, cells = configuration()
    store = ROOT / OUT / "results.json"
    results = json.loads(store.read_text()) if store.exists() else {}

    if not options.document:
        wanted = options.bench or list(benches)
        unknown = set(wanted) - set(benches)
        if unknown:
            raise CrossingError("no such bench in the configuration: " + " ".join(sorted(unknown)))
        for bench in wanted:
            chosen = [name for name in corners
                      if name not in REFERENCE.values() or REFERENCE.get(bench) == name]
            for corner in options.corner or chosen:
                if corner not in corners:
                    raise CrossingError(f"no such corner in the configuration: {corner}")
                print(f"{bench} at {corner} ...", flush=True)
                record = run(bench, corner, benches[bench])
                results[f"{bench}/{corner}"] = record
                store.parent.mkdir(parents=True, exist_ok=True)
                store.write_text(json.dumps(results, indent=1))
                state = "failed: " + record["cause"] if record["cause"] else "read"
                print(f"  {state}, {record['cpu_s']:.0f} s CPU", flush=True)

    derived(results)
    for record in results.values():
        if (record["exit"] or not record["figures"]) and "unreadable" not in record["cause"]:
            folder = ROOT / OUT / record["bench"] / record["corner"]
            log = folder / "spec" / record["bench"] / record["corner"] / "command.log"
            wrapper = ROOT / OUT / record["bench"] / f"{record['corner']}.log"
            record["cause"] = cause_of(log.read_text() if log.exists() else "",
                                       wrapper.read_text() if wrapper.exists() else "")
    text = document(corners, benches, results, state_of_cells(cells))
    (ROOT / DOC).write_text(text)

    unread = [key for key, record in results.items() if not record["figures"] or record["exit"]]
    misses = [f"{key}: {miss}" for key, record in results.items() for miss in judge(record)]
    for line in misses:
        print("miss  " + line)
    if unread:
        sys.exit("crossings: runs that failed or left no figures: " + ", ".join(unread))


if __name__ == "__main__":
    try:
        main()
    except (CrossingError, OSError, KeyError, tomllib.TOMLDecodeError) as failure:
        sys.exit(f"crossings: {failure}")
