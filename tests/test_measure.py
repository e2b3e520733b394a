"""Bench measurement tests"""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

SUPPLY = 1.8


def pulse_train(time, edges):
    """A logic signal that is high between each pair of edges, with 10 ns ramps."""
    values = []
    for moment in time:
        level = 0.0
        for rise, fall in edges:
            if rise <= moment < fall:
                level = min(1.0, (moment - rise) / 10e-9)
            elif fall <= moment < fall + 10e-9:
                level = max(level, 1.0 - (moment - fall) / 10e-9)
        values.append(level * SUPPLY)
    return values


def grid(stop, step):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def refresh_table(starts, drops, stop=40e-3):
    """Three-column refresh waveform: each refresh at a start time leaves VREF dropping by its own amount."""
    time = sorted(set(grid(stop, 20e-6) + [start + offset for start in starts
                                           for offset in (0, 5e-9, 10e-9, 20e-9, 45e-6, 45.02e-6, 54e-6, 54.02e-6,
                                                          63e-6, 63.02e-6)]))
    en = pulse_train(time, [(start, start + 63e-6) for start in starts])
    trg = pulse_train(time, [(start + 45e-6, start + 54e-6) for start in starts])
    vbg = [1.2 for _ in time]
    vref = []
    for moment in time:
        value = 1.2
        for start, drop in zip(starts, drops):
            if moment >= start + 54e-6:
                value = 1.2 - drop * min(1.0, (moment - start - 54e-6) / 5e-3)
        vref.append(value)
    return {"time": time, "v(vref)": vref, "v(xdut.vbg)": vbg, "v(xdut.en)": en, "v(xdut.trg)": trg}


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

def test_refresh_edges_in_order():
    table = refresh_table([1e-3, 11e-3], [1e-3, 1e-3], stop=15e-3)
    done = measure.refreshes(table["time"], table["v(xdut.en)"], table["v(xdut.trg)"], SUPPLY)
    assert len(done) == 2
    assert done[0]["trg_rise"] - done[0]["en_rise"] == pytest.approx(45e-6, abs=0.1e-6)
    assert done[1]["trg_fall"] - done[1]["trg_rise"] == pytest.approx(9e-6, abs=0.1e-6)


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
    table["v(vref)"] = [0.0 if moment < 1.054e-3 else (1.17 if moment < 2.554e-3 else 1.2) for moment in time]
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
    table["i(vsupply)"] = [-(4e-6 if any(start <= moment < start + 63e-6 for start in starts) else 60e-9)
                           for moment in time]
    figures = measure.refresh_period(table, SUPPLY)
    expected = (4e-6 * 63e-6 + 60e-9 * (10e-3 - 63e-6)) / 10e-3 * 1e9
    print("refresh period", figures)
    assert figures["iavg_na"] == pytest.approx(expected, rel=0.05)
    assert figures["period_ms"] == pytest.approx(10.0, abs=0.01)
    assert figures["vref_v"] == pytest.approx(1.196, abs=1e-4)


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
