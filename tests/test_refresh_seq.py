"""Refresh sequencer tests in Icarus"""

import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "refresh_seq_tb.sv"
RTL = ROOT / "rtl" / "refresh_seq.sv"
GATES = ROOT / "build" / "refresh_seq" / "refresh_seq.v"
CELL_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

REFRESH = re.compile(r"^refresh (\d+): wake (-?\d+) trg (-?\d+) release (-?\d+)$")
SLEEP = re.compile(r"^refresh (\d+): sleep (\d+)$")


def simulate(tmp_path, sources, *plusargs, defines=()):
    program = tmp_path / "bench.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)] + [f"-D{name}" for name in defines]
    command += [str(source) for source in sources]
    print(" ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def sequence(lines):
    """Ticks of each refresh, as (wake, trg, release) and the sleep after it."""
    refreshes, sleeps = [], []
    for line in lines:
        match = REFRESH.match(line)
        if match:
            refreshes.append(tuple(int(value) for value in match.groups()[1:]))
        match = SLEEP.match(line)
        if match:
            sleeps.append(int(match.group(2)))
    return refreshes, sleeps


def check_normal(lines):
    assert "PASS" in lines, "\n".join(lines)
    assert not any(line.startswith("error") for line in lines)
    refreshes, sleeps = sequence(lines)
    assert refreshes == [(5, 8, 1), (5, 1, 1), (5, 1, 1), (5, 1, 1)]
    assert sleeps == [1, 10, 10]


def test_rtl_runs_the_refresh_sequence(tmp_path):
    check_normal(simulate(tmp_path, [RTL, BENCH]))


def test_skipped_count_drops_trg_with_en(tmp_path):
    lines = simulate(tmp_path, [RTL, BENCH], "+skip")
    assert "count forced from 5 to 6" in "\n".join(lines)
    assert "PASS" in lines
    refreshes, sleeps = sequence(lines)
    # trg falls on the edge that drops en, and the next refreshes are ordinary
    assert refreshes[1] == (5, 1, 0)
    assert refreshes[2:] == [(5, 1, 1), (5, 1, 1)]
    assert sleeps == [1, 10, 10]


def check_repeated(lines):
    assert "PASS" in lines, "\n".join(lines)
    assert any(line.startswith("gate latched at tick") for line in lines)
    refreshes, sleeps = sequence(lines)
    # the blocked refresh is repeated after one sleep tick, then the count is ordinary
    assert refreshes == [(5, 8, 1), (5, 1, 1), (5, 1, 1), (5, 1, 1)]
    assert sleeps == [1, 1, 10]


@pytest.mark.parametrize("when", ["+block", "+block_late"])
def test_blocked_sample_repeats_the_refresh(tmp_path, when):
    check_repeated(simulate(tmp_path, [RTL, BENCH], when))


def gate_models():
    if not GATES.is_file():
        pytest.fail(f"{GATES} is missing; run make all first")
    return [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]


def test_gate_netlist_repeats_a_blocked_refresh(tmp_path):
    check_repeated(simulate(tmp_path, gate_models() + [GATES, BENCH], "+block",
                            defines=("FUNCTIONAL", "UNIT_DELAY=#1")))


def test_gate_netlist_runs_the_refresh_sequence(tmp_path):
    if not GATES.is_file():
        pytest.fail(f"{GATES} is missing; run make all first")
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    check_normal(simulate(tmp_path, models + [GATES, BENCH], defines=("FUNCTIONAL", "UNIT_DELAY=#1")))
