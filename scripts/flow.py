#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "refresh_seq"
PLATFORM = "sky130hd"
CORES = "2"

# Violation counts of the routed design (figure, metrics file, key)
VIOLATION_COUNTS = [
    ("route_drc", "5_2_route.json", "detailedroute__route__drc_errors"),
    ("antenna_nets", "5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("antenna_pins", "5_2_route.json", "detailedroute__antenna__violating__pins"),
    ("max_slew", "6_report.json", "finish__timing__drv__max_slew"),
    ("max_cap", "6_report.json", "finish__timing__drv__max_cap"),
    ("max_fanout", "6_report.json", "finish__timing__drv__max_fanout"),
    ("setup_violations", "6_report.json", "finish__timing__drv__setup_violation_count"),
    ("hold_violations", "6_report.json", "finish__timing__drv__hold_violation_count"),
]


class FlowError(Exception):
    pass


def run(command, log, env):
    print(f"flow: {' '.join(command)} (log {log})", flush=True)
    started = time.time()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    print(f"flow: exit {result.returncode} after {time.time() - started:.0f} s", flush=True)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def read_metric(path, key):
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"can't read {path}: {error}")
    if key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{key} in {path.name} is {value!r}, not a count")
    return int(value)


def count_drc_items(path):
    if not path.is_file():
        raise FlowError(f"missing KLayout DRC report {path}")
    try:
        database = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"can't read {path}: {error}")
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{path} is no KLayout report database")
    return len(items.findall("item"))


def corner_libraries(liberty_dir):
    text = (FLOW_DIR / "config.mk").read_text()
    names = re.findall(r"^export CORNERS = (.+)$", text, re.MULTILINE)
    if len(names) != 1:
        raise FlowError("flow/config.mk sets CORNERS other than once")
    if names[0].split() != ["slow", "fast"]:
        raise FlowError(f"flow/config.mk sets CORNERS = {names[0]}, not slow fast")
    libraries = {}
    for corner in names[0].split():
        found = re.findall(rf"^export {corner.upper()}_LIB_FILES = \$\(LIBERTY_DIR\)/(\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"flow/config.mk gives {corner} other than one Liberty file in LIBERTY_DIR")
        libraries[corner] = liberty_dir / found[0]
        if not libraries[corner].is_file():
            raise FlowError(f"missing Liberty file {libraries[corner]}")
    return libraries


def corner_timing(corner, liberty, results, run_dir, env):
    report = run_dir / f"timing_{corner}.rpt"
    log = run_dir / f"timing_{corner}.log"
    corner_env = dict(env, FLOW_LIBERTY=str(liberty), FLOW_NETLIST=str(results / "6_final.v"),
                      FLOW_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"), FLOW_SPEF=str(results / "6_final.spef"),
                      FLOW_REPORT=str(report))
    for needed in ("6_final.v", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"missing {results / needed}")
    run(["sta", "-no_splash", "-exit", str(FLOW_DIR / "corner_sta.tcl")], log, corner_env)

    # Stop on any error or warning of the session, such as an unconstrained
    # endpoint or a SPEF net that matches no net of the design
    text = log.read_text(errors="replace")
    messages = [line for line in text.splitlines() if re.match(r"(Error|Warning|\[ERROR|\[WARNING)", line)]
    if messages:
        raise FlowError(f"OpenSTA at {corner}: {messages[0]}")

    # Read the figures of the session
    figures = {}
    for name in ("unannotated_nets", "setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"OpenSTA at {corner} printed {name} {len(found)} times, see {log}")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise FlowError(f"OpenSTA at {corner} printed {name} = {found[0]}")
        if not abs(figures[name]) < 1e6:
            raise FlowError(f"OpenSTA at {corner} printed {name} = {found[0]}, out of range")

    # Time no loaded net without its wiring
    if figures.pop("unannotated_nets") != 0:
        raise FlowError(f"the SPEF leaves loaded nets unannotated at {corner}, see {log}")

    # Keep the paths that the figures came from
    if not report.is_file() or "slack" not in report.read_text(errors="replace"):
        raise FlowError(f"OpenSTA at {corner} wrote no paths to {report}")
    return figures


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    libraries = corner_libraries(Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib")

    # Work under the run folder, afresh
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = run_dir / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm", PDK_ROOT=pdk_root)

    # Run the flow to the routed design, then the kit's DRC on its GDS
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]
    started = time.time()
    run(make + ["finish"], run_dir / "flow.log", env)
    run(make + ["drc"], run_dir / "drc.log", env)
    print(f"flow: routed and checked in {time.time() - started:.0f} s", flush=True)

    # Count the violations
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    counts = {name: read_metric(logs / file, key) for name, file, key in VIOLATION_COUNTS}
    counts["klayout_drc"] = count_drc_items(reports / "6_drc.lyrdb")

    # Time the routed design at each corner alone
    slacks = {corner: corner_timing(corner, liberty, results, run_dir, env)
              for corner, liberty in libraries.items()}

    # Print the figures
    for name, count in counts.items():
        print(f"{name} = {count}")
    for corner, figures in slacks.items():
        for name, value in figures.items():
            print(f"{name.replace('_ns', '')}_{corner}_ns = {value:.4f}")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(figures['setup_slack_ns'] for figures in slacks.values()):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_ns'] for figures in slacks.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
