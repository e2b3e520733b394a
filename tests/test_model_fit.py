"""Behavioural model and its fit"""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "giasr.sv"
RTL = ROOT / "rtl" / "refresh_seq.sv"
BENCH = ROOT / "tests" / "giasr_model_tb.sv"
HAND_PARAMETERS = ROOT / "tests" / "cases" / "model_hand.args"


def run_model(tmp_path, plusargs):
    program = tmp_path / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(program), str(MODEL), str(RTL), str(BENCH)]
    print(" ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


def test_model_holds_vref_with_hand_values(tmp_path):
    plusargs = HAND_PARAMETERS.read_text().split()
    lines = run_model(tmp_path, plusargs)
    assert not any("missing" in line for line in lines)
    falls = [line for line in lines if line.startswith("trg fall")]
    assert len(falls) == 4
    vref = float(next(line for line in lines if line.startswith("vref =")).split("=")[1])
    assert abs(vref - 1.2) < 1e-3


def test_model_reports_a_missing_value(tmp_path):
    plusargs = [word for word in HAND_PARAMETERS.read_text().split() if not word.startswith("+ch_f=")]
    lines = run_model(tmp_path, plusargs)
    assert "giasr_model: missing +ch_f" in lines
    vref = next(line for line in lines if line.startswith("vref =")).split("=")[1]
    assert vref.strip().lower() in ("nan", "-nan")
