"""Takes kakri_seq through the stock ORFS flow on sky130hd and prints the routed figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import logic  # noqa: E402
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sky130hd/kakri_seq/base"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def work_home():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        return subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT).returncode


def run_flow(work, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # A fresh folder, so no result of an earlier run can stand in for this one
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    log = work / "make.log"

    # Yosys's abc can hang where TERM is unset and TMPDIR is long, as in CI, so the flow
    # gets a short TMPDIR. Under `make -j` the flow would join the caller's job server, and
    # the stock Makefile's floorplan steps then race (no rule for 2_1_floorplan.sdc), so it
    # runs with none of the caller's make settings.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"
    status = run(command, log, work, environment)
    if status:
        raise FlowError(f"the flow stopped with exit {status}, log {log}")


def metrics(path):
    if not path.is_file():
        raise FlowError(f"no metrics file {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable metrics file {path}: {error}") from error


def number(table, key, source):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{source} has no number for {key}")
    return value


def corner_slacks(path):
    if not path.is_file():
        raise FlowError(f"no corner slack report {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?[0-9.]+(?:e[-+]?[0-9]+)?)", line.strip())
        if not match:
            raise FlowError(f"unparsed line in {path}: {line!r}")
        slack = float(match[3])
        # OpenSTA gives about 1e30 where no path was timed
        if abs(slack) > 1e6:
            raise FlowError(f"{path}: no {match[2]} path was timed at {match[1]}")
        slacks[match[1], match[2]] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slacks


def figures(work):
    logs = work / "logs" / DESIGN
    final = metrics(logs / "6_report.json")
    route = metrics(logs / "5_2_route.json")
    slacks = corner_slacks(work / "reports" / DESIGN / "6_corner_slack.rpt")

    setup = min(slacks[corner, "setup"] for corner in CORNERS)
    hold = min(slacks[corner, "hold"] for corner in CORNERS)

    # The flow's own worst slack covers both corners and must agree with ours
    for check, worst in (("setup", setup), ("hold", hold)):
        flow_worst = number(final, f"finish__timing__{check}__ws", "6_report.json")
        if abs(flow_worst - worst) > 1e-3:
            raise FlowError(f"worst {check} slack {worst:.4f} ns against the flow's {flow_worst:.4f} ns")

    drc = number(route, "detailedroute__route__drc_errors", "5_2_route.json")
    antenna = number(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    return {
        "setup_slack_slow_ns": slacks["slow", "setup"],
        "setup_slack_fast_ns": slacks["fast", "setup"],
        "hold_slack_slow_ns": slacks["slow", "hold"],
        "hold_slack_fast_ns": slacks["fast", "hold"],
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_errors": drc,
        "antenna_violations": antenna,
        "violations": drc + antenna,
        "area_um2": number(final, "finish__design__die__area", "6_report.json"),
        "cell_area_um2": number(final, "finish__design__instance__area", "6_report.json"),
        "cells": number(final, "finish__design__instance__count", "6_report.json"),
    }


def gate_figures(text, status, log):
    try:
        values = logic.figures(text)
    except logic.LogicError as error:
        raise FlowError(f"no failures and unknown_outputs from the gate-level bench (exit {status}, {error}), "
                        f"log {log}") from error
    return {f"gate_{name}": value for name, value in values.items()}


def gate_level(work):
    netlist = work / "results" / DESIGN / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"no final netlist {netlist}")
    command = [sys.executable, str(ROOT / "tb" / "logic.py"), "--netlist", str(netlist)]
    log = work / "gate_level.log"
    status = run(command, log, ROOT)
    return gate_figures(log.read_text(), status, log), status


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int,
                        default=int(os.environ.get("NUM_CORES", len(os.sched_getaffinity(0)))))
    args = parser.parse_args()
    work = work_home()
    try:
        run_flow(work, args.cores)
        for name, value in figures(work).items():
            print(f"{name} = {value:g}", flush=True)
        gate, status = gate_level(work)
        for name, value in gate.items():
            print(f"{name} = {value}")
        if status:
            raise FlowError(f"the gate-level bench exited {status}, log {work / 'gate_level.log'}")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
