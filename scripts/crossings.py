#!/usr/bin/env python3
"""Giasr crossing runs"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
JOBS = os.environ.get("CROSSINGS_JOBS", "4")

# Crossings of the specification's ranges that the sign-off corners leave out
CORNERS = """
[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 1.7
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_low_rc"
process = "ss"
vdd = 1.7
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_high_rc"
process = "ff"
vdd = 1.9
temp = 70
res = "high"
cap = "high"
"""

CONFIG = """# Scratch configuration of the crossing runs, written by scripts/crossings.py
include = "signoff/giasr.toml"
""" + CORNERS

# Shortest bench of each block, and the whole circuit once
BLOCK_BENCHES = ["ptat_start", "ptat_temp", "por_trip", "osc_edge", "osc_awake", "supply_gate", "core_dc",
                 "loop", "core_wake", "core_empty_hold"]
BLOCK_CORNERS = ["ss", "ff_hot_low", "ss_low_rc", "ff_high_rc"]
WHOLE_BENCHES = ["startup"]
WHOLE_CORNERS = ["ff_hot_low"]

DESCRIPTIONS = {
    "ss": "slow and cold: ss, 1.7 V, 0 C, high res and cap (the ss sign-off corner)",
    "ff_hot_low": "fast and hot at low supply: ff, 1.7 V, 70 C, low res and cap",
    "ss_low_rc": "passives against transistors: ss, 1.7 V, 0 C, low res and cap",
    "ff_high_rc": "passives against transistors: ff, 1.9 V, 70 C, high res and cap",
}


def simulate(config, benches, corners, out):
    command = ["signoff", "sim", str(config)] + benches + ["-j", JOBS, "--samples", "0",
                                                          "--corner", ",".join(corners), "--out", str(out)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, flush=True)
    table = Path(out) / "spec" / "table.md"
    if not table.is_file():
        raise RuntimeError(f"signoff sim wrote no {table}")
    return result.returncode, result.stdout, table.read_text()


def markdown_rows(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("|") and not set(line) <= set("|-: "):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    if len(rows) < 2:
        raise RuntimeError("the row table is empty")
    return rows


def list_table(rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def figure_lines(output, benches):
    return [line for line in output.splitlines() if line.split(" ", 1)[0] in benches and ":" in line]


def main():
    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossings.toml"
    config.write_text(CONFIG)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    # run the blocks, then the whole circuit
    print("crossing runs of the blocks", flush=True)
    block_code, block_output, block_table = simulate(config, BLOCK_BENCHES, BLOCK_CORNERS, folder / "blocks")
    print("crossing run of the whole circuit", flush=True)
    whole_code, whole_output, whole_table = simulate(config, WHOLE_BENCHES, WHOLE_CORNERS, folder / "whole")

    lines = [
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench runs once at the crossings of the specification's ranges that the sign-off",
        "corners leave out, and the whole circuit runs once fast and hot at low supply. The rows are judged by",
        "``signoff sim`` without mismatch samples (``--samples 0``), with every row at every crossing corner,",
        "on the schematics of every block but bgr_core, which is extracted from its layout (capacitance only).",
        "",
        f"These tables were written by ``make crossings`` (``scripts/crossings.py``) at commit {commit}.",
        "",
        "Corners",
        "-------",
        "",
    ]
    lines += [f"- ``{name}``: {text}" for name, text in DESCRIPTIONS.items()]
    lines += ["", "Blocks", "------", "", f"Benches: {', '.join(BLOCK_BENCHES)}.", ""]
    lines += list_table(markdown_rows(block_table))
    lines += ["", "Printed figures:", "", "::", ""]
    lines += ["   " + line for line in figure_lines(block_output, BLOCK_BENCHES)]
    lines += ["", "Whole circuit", "-------------", ""]
    lines += list_table(markdown_rows(whole_table))
    lines += ["", "Printed figures:", "", "::", ""]
    lines += ["   " + line for line in figure_lines(whole_output, WHOLE_BENCHES)]
    (ROOT / "doc" / "crossings.rst").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/crossings.rst; signoff sim exit codes {block_code} and {whole_code}")
    return 0 if block_code == 0 and whole_code == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
