"""Behavioural model, its fit and its measurements"""

import math
import os
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model  # noqa: E402
import model_fit as fit  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "giasr.sv"
RTL = ROOT / "rtl" / "refresh_seq.sv"
RECORDS = ROOT / "model" / "giasr_records.sv"
BENCH = ROOT / "tests" / "giasr_model_tb.sv"
HAND_PARAMETERS = ROOT / "tests" / "cases" / "model_hand.args"

TEMPERATURES = (0, 27, 70)
SUPPLY = 1.8


# piecewise-linear waveforms

def waveform(corners, moments):
    """Values at moments of the straight lines through corners, a list of (time, value)."""
    values = []
    for moment in moments:
        if moment <= corners[0][0]:
            values.append(corners[0][1])
            continue
        if moment >= corners[-1][0]:
            values.append(corners[-1][1])
            continue
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= moment <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
    return values


def pulses(edges, edge=1e-9, high=SUPPLY):
    """Corners of a logic signal that is high between each (rise, fall), and high from
    the start where the first rise is None."""
    corners = [(0.0, 0.0)]
    for rise, fall in edges:
        if rise is None:
            corners = [(0.0, high)]
        else:
            corners += [(rise, 0.0), (rise + edge, high)]
        corners += [(fall, high), (fall + edge, 0.0)]
    return corners


def moments_for(stop, step, corners_list):
    moments = {index * step for index in range(int(round(stop / step)) + 1)}
    for corners in corners_list:
        for moment, _ in corners:
            moments.update({moment, moment + 0.5e-9})
    return sorted(moment for moment in moments if moment <= stop)


# fits with known answers

def test_quadratic_through_three_temperatures():
    truth = (1.2, -2e-5, -3e-7)
    values = [fit.quadratic(truth, temperature - fit.T0) for temperature in TEMPERATURES]
    found = fit.fit_quadratic("step", TEMPERATURES, values)
    for index in range(3):
        assert found[f"step_{index}"] == pytest.approx(truth[index], rel=1e-9, abs=1e-15)


def test_core_output_fit_recovers_level_and_supply_slope():
    truth = {"vbg_v0": 1.201, "vbg_v1": -1.5e-5, "vbg_v2": -2e-6, "vbg_s0": 5e-4, "vbg_s1": 1e-6, "vbg_s2": 0.0}
    points = [{"temp": temperature, "vdd": supply, "vbg": fit.core_output(truth, temperature, supply)}
              for temperature in TEMPERATURES for supply in (1.7, 1.8, 1.9)]
    found = fit.fit_core_output(points, TEMPERATURES)
    for name, value in truth.items():
        assert found[name] == pytest.approx(value, rel=1e-7, abs=1e-12), name
    # a slope of the wrong size or sign would move the output at 1.9 V
    assert fit.core_output(found, 27, 1.9) - fit.core_output(found, 27, 1.8) == pytest.approx(5e-5, rel=1e-6)


def test_core_output_needs_two_supplies():
    points = [{"temp": temperature, "vdd": 1.8, "vbg": 1.2} for temperature in TEMPERATURES]
    with pytest.raises(FitError, match="two supplies"):
        fit.fit_core_output(points, TEMPERATURES)


def test_log_current_fit_of_a_rising_bias():
    currents = [0.6e-9 * math.exp(0.004 * (temperature - 27)) for temperature in TEMPERATURES]
    found = fit.fit_log_current("osc", TEMPERATURES, currents)
    assert found["osc_l0"] == pytest.approx(math.log(0.6e-9), rel=1e-9)
    assert found["osc_l1"] == pytest.approx(0.004, rel=1e-6)
    assert abs(found["osc_l2"]) < 1e-12
    assert fit.log_current(found, "osc", 50) == pytest.approx(0.6e-9 * math.exp(0.092), rel=1e-9)


def test_log_current_must_be_positive():
    with pytest.raises(FitError, match="must be positive"):
        fit.fit_log_current("leak", TEMPERATURES, [1e-12, -1e-13, 3e-10])


def test_hold_leakage_keeps_its_sign():
    # into the node when cold, out of it when hot, as a leaky switch would make it
    currents = [2e-16, 3e-17, -5e-13]
    found = fit.fit_hold_leakage(TEMPERATURES, currents)
    for temperature, current in zip(TEMPERATURES, currents):
        assert fit.hold_leakage(found, temperature) == pytest.approx(current, rel=1e-9)
    assert fit.hold_leakage(found, 80) < -5e-13


def test_tick_charge_reproduces_the_simulated_ticks():
    ticks = [1.07e-3, 1.0e-3, 0.68e-3]
    osc = [0.59e-9, 0.66e-9, 0.76e-9]
    leak = [4e-12, 3e-11, 3e-10]
    parameters = {}
    parameters.update(fit.fit_log_current("osc", TEMPERATURES, osc))
    parameters.update(fit.fit_log_current("leak", TEMPERATURES, leak))
    parameters.update(fit.fit_tick_charge("qsleep", TEMPERATURES, ticks, [a + b for a, b in zip(osc, leak)]))
    for temperature, tick in zip(TEMPERATURES, ticks):
        assert fit.sleep_tick(parameters, temperature) == pytest.approx(tick, rel=1e-9)
    # the charge of a tick at 27 C is the tick times its current
    assert parameters["qsleep_0"] == pytest.approx(1.0e-3 * 0.69e-9, rel=1e-9)


def test_tick_must_be_positive():
    with pytest.raises(FitError, match="must be positive"):
        fit.fit_tick_charge("qawake", TEMPERATURES, [9e-6, 0.0, 8e-6], [5e-8, 5.5e-8, 7e-8])


def test_fit_needs_three_temperatures():
    with pytest.raises(FitError, match="3 distinct points"):
        fit.fit_quadratic("isleep", (0, 27, 27), [1e-8, 2e-8, 3e-8])


# trim fit

TRIM_CODES = (-32, -24, -16, -8, 0, 8, 16, 24, 31)
TRIM_TRUTH = {"trim_1": 1.32e-3, "trim_2": -4e-7, "trim_3": 2e-9}


def trim_points(truth=TRIM_TRUTH, codes=TRIM_CODES, untrimmed=1.2004):
    return [{"code": code, "vbg": untrimmed * fit.trim_factor(truth, code)} for code in codes]


def test_trim_fit_recovers_a_known_cubic():
    found = fit.fit_trim(trim_points())
    print("trim fit", found)
    assert found == pytest.approx(TRIM_TRUTH, rel=1e-6)
    for code in (-32, 31):
        assert 1.2004 * fit.trim_factor(found, code) == pytest.approx(1.2004 * fit.trim_factor(TRIM_TRUTH, code),
                                                                      abs=1e-9)


def test_trim_fit_ignores_the_order_of_the_codes():
    points = trim_points()
    swapped = list(reversed(points))
    swapped[0], swapped[4] = swapped[4], swapped[0]
    assert fit.fit_trim(swapped) == pytest.approx(fit.fit_trim(points), rel=1e-9)


TRIM_LOG = "".join(f"trim code={point['code']} vbg={point['vbg']:.6g}\n" for point in trim_points())


def test_trim_points_are_read_from_the_log():
    found = fit.fit_trim(fit.read_points(TRIM_LOG, "trim", ["code", "vbg"]))
    assert 1.2004 * fit.trim_factor(found, -32) == pytest.approx(1.2004 * fit.trim_factor(TRIM_TRUTH, -32), abs=20e-6)


def test_garbled_trim_line_fails():
    with pytest.raises(FitError, match="vbg=1.1S"):
        fit.read_points(TRIM_LOG.replace("vbg=1.2004", "vbg=1.1S"), "trim", ["code", "vbg"])


@pytest.mark.parametrize("change, message", [
    (lambda points: points + [dict(points[1])], "appears twice"),
    (lambda points: [point for point in points if point["code"] != 0], "no code 0"),
    (lambda points: points[:-1] + [{"code": 40, "vbg": 1.25}], "not a code"),
    (lambda points: points[:-1] + [{"code": 30.5, "vbg": 1.25}], "not a code"),
    (lambda points: points[3:6], "distinct points"),
])
def test_bad_trim_points_fail(change, message):
    with pytest.raises(FitError, match=message):
        fit.fit_trim(change(trim_points()))


# reading the block simulations

LOG = """Note: Simulation executed from .control section
sleep temp=0 vbg=0.3 ihold=2.8e-17 ib_osc=5.9e-10
sleep temp=27 vbg=0.22 ihold=1.2e-15 ib_osc=6.6e-10
sleep temp=70 vbg=0.03 ihold=3.5e-14 ib_osc=7.6e-10
"""


def test_points_are_read_from_the_log():
    points = fit.read_points(LOG, "sleep", ["temp", "ihold", "ib_osc"])
    assert fit.at_temperatures(points, "ib_osc", TEMPERATURES) == [5.9e-10, 6.6e-10, 7.6e-10]


def test_garbled_number_fails():
    with pytest.raises(FitError, match="ihold=1.2e-1S"):
        fit.read_points(LOG.replace("ihold=1.2e-15", "ihold=1.2e-1S"), "sleep", ["temp", "ihold"])


def test_missing_value_fails():
    with pytest.raises(FitError, match="no ib_osc"):
        fit.read_points(LOG.replace(" ib_osc=6.6e-10", ""), "sleep", ["temp", "ib_osc"])


def test_missing_lines_fail():
    with pytest.raises(FitError, match="no 'awake' lines"):
        fit.read_points(LOG, "awake", ["temp"])


def test_missing_temperature_fails():
    points = fit.read_points(LOG.replace("sleep temp=70", "sleep temp=60"), "sleep", ["temp", "ib_osc"])
    with pytest.raises(FitError, match="0 values of ib_osc at 70 C"):
        fit.at_temperatures(points, "ib_osc", TEMPERATURES)


def test_plusargs_refuse_a_value_that_is_not_finite(tmp_path):
    with pytest.raises(FitError, match="ch_f"):
        fit.write_plusargs({"vbg_v0": 1.2, "ch_f": math.nan}, tmp_path / "model.args")


# measurements of the block simulations

def timer_table(sleep_tick=1e-3, awake_tick=9e-6, sleep_rises=4):
    sleep_end = model.SLEEP_START + 0.2e-3 + sleep_rises * sleep_tick
    rises = [model.SLEEP_START + 0.2e-3 + number * sleep_tick for number in range(sleep_rises)]
    edges = [(rise, rise + 7e-6) for rise in rises]
    edges += [(sleep_end + 3e-6 + number * awake_tick, sleep_end + 3.25e-6 + number * awake_tick)
              for number in range(8)]
    clk = pulses(edges)
    fast = [(0.0, SUPPLY), (model.SLEEP_START, SUPPLY), (model.SLEEP_START + 1e-9, 0.0),
            (sleep_end, 0.0), (sleep_end + 1e-9, SUPPLY)]
    stop = sleep_end + 80e-6
    moments = moments_for(stop, 2e-6, [clk, fast])
    fast_level = waveform(fast, moments)
    # the supply sources read the current flowing into the blocks as positive
    return {
        "time": moments,
        "v(clk)": waveform(clk, moments),
        "i(vosc_supply)": [300e-9 if level > 0.9 else 6e-9 for level in fast_level],
        "i(vpor_supply)": [7e-9 for _ in moments],
    }, sleep_end


def test_timer_ticks_and_currents():
    data, sleep_end = timer_table()
    found = model.timer_figures(data, SUPPLY, sleep_end)
    assert found["sleep_tick"] == pytest.approx(1e-3, rel=1e-6)
    assert found["awake_tick"] == pytest.approx(9e-6, rel=1e-6)
    assert found["high_sleep"] == pytest.approx(7e-6, rel=1e-3)
    assert found["high_awake"] == pytest.approx(0.25e-6, rel=1e-3)
    assert found["osc_sleep"] == pytest.approx(6e-9, rel=1e-6)
    assert found["osc_awake"] == pytest.approx(300e-9, rel=1e-6)
    assert found["por_sleep"] == pytest.approx(7e-9, rel=1e-6)


def test_timer_needs_three_sleep_ticks():
    data, sleep_end = timer_table(sleep_rises=2)
    with pytest.raises(MeasureError, match="2 clk rises while fast was low"):
        model.timer_figures(data, SUPPLY, sleep_end)


def test_timer_without_a_supply_column_fails():
    data, sleep_end = timer_table()
    del data["i(vpor_supply)"]
    with pytest.raises(MeasureError, match="no column i\\(vpor_supply\\)"):
        model.timer_figures(data, SUPPLY, sleep_end)


def sequencer_table(leakage=0.5e-9, charge=180e-15):
    rises = [10e-6 * number for number in range(1, 9)]
    clk = pulses([(rise, rise + 0.25e-6) for rise in rises])
    # each clock cycle draws its charge as a 1 us pulse after the rise
    draw = [(0.0, leakage)]
    for rise in rises:
        draw += [(rise, leakage), (rise + 1e-9, leakage + charge / 1e-6),
                 (rise + 1e-6, leakage + charge / 1e-6), (rise + 1e-6 + 1e-9, leakage)]
    moments = moments_for(90e-6, 0.5e-6, [clk, draw])
    # the supply source reads the current it delivers as negative
    return {"time": moments, "v(clk)": waveform(clk, moments),
            "i(vsupply)": [-value for value in waveform(draw, moments)]}


def test_sequencer_leakage_and_clock_charge():
    found = model.sequencer_figures(sequencer_table(), SUPPLY)
    assert found["leakage"] == pytest.approx(0.5e-9, rel=1e-6)
    assert found["charge"] == pytest.approx(180e-15, rel=1e-3)


def test_sequencer_needs_clock_edges():
    data = sequencer_table()
    data["v(clk)"] = [0.0 for _ in data["time"]]
    with pytest.raises(MeasureError, match="clk rises"):
        model.sequencer_figures(data, SUPPLY)


def held_table(droop_per_second=-0.5):
    # awake and sampling from the start, asleep from 2 us, then one refresh with a 9 us tick
    en = pulses([(None, 2e-6), (100e-6, 163e-6)])
    trg = pulses([(None, 1e-6), (145e-6, 154e-6)])
    vref = [(0.0, 1.2), (154e-6, 1.201), (1.163e-3, 1.201 + droop_per_second * (1.163e-3 - 154e-6))]
    moments = moments_for(1.163e-3, 1e-6, [en, trg, vref])
    return {"time": moments, "v(en)": waveform(en, moments), "v(trg)": waveform(trg, moments),
            "v(vref)": waveform(vref, moments), "v(vbg)": [1.201 for _ in moments]}


def test_held_vref_at_the_end_of_the_run():
    found = model.held_figures(held_table(), SUPPLY)
    assert found["delay"] == pytest.approx(1.163e-3 - 1e-6 - 154e-6, rel=1e-6)
    assert found["vref"] == pytest.approx(1.201 - 0.5 * found["delay"], abs=1e-9)


def test_held_vref_of_a_rising_hold_node():
    found = model.held_figures(held_table(droop_per_second=0.5), SUPPLY)
    assert found["vref"] == pytest.approx(1.201 + 0.5 * found["delay"], abs=1e-9)


def test_held_vref_needs_one_sample():
    data = held_table()
    data["v(trg)"] = waveform(pulses([(None, 1e-6)]), data["time"])
    with pytest.raises(MeasureError, match="0 rises of trg"):
        model.held_figures(data, SUPPLY)


def test_held_vref_needs_en_to_fall_after_the_sample():
    data = held_table()
    data["v(en)"] = waveform(pulses([(None, 2e-6), (100e-6, 2e-3)]), data["time"])
    with pytest.raises(MeasureError, match="en did not fall after trg"):
        model.held_figures(data, SUPPLY)


# the model in Icarus

def build(tmp_path, sources):
    program = tmp_path / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(program)] + [str(source) for source in sources]
    print(" ".join(command))
    built = subprocess.run(command, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return program


def run_model(tmp_path, sources, plusargs):
    program = build(tmp_path, sources)
    run = subprocess.run(["vvp", "-n", str(program), *plusargs], capture_output=True, text=True)
    print(run.stdout)
    return run


def hand_values(**changes):
    values = {}
    for word in HAND_PARAMETERS.read_text().split():
        name, value = word[1:].split("=", 1)
        values[name] = value
    values.update({name: str(value) for name, value in changes.items()})
    return [f"+{name}={value}" for name, value in values.items()]


def test_model_holds_vref_with_hand_values(tmp_path):
    run = run_model(tmp_path, [MODEL, RTL, BENCH], hand_values())
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert not any("missing" in line for line in lines)
    falls = [line for line in lines if line.startswith("trg fall")]
    assert len(falls) == 4
    vref = float(next(line for line in lines if line.startswith("vref =")).split("=")[1])
    assert abs(vref - 1.2) < 1e-3


def test_model_reports_a_missing_value(tmp_path):
    plusargs = [word for word in hand_values() if not word.startswith("+ch_f=")]
    run = run_model(tmp_path, [MODEL, RTL, BENCH], plusargs)
    lines = run.stdout.splitlines()
    assert "giasr_model: missing +ch_f" in lines
    vref = next(line for line in lines if line.startswith("vref =")).split("=")[1]
    assert vref.strip().lower() in ("nan", "-nan")


def records(tmp_path, **changes):
    plusargs = hand_values(**changes) + ["+corner_vdd=1.8", "+corner_temp=27", "+agree_delay_s=1e-3", "+periods=2"]
    run = run_model(tmp_path, [MODEL, RTL, RECORDS], plusargs)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


def test_records_pick_the_worst_hold_error_when_cold(tmp_path):
    # leakage out of the node, largest at 0 C
    figures = records(tmp_path, step_0=0, hold_l0=-4.6, hold_l1=0.069)
    assert figures["hold_error_temp_c"] == 0
    droop = 1e-15 * math.sinh(4.6 + 0.069 * 27) / 12e-12 * figures["period_ms"] * 1e-3 * 1e3
    assert figures["hold_error_mv"] > 0.5 * droop


def test_records_pick_the_worst_hold_error_when_hot(tmp_path):
    figures = records(tmp_path, step_0=0, hold_l0=-4.6, hold_l1=-0.069)
    assert figures["hold_error_temp_c"] == 70


def test_records_average_current_of_a_known_duty(tmp_path):
    # with no clock or tail charge and no extra while fast is high, the average is
    # the sleep current plus the core current for the share of time that en is high
    figures = records(tmp_path, ifast_0=0, clk_charge_0=0, sleep_tail_0=0)
    period = figures["period_ms"] * 1e-3
    awake_tick = 5.04e-13 / math.exp(-16.7)
    expected = 50e-9 + 3.6e-6 * 7 * awake_tick / period
    assert figures["iavg_na"] == pytest.approx(expected * 1e9, rel=0.01)


def test_records_average_current_counts_the_tail_charge(tmp_path):
    # 10 pC at each fall of en adds 10 pC a period
    without = records(tmp_path, sleep_tail_0=0)
    tail = records(tmp_path, sleep_tail_0=10e-12)
    assert tail["iavg_na"] - without["iavg_na"] == pytest.approx(10e-12 / (without["period_ms"] * 1e-3) * 1e9,
                                                                 rel=0.01)


def held_at_code(tmp_path, code):
    plusargs = hand_values() + ["+corner_vdd=1.8", "+corner_temp=27", "+agree_delay_s=1e-3", "+periods=2",
                                f"+trim_code={code}", "+held_only"]
    run = run_model(tmp_path, [MODEL, RTL, RECORDS], plusargs)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if line.startswith("vref_held_v = ")]
    assert len(lines) == 1
    assert not any(line.startswith("iavg_na") for line in run.stdout.splitlines())
    return float(lines[0].split(" = ")[1])


def test_model_follows_the_trim_code(tmp_path):
    # the hand values move the core output by 0.13 % a code
    untrimmed = held_at_code(tmp_path, 0)
    for code in (-32, 31):
        shift = held_at_code(tmp_path, code) - untrimmed
        print(f"code {code}: {shift * 1e3:.3f} mV")
        assert shift == pytest.approx(1.2 * 1.3e-3 * code, rel=1e-3)


def test_model_takes_ticks_from_a_bench(tmp_path):
    timer = ("osc_", "leak_", "fast_", "qsleep_", "qawake_")
    plusargs = [word for word in hand_values() if not word[1:].startswith(timer)]
    plusargs += ["+tick_sleep_s=2e-4", "+tick_awake_s=5e-6"]
    run = run_model(tmp_path, [MODEL, RTL, BENCH], plusargs)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert not any("missing" in line for line in lines)
    rises = [float(line.split()[3]) for line in lines if line.startswith("en rise")]
    # 10 sleep ticks and 7 awake ticks from one en rise to the next
    assert rises[-1] - rises[-2] == pytest.approx((10 * 2e-4 + 7 * 5e-6) * 1e6, rel=1e-6)
