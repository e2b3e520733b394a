"""Supply dip measurement tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import dips  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.8
STEP = 2e-6


def level(moment, edges, high=SUPPLY):
    """A logic level that is high between each pair of edges, with 10 ns ramps."""
    for rise, fall in edges:
        if rise <= moment < rise + 10e-9:
            return high * (moment - rise) / 10e-9
        if rise + 10e-9 <= moment < fall:
            return high
        if fall <= moment < fall + 10e-9:
            return high * (1 - (moment - fall) / 10e-9)
    return 0.0


AWAKE_TICK = 9e-6
SLEEP_TICK = 1e-3
DELAY = 50e-9


def sequence(release, stop, blocked=()):
    """Clock edges, the en and trg pulses of the sequencer and the gate's latched pulses from a
    release of reset until stop. The refreshes numbered in blocked latch the gate 3 us into trg
    and are repeated after one sleep tick."""
    edges, en, trg, latched = [], [], [], []
    moment, boot = release + 5e-6, True
    while moment < stop:
        start = moment
        ticks = [start + AWAKE_TICK * count for count in range(15 if boot else 8)]
        edges += ticks
        sample = 8 if boot else 1
        en.append((start + DELAY, ticks[5 + sample + 1] + DELAY))
        trg.append((ticks[5] + DELAY, ticks[5 + sample] + DELAY))
        repeated = len(en) - 1 in blocked
        if repeated:
            latched.append((ticks[5] + 3e-6, ticks[5 + sample + 1] + 2 * DELAY))
        slept = 1 if boot or repeated else 10
        asleep = [ticks[5 + sample + 1] + SLEEP_TICK * count for count in range(1, slept)]
        edges += asleep
        moment, boot = ticks[5 + sample + 1] + SLEEP_TICK * slept, False
    return [edge for edge in edges if edge < stop], en, trg, latched


def dip_table(dip_start=1.0e-3, dip_end=1.05e-3, low=0.9, vref_error=0.0, recover_at=None, reset=False,
              stop=3.6e-3, reset_after=5e-6, blocked=()):
    """A whole-circuit record with the power-up refresh before the dip and a VREF error from the dip on.

    VREF is 1.2 V, carries vref_error once the supply is low, and returns to 1.2 V at recover_at. With
    reset, rst_n falls reset_after into the dip and releases 300 us after it, and a new power-up
    refresh follows. The refreshes numbered in blocked latch the gate and are repeated."""
    releases = [0.3e-3] + ([dip_end + 300e-6] if reset else [])
    resets = [dip_start + reset_after] if reset else []
    edges, en, trg, latched = [], [], [], []
    for number, release in enumerate(releases):
        until = resets[number] if number < len(resets) else stop
        part = sequence(release, until, blocked)
        edges += part[0]
        en += [(rise, min(fall, until)) for rise, fall in part[1] if rise < until]
        trg += [(rise, min(fall, until)) for rise, fall in part[2] if rise < until]
        latched += [(rise, min(fall, until)) for rise, fall in part[3] if rise < until]
    clock = [(edge, edge + 0.1e-6) for edge in edges]
    marks = [moment for pair in en + trg + latched + clock for moment in pair] + releases + resets
    times = [index * STEP for index in range(int(round(stop / STEP)) + 1)]
    times = sorted(set(times + [mark + offset for mark in marks for offset in (0, 5e-9, 10e-9, 20e-9)
                                if mark + offset <= stop]))
    table = {"time": times, "v(vref)": [], "v(vdd)": [], "v(xdut.en)": [], "v(xdut.trg)": [],
             "v(xdut.rst_n)": [], "v(xdut.vbg)": [], "v(xdut.clk)": [], "v(xdut.latched)": []}
    released = [(release, resets[number] if number < len(resets) else stop + 1)
                for number, release in enumerate(releases)]
    for moment in times:
        if moment < 100e-6:
            supply = SUPPLY * moment / 100e-6
        elif dip_start <= moment < dip_start + 10e-6:
            supply = SUPPLY + (low - SUPPLY) * (moment - dip_start) / 10e-6
        elif dip_start + 10e-6 <= moment < dip_end:
            supply = low
        elif dip_end <= moment < dip_end + 10e-6:
            supply = low + (SUPPLY - low) * (moment - dip_end) / 10e-6
        else:
            supply = SUPPLY
        error = vref_error if moment >= dip_start + 10e-6 and (recover_at is None or moment < recover_at) else 0.0
        table["v(vdd)"].append(supply)
        table["v(vref)"].append(1.2 + error)
        table["v(xdut.vbg)"].append(1.2)
        table["v(xdut.en)"].append(level(moment, en, supply))
        table["v(xdut.trg)"].append(level(moment, trg, supply))
        table["v(xdut.rst_n)"].append(level(moment, released, supply))
        table["v(xdut.clk)"].append(level(moment, clock, supply))
        table["v(xdut.latched)"].append(level(moment, latched, supply))
    return table


def test_clean_recovery_meets():
    print("a dip that leaves VREF untouched")
    figures = dips.judge(dip_table(), SUPPLY)
    assert figures["met"] == 1
    assert figures["recovery_ms"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dip_start_ms"] == pytest.approx(1.0 + 10e-3 * 0.05 / 0.9, abs=2e-3)
    assert figures["return_ms"] == pytest.approx(1.05 + 10e-3 * 0.85 / 0.9, abs=2e-3)
    assert figures["por_reset"] == 0


def test_known_recovery_time():
    print("VREF 30 mV low until 1.0 ms after the supply returns")
    returned = 1.05e-3 + 10e-6 * 0.85 / 0.9
    figures = dips.judge(dip_table(vref_error=-0.030, recover_at=returned + 1.0e-3), SUPPLY)
    assert figures["recovery_ms"] == pytest.approx(1.0, abs=0.01)
    assert figures["met"] == 1


def test_half_and_double_recovery_differ():
    print("a recovery of 0.6 ms is told from one of 1.2 ms")
    returned = 1.05e-3 + 10e-6 * 0.85 / 0.9
    short = dips.judge(dip_table(vref_error=-0.030, recover_at=returned + 0.6e-3), SUPPLY)
    long = dips.judge(dip_table(vref_error=-0.030, recover_at=returned + 1.2e-3), SUPPLY)
    assert short["recovery_ms"] == pytest.approx(0.6, abs=0.01)
    assert long["recovery_ms"] == pytest.approx(1.2, abs=0.01)


def test_late_recovery_misses():
    print("VREF still 30 mV low 2 ms after the supply returns")
    figures = dips.judge(dip_table(vref_error=-0.030), SUPPLY)
    assert figures["met"] == 0
    assert figures["late_error_mv"] == pytest.approx(-30.0, abs=0.01)


def test_error_sign_kept():
    print("a high VREF is reported high and a low one low")
    high = dips.judge(dip_table(vref_error=0.020), SUPPLY)
    low = dips.judge(dip_table(vref_error=-0.020), SUPPLY)
    assert high["late_error_mv"] == pytest.approx(20.0, abs=0.01)
    assert low["late_error_mv"] == pytest.approx(-20.0, abs=0.01)
    assert high["met"] == low["met"] == 0


def test_small_error_within_limit():
    print("an error of 1.9 mV stays within 2 mV")
    assert dips.judge(dip_table(vref_error=-0.0019), SUPPLY)["met"] == 1


@pytest.mark.parametrize("error", [0.0021, 0.00926])
def test_error_over_limit_misses(error):
    print(f"an error of {error * 1e3:g} mV misses the 2 mV, though within 1 % of 1.2 V")
    figures = dips.judge(dip_table(vref_error=error), SUPPLY)
    assert figures["met"] == 0
    assert figures["late_error_mv"] == pytest.approx(error * 1e3, abs=0.01)


def test_blocked_refresh_repeated():
    print("the gate latches in the first ordinary refresh, which is repeated after one sleep tick")
    figures = dips.judge(dip_table(stop=4.6e-3, blocked=(1,)), SUPPLY)
    assert figures["blocked"] == 1
    assert figures["refreshes"] == 3
    assert figures["met"] == 1


def test_blocked_refresh_without_its_repeat_fails():
    print("the gate latches in the first ordinary refresh, which is not repeated")
    table = dip_table(stop=4.6e-3)
    table["v(xdut.latched)"] = [value if 1.4e-3 < moment < 1.6e-3 else 0.0
                                for moment, value in zip(table["time"], table["v(xdut.trg)"])]
    with pytest.raises(MeasureError, match="gate blocked at 1431.1 us was followed by 3 sleep ticks, not 1"):
        dips.judge(table, SUPPLY)


def blip(table, start, stop):
    """rst_n high, at the level of the supply, from start to stop."""
    time, vdd, rst_n = table["time"], table["v(vdd)"], table["v(xdut.rst_n)"]
    table["v(xdut.rst_n)"] = [rail if start <= moment < stop else value
                              for moment, rail, value in zip(time, vdd, rst_n)]
    return table


def test_ramp_blip_ignored():
    print("rst_n high for 3.4 us at about 0.42 V on the supply ramp, as at tt")
    figures = dips.judge(blip(dip_table(), 23.5e-6, 26.9e-6), SUPPLY)
    assert figures["met"] == 1
    assert figures["refreshes"] == 2


def test_blip_at_full_supply_fails():
    print("the same rst_n pulse at full supply, with no clk edge in it")
    with pytest.raises(MeasureError, match="clk has no edges"):
        dips.judge(blip(dip_table(), 0.2e-3, 0.2034e-3), SUPPLY)


def test_reset_at_low_supply_seen():
    print("a reset that falls at 0.63 V, on the way down to a dip at 0.5 V")
    figures = dips.judge(dip_table(low=0.5, reset=True, reset_after=9e-6), SUPPLY)
    assert figures["por_reset"] == 1
    assert figures["refreshes"] == 3


def test_wrong_sequence_fails():
    print("a power-up trg of 9 ticks")
    table = dip_table()
    time, trg = table["time"], table["v(xdut.trg)"]
    fall = 0.305e-3 + 13 * AWAKE_TICK + DELAY
    table["v(xdut.trg)"] = [SUPPLY if fall <= moment < fall + AWAKE_TICK else value for moment, value in zip(time, trg)]
    with pytest.raises(MeasureError, match="wrong sequence"):
        dips.judge(table, SUPPLY)


def test_trg_overlap():
    print("a dip across a trg pulse and one clear of it")
    pulses = [(1.045e-3, 1.054e-3), (11.0e-3, 11.009e-3)]
    assert dips.overlaps(1.04e-3, 1.06e-3, pulses)
    assert dips.overlaps(1.05e-3, 1.30e-3, pulses)
    assert not dips.overlaps(1.06e-3, 1.30e-3, pulses)
    assert not dips.overlaps(1.00e-3, 1.04e-3, pulses)
    assert dips.judge(dip_table(), SUPPLY)["overlaps_trg"] == 0


def test_short_run_fails():
    print("a run that ends before the 2 ms window")
    with pytest.raises(MeasureError, match="short of"):
        dips.judge(dip_table(stop=2.5e-3), SUPPLY)


def test_no_dip_fails():
    print("a run without a dip")
    with pytest.raises(MeasureError, match="never dips"):
        dips.judge(dip_table(low=SUPPLY), SUPPLY)


def test_missing_column_fails():
    print("a record without rst_n")
    table = dip_table()
    del table["v(xdut.rst_n)"]
    with pytest.raises(MeasureError, match="no column"):
        dips.judge(table, SUPPLY)


def test_garbled_file_fails(tmp_path):
    print("a garbled waveform file")
    path = tmp_path / "dip.txt"
    path.write_text("time v(vref)\n0 1.2\n1e-6 abc\n")
    with pytest.raises(MeasureError, match="not a number"):
        dips.read_table(str(path))


def test_cases_follow_trip_and_refresh():
    print("deep dips after the power-up refresh, shallow dips 50 mV over the trip and at 1.45 V as trg rises")
    powerup = {"en_rise": 0.5e-3, "trg_rise": 0.545e-3, "trg_fall": 0.617e-3, "en_fall": 0.626e-3}
    first = {"en_rise": 1.6e-3, "trg_rise": 1.645e-3, "trg_fall": 1.654e-3, "en_fall": 1.663e-3}
    listed = dips.cases(1.32, powerup, first)
    assert len(listed) == 6
    assert [case[0] for case in listed[4:]] == [pytest.approx(1.37), 1.45]
    assert listed[4][2] == pytest.approx(1635.0)
    assert all(case[2] == pytest.approx(826.0) for case in listed[:4])


def test_waveform_of_the_corners_own_run(tmp_path):
    for run in ("tt", "tt_temp_70_vdd_1.7"):
        (tmp_path / "spec" / "startup" / run).mkdir(parents=True)
        (tmp_path / "spec" / "startup" / run / "startup.txt").write_text("time\n")
    assert dips.waveform(tmp_path, "startup.txt", "tt").parent.name == "tt"
    with pytest.raises(MeasureError):
        dips.waveform(tmp_path, "startup.txt")
    with pytest.raises(MeasureError):
        dips.waveform(tmp_path, "startup.txt", "ss")
