#!/usr/bin/env python3
"""The trim logic through the stock ORFS flow, run once by the sign-off tool in its own folder."""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from cpu_time import print_children_time  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "final_sta.tcl"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "trim_sar"
CORNERS = ("slow", "fast")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
SLACK = re.compile(rf"^slack (setup|hold) (\S+) ({NUMBER}) (\S+)$")
CHECK_SETUP = re.compile(r"^check_setup (clean|warnings)$")
ANTENNA = re.compile(r"^antenna_nets (\d+)$")


class FlowError(Exception):
    """A flow run, report or figure that can't be used."""


# Reports

def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def router_violations(route_log, drc_report):
    """Violations left by the detailed router's last pass, which its log and its DRC report must agree on."""
    lines = [line.strip() for line in route_log.splitlines() if "Number of violations" in line]
    if not lines:
        raise FlowError("the route log gives no violation count")
    match = ROUTE_COUNT.match(lines[-1])
    if not match:
        raise FlowError(f"unreadable violation count: {lines[-1]}")
    logged = int(match.group(1))

    kinds = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    boxes = sum(1 for line in drc_report.splitlines() if line.strip().startswith("bbox = "))
    if kinds != boxes:
        raise FlowError(f"the DRC report lists {kinds} violations but {boxes} boxes")
    if kinds != logged:
        raise FlowError(f"the route log counts {logged} violations but the DRC report lists {kinds}")
    return logged


def read_sta(text):
    """Slacks by check and corner, and the antenna count, from the final STA report."""
    slacks = {(check, corner): [] for check in ("setup", "hold") for corner in CORNERS}
    antenna = None
    clean = None
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "end":
        raise FlowError("the STA report is incomplete")
    for line in lines[:-1]:
        if match := SLACK.match(line):
            check, corner, value, endpoint = match.groups()
            if corner not in CORNERS:
                raise FlowError(f"unknown corner in: {line}")
            slack = float(value)
            if not math.isfinite(slack) or abs(slack) > 1e6:
                raise FlowError(f"no real slack in: {line}")
            slacks[(check, corner)].append((slack, endpoint))
        elif match := CHECK_SETUP.match(line):
            clean = match.group(1) == "clean"
        elif match := ANTENNA.match(line):
            antenna = int(match.group(1))
        else:
            raise FlowError(f"unreadable STA line: {line}")

    empty = [f"{check} at {corner}" for (check, corner), values in slacks.items() if not values]
    if empty:
        raise FlowError(f"no slack for {', '.join(empty)}")
    if clean is None or antenna is None:
        raise FlowError("the STA report lacks the constraint check or the antenna count")
    if not clean:
        raise FlowError("check_setup found unconstrained or unclocked paths")
    return slacks, antenna


def worst(slacks, check):
    """(slack, corner, endpoint) of the worst path of one check over both corners."""
    return min((slack, corner, endpoint) for (kind, corner), values in slacks.items() if kind == check
               for slack, endpoint in values)


def figures(work):
    """The three figures from a finished flow under the folder work."""
    variant = f"{PLATFORM}/{DESIGN}/base"
    route_log = read_report(work / "logs" / variant / "5_2_route.log")
    drc_report = read_report(work / "reports" / variant / "5_route_drc.rpt")
    sta_report = read_report(work / "reports" / variant / "final_sta.rpt")

    slacks, antenna = read_sta(sta_report)
    return {
        "route_violations": router_violations(route_log, drc_report) + antenna,
        "setup": worst(slacks, "setup"),
        "hold": worst(slacks, "hold"),
    }


# Flow

def flow_home():
    home = Path(os.environ.get("FLOW_HOME") or DEFAULT_FLOW_HOME)
    if not (home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {home}")
    return home


def run_make(home, work, arguments, log):
    # An outer make's flags (a -j from make test) must not reach the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["FLOW_HOME"] = str(home)
    command = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(arguments)} exited with {result.returncode}, see {log}")


def run_flow(folder):
    home = flow_home()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_make(home, work, ["finish"], folder / "flow.log")
    run_make(home, work, ["run", f"RUN_SCRIPT={STA_SCRIPT}", "RUN_LOG_NAME_STEM=final_sta"], folder / "sta.log")
    return figures(work)


def main():
    start = time.monotonic()
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise FlowError("SIGNOFF_DIR is not set")
        result = run_flow(Path(folder).resolve())
    except FlowError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    finally:
        print_children_time()
        print(f"wall: {time.monotonic() - start:.1f} s", flush=True)

    for check in ("setup", "hold"):
        slack, corner, endpoint = result[check]
        print(f"worst {check}: {slack:.4f} ns at {corner}, {endpoint}")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup'][0]:.4f}")
    print(f"hold_slack_ns = {result['hold'][0]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
