#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py    logic bench around the model, and the reset test
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT    = pathlib.Path(__file__).resolve().parent.parent
RTL     = sorted((ROOT / "rtl").glob("*.sv"))
TOP     = "injclock_logic"
MODULE  = "test_logic"
CORNERS = ("tt", "ss", "ff")

# logic port, block and the block's pin name
INTERFACE = (
    ("band",    "ring",        "band"),
    ("code",    "pulse_gen",   "code"),
    ("inj_en",  "pulse_gen",   "inj_en"),
    ("nsel",    "divider",     "nsel"),
    ("div_rst", "divider",     "rst"),
    ("div_rst", "pfd",         "div_rst"),
    ("nsel",    "charge_pump", "nsel"),
    ("cp_en",   "charge_pump", "cp_en"),
    ("preset",  "loop_filter", "preset"),
    ("lead",    "pfd",         "lead"),
    ("wide",    "pfd",         "wide"),
)


class BenchError(Exception):
    pass


def folder():
    path = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    path.mkdir(parents=True, exist_ok=True)
    return path


# ----------------------------------------------------------------------------
# Interface against the netlisted blocks
# ----------------------------------------------------------------------------
# Each port of the logic must meet a pin of the same width on the block that
# it drives or reads, in the netlist that the rest of the sign-off simulates.

def logic_ports():
    text = (ROOT / "rtl" / f"{TOP}.sv").read_text()
    header = text[text.index(f"module {TOP}"):text.index(");")]
    ports = {}
    for high, name in re.findall(r"(?:input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header):
        ports[name] = int(high) + 1 if high else 1
    return ports


def block_pins(netlist):
    pins = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def pin_width(pins, name):
    if name in pins:
        return 1
    bits = [p for p in pins if re.fullmatch(rf"{name}\d+", p)]
    return len(bits)


def check_interface():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not pathlib.Path(path).exists():
        raise BenchError("no netlist in $SIGNOFF_NETLIST")
    ports, blocks = logic_ports(), block_pins(pathlib.Path(path))
    misses = []
    for port, block, pin in INTERFACE:
        if block not in blocks:
            misses.append(f"{block} is not in the netlist")
        elif port not in ports:
            misses.append(f"the logic has no port {port}")
        elif pin_width(blocks[block], pin) != ports[port]:
            misses.append(f"{port} is {ports[port]} bits, {block}.{pin} "
                          f"{pin_width(blocks[block], pin)}")
    return misses


# ----------------------------------------------------------------------------
# cocotb cases
# ----------------------------------------------------------------------------

def run_cases(work):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}")

    # This folder holds model.py, which shadows the model package wherever it
    # comes first on the path, so the simulator's Python gets tb and the root
    # in front and never this folder.
    here = str(pathlib.Path(__file__).resolve().parent)
    front = [str(ROOT / "tb"), str(ROOT)]
    sys.path[:] = front + [path for path in sys.path if path not in front + [here]]
    results = work / "results.xml"
    results.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=RTL, hdl_toplevel=TOP, build_dir=work / "sim", always=True,
                     timescale=("1ns", "1ps"), log_file=work / "build.log")
        runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=work / "sim",
                    test_dir=work, results_xml=str(results), log_file=work / "cases.log",
                    seed=1, extra_env={"LOGIC_PARAMETERS": str(ROOT / "tests" / "cases")})
    except SystemExit as error:
        raise BenchError(f"simulator exited with {error.code}, see {work / 'cases.log'}")
    except subprocess.CalledProcessError as error:
        raise BenchError(f"build failed ({error.returncode}), see {work / 'build.log'}")
    return read_results(results)


def read_results(path):
    if not path.exists():
        raise BenchError(f"no results from the cases ({path})")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results unreadable: {error}")
    cases, misses, names = 0, [], set()
    for case in tree.iter("testcase"):
        cases += 1
        names.add(case.get("name"))
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is not None:
            message = (failure.get("message") or failure.text or "").strip().splitlines()
            misses.append((case.get("name"), message[0] if message else "failed"))
    if cases == 0:
        raise BenchError("no case ran")
    return cases, misses, names


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def run_reset(work):
    image = work / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image),
                            str(ROOT / "tb" / "reset_tb.sv"), *map(str, RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("reset test does not compile: " + build.stderr.strip()[-400:])
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    (work / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}")
    figures = dict(re.findall(r"^(reset_\w+) = (\d+)$", run.stdout, re.MULTILINE))
    for name in ("reset_checks", "reset_unknown_outputs", "reset_wrong_values"):
        if name not in figures:
            raise BenchError(f"reset test printed no {name}")
    if int(figures["reset_checks"]) == 0:
        raise BenchError("reset test made no check")
    return {name: int(value) for name, value in figures.items()}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + children.ru_utime


def listed_misses():
    """Cases that fail and stay in, by name, from the project's own list."""
    path = ROOT / "tests" / "cases" / "logic_listed_misses.txt"
    if not path.exists():
        raise BenchError(f"no list of listed misses ({path})")
    listed = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.strip().partition(" ")
            listed[name] = reason.strip()
    return listed


def main():
    work = folder()
    cases_folder = ROOT / "tests" / "cases"
    missing = [c for c in CORNERS if not (cases_folder / f"parameters_{c}.json").exists()]
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"Icarus Verilog: {tool} not found")
        if not RTL:
            raise BenchError("no SystemVerilog in rtl/")
        version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True)
        print(version.stdout.splitlines()[0] if version.stdout else "iverilog: no version")
        interface = check_interface()
        reset = run_reset(work)
        listed = listed_misses()
        cases, misses, names = run_cases(work)
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    for corner in missing:
        print(f"missing: fitted parameters tests/cases/parameters_{corner}.json")
    for message in interface:
        print(f"miss: interface: {message}")
    failed = {name for name, _ in misses}
    for name, message in misses:
        label = "listed miss" if name in listed else "miss"
        print(f"{label}: {name}: {message}")
    stale = [name for name in listed if name not in failed]
    for name in stale:
        state = "passed" if name in names else "did not run"
        print(f"miss: {name}: listed as a miss but {state}, so the list is out of date")
    unlisted = [name for name in failed if name not in listed]
    if reset["reset_wrong_values"]:
        print(f"miss: reset test: {reset['reset_wrong_values']} outputs off their reset value")

    print(f"failures = {len(unlisted) + len(stale) + len(interface) + reset['reset_wrong_values']}")
    print(f"listed_misses = {len(listed) - len(stale)}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
