#!/usr/bin/env python3
"""Refresh sequencer logic bench"""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "refresh_seq.sv"
MODEL = ROOT / "model" / "giasr.sv"
GATES = ROOT / "build" / "refresh_seq" / "refresh_seq.v"
GATE_SOURCES = [RTL, ROOT / "scripts" / "synth_seq.tcl"]
CELL_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

MISS = re.compile(r"^miss \d+ at ")
CHECKS = re.compile(r"^checks run: (\d+)$")
MISSED = re.compile(r"^checks missed: (\d+)$")
FINISHED = re.compile(r"^finished at ")
UNKNOWNS = re.compile(r"^unknown outputs: (\d+)$")
MODEL_MISSING = re.compile(r"^giasr_model: missing \+(\w+)$")


class BenchError(Exception):
    pass


def require(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")


def run(command, log):
    print("running " + " ".join(str(part) for part in command), flush=True)
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout[-4000:] + result.stderr[-4000:])
        raise BenchError(f"{pathlib.Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout.splitlines()


def simulate(name, work, sources, plusargs=(), defines=()):
    program = work / f"{name}.vvp"
    build = ["iverilog", "-g2012", "-o", program] + [f"-D{define}" for define in defines] + sources
    run(build, work / f"{name}.build.log")
    return run(["vvp", "-n", program, *plusargs], work / f"{name}.log")


def match_one(pattern, lines, what):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise BenchError(f"{what}: expected one line, found {len(found)}")
    return found[0]


def read_plusargs(path):
    lines = path.read_text().splitlines()
    return [line.strip() for line in lines if line.strip().startswith("+")]


def logic_bench(work):
    """Sequence checks around the behavioural model, returns the number missed"""
    for path in (MODEL, RTL, BENCHES / "sequence.args"):
        require(path)

    # Run the model with the bench's own ticks and por
    sources = [BENCHES / "refresh_check.sv", BENCHES / "logic_tb.sv", MODEL, RTL]
    lines = simulate("logic_tb", work, sources, read_plusargs(BENCHES / "sequence.args"))

    # Count the model's values that the bench leaves out. They feed only vref and idd,
    # which the bench does not read.
    left_out = [match.group(1) for match in map(MODEL_MISSING.match, lines) if match]
    if left_out:
        print(f"model values left out, read by vref and idd only: {len(left_out)}")

    # Echo the run, indented so that no line reads as a figure
    for line in lines:
        left_out_line = line.startswith("giasr_model: ") and "missing" in line
        if not left_out_line and "$finish" not in line:
            print("  " + line)

    return count_misses(lines)


def count_misses(lines):
    """Checks missed in a run that reached its end and listed every miss"""
    checks = int(match_one(CHECKS, lines, "logic_tb check count").group(1))
    missed = int(match_one(MISSED, lines, "logic_tb miss count").group(1))
    listed = sum(1 for line in lines if MISS.match(line))
    if listed != missed or checks == 0:
        raise BenchError(f"logic_tb listed {listed} misses of {missed}, in {checks} checks")
    match_one(FINISHED, lines, "logic_tb end")
    print(f"logic_tb: {missed} of {checks} checks missed")
    return missed


def reset_test(work, view, rtl=RTL):
    """Unknown outputs after reset, on the RTL or the gate netlist"""
    # Build on the RTL, or on a gate netlist no older than its sources
    bench = BENCHES / "reset_tb.sv"
    if view == "rtl":
        lines = simulate("reset_rtl", work, [rtl, bench])
    else:
        require(GATES)
        for source in GATE_SOURCES:
            if source.stat().st_mtime > GATES.stat().st_mtime:
                raise BenchError(f"{GATES} is older than {source}, run make rtl")
        cells = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
        for path in cells:
            require(path)
        lines = simulate("reset_gates", work, cells + [GATES, bench], defines=("FUNCTIONAL", "UNIT_DELAY=#1"))

    # Echo the run
    for line in lines:
        if "$finish" not in line:
            print("  " + line)

    return count_unknowns(lines, view)


def count_unknowns(lines, view):
    """Unknown outputs of a reset test, which must have run to its end"""
    # Reject a run that stops at its time limit, which has not covered its resets
    match_one(FINISHED, lines, f"reset test on the {view}")
    unknowns = int(match_one(UNKNOWNS, lines, f"reset test on the {view}").group(1))
    print(f"reset test on the {view}: {unknowns} unknown outputs")
    return unknowns


def main():
    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"missing tool: {tool}")
            return 1

    # Work in the run folder of signoff, or in build/ when run by hand
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "run")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    os.chdir(ROOT)

    try:
        print("== sequence checks around the behavioural model", flush=True)
        failures = logic_bench(work)
        print("== reset test on the RTL", flush=True)
        unknowns = reset_test(work, "rtl")
        print("== reset test on the gate netlist", flush=True)
        unknowns += reset_test(work, "gates")
    except BenchError as error:
        print(f"logic bench failed: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
