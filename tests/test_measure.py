"""Bench measurement tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

SUPPLY = 1.8


AWAKE_TICK = 9e-6
CLOCK_TO_OUTPUT = 2e-9


def pulse_train(time, edges, ramp=10e-9):
    """A logic signal that is high between each pair of edges, with linear ramps; a fall of None stays high."""
    values = []
    for moment in time:
        level = 0.0
        for rise, fall in edges:
            fall = math.inf if fall is None else fall
            if rise <= moment < fall:
                level = max(level, min(1.0, (moment - rise) / ramp))
            elif fall <= moment < fall + ramp:
                level = max(level, 1.0 - (moment - fall) / ramp)
        values.append(level * SUPPLY)
    return values


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def sequence(starts, stop, wake=None, width=None, release=None, sleep=None):
    """Clock edges and en and trg pulses of a refresh at each start, 9 us awake ticks.

    The tick counts of each refresh may be given, so that wrong sequences can be built. Sleep
    ticks are spread evenly up to the next start, and run at 1 ms after the last refresh."""
    count = len(starts)
    wake = wake or [5] * count
    width = width or [8] + [1] * (count - 1)
    release = release or [1] * count
    sleep = sleep or [1] + [10] * (count - 1)
    edges = [starts[0] - AWAKE_TICK * step for step in (3, 2, 1)]
    en, trg = [], []
    for number, start in enumerate(starts):
        last = wake[number] + width[number] + release[number]
        awake = [start + AWAKE_TICK * step for step in range(last + 1)]
        edges += awake
        en.append((awake[0] + CLOCK_TO_OUTPUT, awake[-1] + CLOCK_TO_OUTPUT))
        trg.append((awake[wake[number]] + CLOCK_TO_OUTPUT, awake[wake[number] + width[number]] + CLOCK_TO_OUTPUT))
        if number + 1 < count:
            period = (starts[number + 1] - awake[-1]) / sleep[number]
            edges += [awake[-1] + period * step for step in range(1, sleep[number])]
        else:
            moment = awake[-1] + 1e-3
            while moment < stop:
                edges.append(moment)
                moment += 1e-3
    return edges, en, trg


def sample_times(stop, edges):
    near = [edge + offset for edge in edges for offset in (0, 1e-9, 2e-9, 4e-9, 12e-9, 14e-9, 0.1e-6, 0.11e-6)]
    return sorted(set(grid(stop, 20e-6) + [moment for moment in near if moment <= stop]))


def logic_table(edges, en, trg, stop):
    time = sample_times(stop, edges + [moment for pulse in en + trg for moment in pulse if moment is not None])
    return {"time": time, "v(xdut.clk)": pulse_train(time, [(edge, edge + 0.1e-6) for edge in edges], ramp=1e-9),
            "v(xdut.en)": pulse_train(time, en), "v(xdut.trg)": pulse_train(time, trg)}


def refresh_table(starts, drops, stop=40e-3):
    """Refresh waveform with a right sequence: each refresh leaves VREF dropping by its own amount."""
    edges, en, trg = sequence(starts, stop)
    table = logic_table(edges, en, trg, stop)
    time = table["time"]
    vref = []
    for moment in time:
        value = 1.2
        for (_, fall), drop in zip(trg, drops):
            if moment >= fall:
                value = 1.2 - drop * min(1.0, (moment - fall) / 5e-3)
        vref.append(value)
    table["v(vref)"] = vref
    table["v(xdut.vbg)"] = [1.2 for _ in time]
    return table


def check(table):
    return measure.refreshes(table["time"], table["v(xdut.clk)"], table["v(xdut.en)"], table["v(xdut.trg)"], SUPPLY)


# edges and averages

def test_crossings_tell_rising_from_falling():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    signal = [0.0, 2.0, 0.0, 2.0, 0.0]
    print("triangle edges")
    assert measure.crossings(time, signal, 1.0, True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, signal, 1.0, False) == pytest.approx([1.5, 3.5])


def test_window_average_of_a_quarter_duty_pulse():
    time = grid(1e-3, 1e-6)
    current = [4e-6 if (moment % 100e-6) < 25e-6 else 0.0 for moment in time]
    print("pulse average")
    assert measure.window_average(time, current, 0.0, 1e-3) == pytest.approx(1e-6, rel=0.05)
    doubled = [2 * value for value in current]
    assert measure.window_average(time, doubled, 0.0, 1e-3) == pytest.approx(2e-6, rel=0.05)


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.window_average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# settling

@pytest.mark.parametrize("tau", [10e-6, 20e-6])
def test_settling_of_an_exponential(tau):
    time = grid(300e-6, 0.1e-6)
    rising = [1.2 * (1 - math.exp(-moment / tau)) for moment in time]
    print(f"settling with tau {tau}")
    assert measure.settling_time(time, rising, 1.2, 0.012) == pytest.approx(tau * math.log(100), rel=0.01)


def test_settling_from_above():
    time = grid(300e-6, 0.1e-6)
    falling = [1.2 + 0.6 * math.exp(-moment / 10e-6) for moment in time]
    assert measure.settling_time(time, falling, 1.2, 0.012) == pytest.approx(10e-6 * math.log(50), rel=0.01)


def test_late_excursion_counts():
    time = grid(300e-6, 0.1e-6)
    signal = [1.2 if not 200e-6 <= moment < 210e-6 else 1.1 for moment in time]
    assert measure.settling_time(time, signal, 1.2, 0.012) == pytest.approx(210e-6, abs=0.2e-6)


def test_unsettled_signal_fails():
    time = grid(100e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, [0.5 for _ in time], 1.2, 0.012)


# temperature coefficient

def test_box_tc_of_a_linear_slope():
    temperature = [float(step) for step in range(0, 75, 5)]
    voltage = [1.2 + 10e-6 * degrees for degrees in temperature]
    expected = 700e-6 / (1.20035 * 70) * 1e6
    print("box method")
    assert measure.box_tc_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-3)
    falling = [1.2 - 20e-6 * degrees for degrees in temperature]
    assert measure.box_tc_ppm(temperature, falling) == pytest.approx(2 * 700e-6 / (1.1993 * 70) * 1e6, rel=1e-3)


def test_box_tc_needs_a_span():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27.0, 27.0], [1.2, 1.21])


# refresh sequences

def test_right_sequence_passes():
    table = refresh_table([1e-3, 2.5e-3, 12.5e-3], [0.0, 0.0, 0.0], stop=14e-3)
    done = check(table)
    print("right sequence", done)
    assert len(done) == 3
    assert [one["sample_ticks"] for one in done] == [8, 1, 1]
    assert [one["sleep_ticks"] for one in done] == [1, 10, None]
    assert done[0]["trg_rise"] - done[0]["en_rise"] == pytest.approx(45e-6, abs=0.1e-6)
    assert done[0]["trg_fall"] - done[0]["trg_rise"] == pytest.approx(72e-6, abs=0.1e-6)
    assert done[1]["trg_fall"] - done[1]["trg_rise"] == pytest.approx(9e-6, abs=0.1e-6)


def test_run_ending_inside_a_refresh_passes():
    edges, en, trg = sequence([1e-3, 2.5e-3], 4e-3)
    stop = trg[1][0] + 3e-6
    done = check(logic_table([edge for edge in edges if edge < stop], en[:1] + [(en[1][0], None)],
                             trg[:1] + [(trg[1][0], None)], stop))
    assert len(done) == 1


@pytest.mark.parametrize("fault, message", [
    ({"wake": [5, 4, 5]}, "raised trg after 4 ticks"),
    ({"wake": [5, 6, 5]}, "raised trg after 6 ticks"),
    ({"width": [10, 1, 1]}, "lasted 10 ticks, not 8"),
    ({"width": [8, 2, 1]}, "lasted 2 ticks, not 1"),
    ({"release": [1, 0, 1]}, "fell 0 ticks after trg"),
    ({"sleep": [1, 9, 10]}, "9 sleep ticks, not 10"),
    ({"sleep": [2, 10, 10]}, "2 sleep ticks, not 1"),
])
def test_wrong_sequence_fails(fault, message):
    edges, en, trg = sequence([1e-3, 2.5e-3, 12.5e-3], 14e-3, **fault)
    print(f"sequence with {fault}")
    with pytest.raises(measure.MeasureError, match=message):
        check(logic_table(edges, en, trg, 14e-3))


def test_skipped_count_fails():
    # the count steps over one awake tick: trg rises on the fourth edge after en
    edges, en, trg = sequence([1e-3, 2.5e-3, 12.5e-3], 14e-3)
    skipped = edges.index(en[1][0] - CLOCK_TO_OUTPUT) + 2
    del edges[skipped]
    with pytest.raises(measure.MeasureError, match="raised trg after 4 ticks"):
        check(logic_table(edges, en, trg, 14e-3))


def test_trg_outliving_en_fails():
    edges, en, trg = sequence([1e-3, 2.5e-3, 12.5e-3], 14e-3)
    late = [edge for edge in edges if edge > en[1][1]][3]
    trg[1] = (trg[1][0], late + CLOCK_TO_OUTPUT)
    with pytest.raises(measure.MeasureError, match="outside a pulse of en"):
        check(logic_table(edges, en, trg, 14e-3))


def test_trg_held_at_the_end_of_the_run_fails():
    edges, en, trg = sequence([1e-3, 2.5e-3], 6e-3)
    trg[1] = (trg[1][0], None)
    with pytest.raises(measure.MeasureError, match="outside a pulse of en"):
        check(logic_table(edges, en, trg, 6e-3))


def test_output_edge_without_a_clock_edge_fails():
    # en falls half a tick after its edge, as when a flip-flop changes state with clk steady
    edges, en, trg = sequence([1e-3, 2.5e-3, 12.5e-3], 14e-3)
    en[1] = (en[1][0], en[1][1] + AWAKE_TICK / 2)
    with pytest.raises(measure.MeasureError, match="no clk edge"):
        check(logic_table(edges, en, trg, 14e-3))


def test_missing_power_up_trg_fails():
    edges, en, trg = sequence([1e-3, 2.5e-3, 12.5e-3], 14e-3)
    with pytest.raises(measure.MeasureError, match="has no trg"):
        check(logic_table(edges, en, trg[1:], 14e-3))


# a refresh that the supply gate blocked, repeated after one sleep tick

REPEATED = [1e-3, 2.5e-3, 3.6e-3, 14e-3]
REPEATED_SLEEP = [1, 1, 10, 10]


def latched_table(starts, sleep, blocked, stop=16e-3):
    """Refreshes at starts with the gate latched from 3 us into the trg of each refresh in blocked
    until 20 ns after its en falls, as the gate clears it."""
    edges, en, trg = sequence(starts, stop, sleep=sleep)
    table = logic_table(edges, en, trg, stop)
    latches = [(trg[number][0] + 3e-6, en[number][1] + 20e-9) for number in blocked]
    table["v(xdut.latched)"] = pulse_train(table["time"], latches)
    return table


def check_latched(table):
    return measure.refreshes(table["time"], table["v(xdut.clk)"], table["v(xdut.en)"], table["v(xdut.trg)"], SUPPLY,
                             table["v(xdut.latched)"])


def test_blocked_refresh_repeated_after_one_sleep_tick_passes():
    done = check_latched(latched_table(REPEATED, REPEATED_SLEEP, [1]))
    print("repeated refresh", done)
    assert len(done) == 4
    assert [one["blocked"] for one in done] == [False, True, False, False]
    assert [one["sleep_ticks"] for one in done] == [1, 1, 10, None]


def test_blocked_power_up_refresh_keeps_its_single_sleep_tick():
    done = check_latched(latched_table([1e-3, 2.5e-3, 12.5e-3], None, [0], stop=14e-3))
    assert [one["blocked"] for one in done] == [True, False, False]
    assert [one["sleep_ticks"] for one in done] == [1, 10, None]


def test_repeat_without_the_latched_signal_fails():
    table = latched_table(REPEATED, REPEATED_SLEEP, [1])
    with pytest.raises(measure.MeasureError, match="1 sleep ticks, not 10"):
        check(table)


def test_repeat_of_a_refresh_that_did_not_latch_fails():
    table = latched_table(REPEATED, REPEATED_SLEEP, [])
    with pytest.raises(measure.MeasureError, match="1 sleep ticks, not 10"):
        check_latched(table)


def test_repeat_after_the_wrong_refresh_fails():
    table = latched_table(REPEATED, REPEATED_SLEEP, [2])
    with pytest.raises(measure.MeasureError, match="refresh at 2500.0 us was followed by 1 sleep ticks, not 10"):
        check_latched(table)


def test_blocked_refresh_not_repeated_fails():
    table = latched_table([1e-3, 2.5e-3, 12.5e-3], None, [1], stop=14e-3)
    with pytest.raises(measure.MeasureError, match="gate blocked at 2500.0 us was followed by 10 sleep ticks, not 1"):
        check_latched(table)


def test_latched_outside_a_refresh_fails():
    table = latched_table([1e-3, 2.5e-3, 12.5e-3], None, [], stop=14e-3)
    table["v(xdut.latched)"] = pulse_train(table["time"], [(5e-3, 5.1e-3)])
    with pytest.raises(measure.MeasureError, match="latched rose at 50[0-9][0-9].0 us outside a pulse of en"):
        check_latched(table)


def test_missing_clock_fails():
    table = refresh_table([1e-3, 2.5e-3, 12.5e-3], [0.0, 0.0, 0.0], stop=14e-3)
    del table["v(xdut.clk)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.hold(table, SUPPLY)


@pytest.mark.parametrize("drops", [(0.5e-3, 1e-3, 3e-3, 0.5e-3), (0.5e-3, 3e-3, 1e-3, 0.5e-3)])
def test_hold_picks_the_worst_interval(drops):
    table = refresh_table([1e-3, 6e-3, 16e-3, 26e-3], drops, stop=30e-3)
    print(f"hold with drops {drops}")
    figures = measure.hold(table, SUPPLY)
    assert figures["intervals"] == 2
    assert figures["error_mv"] == pytest.approx(3.0, rel=0.02)
    assert figures["en_to_trg_us"] == pytest.approx(45.0, abs=0.1)
    assert figures["period_ms"] == pytest.approx(10.0, abs=0.01)


def test_hold_needs_two_ordinary_refreshes():
    table = refresh_table([1e-3, 6e-3], [1e-3, 1e-3], stop=10e-3)
    with pytest.raises(measure.MeasureError):
        measure.hold(table, SUPPLY)


def test_startup_settles_against_the_first_ordinary_refresh():
    table = refresh_table([1e-3, 2.5e-3], [0.0, 0.0], stop=4e-3)
    time = table["time"]
    # a first sample 30 mV low, corrected by the ordinary refresh
    table["v(vref)"] = [0.0 if moment < 1.117e-3 else (1.17 if moment < 2.554e-3 else 1.2) for moment in time]
    figures = measure.startup(table, SUPPLY)
    print("startup", figures)
    assert figures["vref_v"] == pytest.approx(1.2)
    assert figures["first_sample_v"] == pytest.approx(1.17)
    assert figures["t_settle_ms"] == pytest.approx(2.554, abs=0.01)


def test_startup_without_an_ordinary_refresh_fails():
    table = refresh_table([1e-3], [0.0], stop=4e-3)
    with pytest.raises(measure.MeasureError):
        measure.startup(table, SUPPLY)


def test_refresh_period_current_and_worst_vref():
    starts = [1e-3, 2.5e-3, 12.5e-3]
    table = refresh_table(starts, [0.0, 4e-3, 0.0], stop=14e-3)
    time = table["time"]
    # 4 uA while awake, 60 nA asleep, drawn from the supply as a negative source current
    table["i(vsupply)"] = [-(4e-6 if any(start <= moment < start + 63e-6 for start in starts[1:]) else 60e-9)
                           for moment in time]
    figures = measure.refresh_period(table, SUPPLY)
    expected = (4e-6 * 63e-6 + 60e-9 * (10e-3 - 63e-6)) / 10e-3 * 1e9
    print("refresh period", figures)
    assert figures["iavg_na"] == pytest.approx(expected, rel=0.05)
    assert figures["period_ms"] == pytest.approx(10.0, abs=0.01)
    assert figures["vref_v"] == pytest.approx(1.196, abs=1e-4)
    # VREF falls 4 mV in the 5 ms after trg, less the tick to the fall of en and the first 0.2 ms
    assert figures["droop_mv"] == pytest.approx(4 * (5e-3 - 0.2e-3 - 9e-6) / 5e-3, abs=0.05)


def hold_table(start_v, stop_v):
    """VREF held from 0 to 10 ms, moving linearly from start_v at 0.2 ms to stop_v at 10 ms."""
    time = grid(10e-3, 10e-6)
    slope = (stop_v - start_v) / (10e-3 - 0.2e-3)
    return {"time": time, "v(vref)": [start_v + slope * (moment - 0.2e-3) for moment in time]}


def test_droop_of_a_known_fall():
    table = hold_table(1.20108, 1.19967)
    # en falls at 0 and rises again 1 us after the end of the ramp
    fall = measure.droop(table, 0.0, 10e-3 + 1e-6)
    print(f"droop {fall * 1e3:.4f} mV")
    assert fall * 1e3 == pytest.approx(1.41, abs=1e-6)


def test_droop_tells_a_rise_from_a_fall():
    falling = measure.droop(hold_table(1.2003, 1.2), 0.0, 10e-3 + 1e-6)
    rising = measure.droop(hold_table(1.2, 1.2003), 0.0, 10e-3 + 1e-6)
    assert falling * 1e3 == pytest.approx(0.3, abs=1e-6)
    assert rising * 1e3 == pytest.approx(-0.3, abs=1e-6)


def test_droop_without_vref_fails():
    table = hold_table(1.2, 1.2)
    del table["v(vref)"]
    with pytest.raises(measure.MeasureError, match="no column v\\(vref\\)"):
        measure.droop(table, 0.0, 10e-3)


def test_droop_of_an_empty_hold_fails():
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.droop(hold_table(1.2, 1.2), 5e-3, 5.1e-3)


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" time v(vref)\n 0 1.2\n 1e-6 1.2\n 2e-6 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" time v(vref) v(vbg)\n 0 1.2 1.2\n 1e-6 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))


def test_command_fails_without_its_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert measure.main(["startup"]) == 1
    assert "failed" in capsys.readouterr().err


def test_command_reads_a_table(tmp_path, monkeypatch, capsys):
    temperature = list(range(0, 75, 5))
    rows = "".join(f" {degrees} {1.2 + 1e-5 * degrees}\n" for degrees in temperature)
    (tmp_path / "tempco.txt").write_text(" temp-sweep v(vref)\n" + rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tempco"]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("tc_ppm = ")[1].split()[0])
    assert value == pytest.approx(8.33, rel=0.01)


# trim steps

def trim_table(step, growth):
    """VREF over the 64 codes, 1.2 V at code 0, each step larger than the last by growth."""
    codes = list(range(-32, 32))
    vref, value = [], 1.2
    steps = {code: step + growth * code for code in codes}
    for code in codes:
        vref.append(value)
        value += steps[code]
    shift = vref[32] - 1.2
    return {"code": [float(code) for code in codes], "vref_v": [value - shift for value in vref]}


@pytest.mark.parametrize("growth, smallest, largest", [(4e-6, 1.372, 1.620), (-4e-6, 1.380, 1.628)])
def test_trim_steps_of_a_graded_ladder(growth, smallest, largest):
    figures = measure.trim_steps(trim_table(1.5e-3, growth))
    print(f"trim steps with growth {growth}", figures)
    assert figures["step_min_mv"] == pytest.approx(smallest, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(largest, abs=1e-6)
    low = -sum(1.5e-3 + growth * code for code in range(-32, 0)) / 1.2 * 100
    high = sum(1.5e-3 + growth * code for code in range(0, 31)) / 1.2 * 100
    assert figures["range_low_pct"] == pytest.approx(low, rel=1e-6)
    assert figures["range_high_pct"] == pytest.approx(high, rel=1e-6)
    assert figures["range_low_pct"] < -3.7 and figures["range_high_pct"] > 3.7


def test_trim_step_that_falls_is_negative():
    table = trim_table(1.5e-3, 0.0)
    table["vref_v"][40] -= 2e-3
    figures = measure.trim_steps(table)
    assert figures["step_min_mv"] == pytest.approx(1.5 - 2.0, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(1.5 + 2.0, abs=1e-6)


def test_trim_table_with_a_missing_code_fails():
    table = trim_table(1.5e-3, 0.0)
    del table["code"][10], table["vref_v"][10]
    with pytest.raises(measure.MeasureError, match="every code"):
        measure.trim_steps(table)


def test_trim_table_without_vref_fails():
    table = trim_table(1.5e-3, 0.0)
    del table["vref_v"]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.trim_steps(table)


def test_trim_table_of_a_dead_core_fails():
    table = trim_table(1.5e-3, 0.0)
    table["vref_v"] = [0.0] * 64
    with pytest.raises(measure.MeasureError, match="not a powered-up core"):
        measure.trim_steps(table)


# whole circuit at trim codes

@pytest.mark.parametrize("offset", [1.5e-3, -0.8e-3])
def test_trim_ends_reads_the_power_up_sample(offset):
    table = refresh_table([1e-3], [0.0], stop=1.4e-3)
    time = table["time"]
    # the core settles at 1.15 V, and VREF takes an offset late in the sample, which ends at 1.117 ms
    table["v(xdut.vbg)"] = [1.15 for _ in time]
    table["v(vref)"] = [min(moment / 1.1e-3, 1.0) * 1.15 + (offset if moment > 1.11e-3 else 0.0)
                        for moment in time]
    figures = measure.trim_ends(table, SUPPLY)
    print(f"trim ends with offset {offset}", figures)
    assert figures["sample_error_mv"] == pytest.approx(offset * 1e3, abs=1e-6)
    assert figures["vbg_v"] == pytest.approx(1.15)


def test_trim_ends_without_a_refresh_fails():
    table = refresh_table([1e-3], [0.0], stop=1.08e-3)
    with pytest.raises(measure.MeasureError):
        measure.trim_ends(table, SUPPLY)


def test_trim_ends_without_vbg_fails():
    table = refresh_table([1e-3], [0.0], stop=1.4e-3)
    del table["v(xdut.vbg)"]
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.trim_ends(table, SUPPLY)


def code_change_table(change, error):
    """Power-up refresh at 1 ms and the first ordinary one at 2.5 ms, with the code raised
    at change, after which vbg moves to 1.25 V and the next sample holds it with error."""
    table = refresh_table([1e-3, 2.5e-3], [0.0, 0.0], stop=2.7e-3)
    time = table["time"]
    table["v(trim0)"] = pulse_train(time, [(change, None)])
    table["v(xdut.vbg)"] = [1.2 if moment < change + 20e-6 else 1.25 for moment in time]
    table["v(vref)"] = [1.2 if moment < 2.546e-3 else 1.25 * (1 + error) for moment in time]
    return table


@pytest.mark.parametrize("error", [0.004, -0.012])
def test_trim_change_in_sleep(error):
    figures = measure.trim_change(code_change_table(1.5e-3, error), SUPPLY)
    print(f"trim change with error {error}", figures)
    assert figures["error_pct"] == pytest.approx(error * 100, rel=1e-6)
    assert figures["vbg_v"] == pytest.approx(1.25)
    assert figures["change_pct"] == pytest.approx((1.25 * (1 + error) / 1.2 - 1) * 100, rel=1e-6)
    assert figures["change_us"] == pytest.approx(1500, abs=20)


def test_trim_change_before_the_sleep_tick_fails():
    with pytest.raises(measure.MeasureError, match="outside the sleep tick"):
        measure.trim_change(code_change_table(1.05e-3, 0.0), SUPPLY)


def test_trim_change_that_never_happens_fails():
    table = code_change_table(1.5e-3, 0.0)
    table["v(trim0)"] = [0.0 for _ in table["time"]]
    with pytest.raises(measure.MeasureError, match="rose 0 times"):
        measure.trim_change(table, SUPPLY)


def test_trim_change_without_an_ordinary_refresh_fails():
    table = code_change_table(1.5e-3, 0.0)
    keep = [index for index, moment in enumerate(table["time"]) if moment < 2.3e-3]
    table = {name: [values[index] for index in keep] for name, values in table.items()}
    with pytest.raises(measure.MeasureError, match="never came"):
        measure.trim_change(table, SUPPLY)
