#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    stock OpenROAD flow on the logic
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT      = pathlib.Path(__file__).resolve().parent.parent
CONFIG    = ROOT / "flow" / "config.mk"
WORK      = ROOT / "build" / "flow"
LOGS      = WORK / "logs" / "sky130hd" / "injclock_logic" / "base"
CORES     = "2"

# figure, metrics file of the flow, key
FIGURES = (
    ("setup_slack_ns",   "6_report.json",  "finish__timing__setup__ws"),
    ("hold_slack_ns",    "6_report.json",  "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
)


class FlowError(Exception):
    pass


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# The work folder is emptied first, because the flow's make would otherwise
# keep the steps of an earlier run. Its "make lvs" fails as installed and is
# not run.

def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not (pathlib.Path(flow_home) / "Makefile").exists():
        raise FlowError(f"no stock flow under {flow_home}")
    for tool in ("yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} not found")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", "finish"]
    log = WORK / "flow.log"
    with log.open("w") as stream:
        done = subprocess.run(command, cwd=WORK, env=env, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"make finish exited {done.returncode}, log in {log}")


def read_figures():
    figures = {}
    for name, file_name, key in FIGURES:
        path = LOGS / file_name
        if not path.exists():
            raise FlowError(f"no report {path}")
        try:
            value = float(json.loads(path.read_text())[key])
        except (KeyError, ValueError, TypeError, json.JSONDecodeError):
            raise FlowError(f"{path}: no number under {key}")
        figures[name] = value
    return figures


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    try:
        run_flow()
        figures = read_figures()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {int(figures['route_violations'])}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
