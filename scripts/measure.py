#!/usr/bin/env python3
"""Giasr bench measurements"""

import math
import os
import sys


class MeasureError(Exception):
    pass


# read waveform tables

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    columns = {name: [] for name in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise MeasureError(f"no column {name} among {', '.join(table)}")


# find edges and values

def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, signal, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (when - time[low]) / span
    return signal[low] + share * (signal[high] - signal[low])


def window_average(time, signal, start, stop):
    """Time average of signal from start to stop, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the run")
    points = [(start, value_at(time, signal, start))]
    points += [(moment, value) for moment, value in zip(time, signal) if start < moment < stop]
    points.append((stop, value_at(time, signal, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def extreme_deviation(time, signal, start, stop, target):
    """The signed value of signal - target of largest size within the window."""
    inside = [value for moment, value in zip(time, signal) if start <= moment <= stop]
    inside += [value_at(time, signal, start), value_at(time, signal, stop)]
    return max((value - target for value in inside), key=abs)


def settling_time(time, signal, final, band):
    """Time after which signal stays within final +- band."""
    if band <= 0:
        raise MeasureError("the settling band must be positive")
    if abs(signal[-1] - final) > band:
        raise MeasureError(f"the signal ends at {signal[-1]:.6g}, outside {final:.6g} +- {band:.3g}")
    for index in range(len(time) - 1, 0, -1):
        before = signal[index - 1]
        if abs(before - final) > band:
            edge = final + math.copysign(band, before - final)
            after = signal[index]
            share = (edge - before) / (after - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return time[0]


def box_tc_ppm(temperature, voltage):
    """Box-method temperature coefficient in ppm per degree."""
    if len(temperature) != len(voltage) or len(voltage) < 2:
        raise MeasureError("the temperature sweep needs two or more matching points")
    span = max(temperature) - min(temperature)
    if span <= 0:
        raise MeasureError("the temperature sweep has no span")
    mean = sum(voltage) / len(voltage)
    return (max(voltage) - min(voltage)) / (mean * span) * 1e6


# judge refresh sequences

WAKE_TICKS = 5
SAMPLE_TICKS = 1
SAMPLE_TICKS_BOOT = 8
RELEASE_TICKS = 1
SLEEP_TICKS = 10
SLEEP_TICKS_BOOT = 1
SLEEP_TICKS_REPEAT = 1

# an output edge must follow its clock edge within this time
CLOCK_TO_OUTPUT = 0.5e-6


def logic_edges(time, signal, supply):
    """Rising and falling edges of a logic signal, timed at half of its supply.

    An edge counts only once the signal has passed 70 % (or 30 %) of the supply, so a
    slow edge that wanders about the middle is one edge, not several."""
    level, high, low = supply / 2, 0.7 * supply, 0.3 * supply
    rises, falls = [], []
    state = signal[0] > level
    middle = time[0]
    for index in range(1, len(time)):
        before, after = signal[index - 1], signal[index]
        if (before < level <= after) or (before > level >= after):
            share = (level - before) / (after - before)
            middle = time[index - 1] + share * (time[index] - time[index - 1])
        if not state and after >= high:
            state = True
            rises.append(middle)
        elif state and after <= low:
            state = False
            falls.append(middle)
    return rises, falls


def pulses(time, signal, supply, name):
    """High intervals of a logic signal as (rise, fall), with fall None if the run ends high."""
    rises, falls = logic_edges(time, signal, supply)
    if signal[0] > supply / 2:
        raise MeasureError(f"{name} is high at the start of the run")
    found = []
    for index, rise in enumerate(rises):
        fall = falls[index] if index < len(falls) else None
        found.append((rise, fall))
    return found


def ticks(edges, start, stop):
    """Clock edges after start up to and including stop."""
    return sum(1 for edge in edges if start < edge <= stop)


def microseconds(moment):
    return f"{moment * 1e6:.1f} us"


def check_clocked(edges, moments, name):
    """Every output edge must follow a clock edge closely, or a flip-flop changed state on its own."""
    for moment in moments:
        cause = [edge for edge in edges if moment - CLOCK_TO_OUTPUT <= edge <= moment]
        if not cause:
            raise MeasureError(f"wrong sequence: {name} changed at {microseconds(moment)} with no clk edge "
                               f"in the {CLOCK_TO_OUTPUT * 1e6:g} us before it")


def refreshes(time, clk, en, trg, supply, latched=None):
    """Every refresh of the run, checked tick by tick against the sequencer's sequence.

    Each entry holds the en rise, trg rise, trg fall and en fall of a complete refresh, with its
    tick counts. The first refresh is the power-up one. A refresh in which the supply gate's
    latched rose is repeated after one sleep tick; without a latched signal no repeat is
    accepted. A wrong sequence raises MeasureError."""
    edges, _ = logic_edges(time, clk, supply)
    if not edges:
        raise MeasureError("clk has no edges")
    en_pulses = pulses(time, en, supply, "en")
    trg_pulses = pulses(time, trg, supply, "trg")
    end = time[-1]
    # an edge so close to the end that the outputs cannot have answered yet is not counted
    counted = [edge for edge in edges if edge < end - CLOCK_TO_OUTPUT]

    # trg only while en is high, where trg gated by en may fall just after it
    for trg_rise, trg_fall in trg_pulses:
        inside = [pulse for pulse in en_pulses if pulse[0] < trg_rise and (
            pulse[1] is None or (trg_fall is not None and trg_fall < pulse[1] + CLOCK_TO_OUTPUT))]
        if not inside:
            ending = "the end of the run" if trg_fall is None else microseconds(trg_fall)
            raise MeasureError(f"wrong sequence: trg is high from {microseconds(trg_rise)} to {ending} "
                               "outside a pulse of en")

    check_clocked(edges, [moment for pulse in en_pulses for moment in pulse if moment is not None], "en")
    check_clocked(edges, [moment for pulse in trg_pulses for moment in pulse if moment is not None], "trg")

    # the gate reports a latch only during a refresh
    latches = [rise for rise, _ in pulses(time, latched, supply, "latched")] if latched is not None else []
    for rise in latches:
        if not any(start < rise and (stop is None or rise < stop) for start, stop in en_pulses):
            raise MeasureError(f"wrong sequence: latched rose at {microseconds(rise)} outside a pulse of en")

    found = []
    for number, (en_rise, en_fall) in enumerate(en_pulses):
        boot = number == 0
        kind = "power-up refresh" if boot else "refresh"
        where = f"{kind} at {microseconds(en_rise)}"
        width = SAMPLE_TICKS_BOOT if boot else SAMPLE_TICKS
        samples = [pulse for pulse in trg_pulses if en_rise < pulse[0] and (en_fall is None or pulse[0] < en_fall)]
        if len(samples) > 1:
            raise MeasureError(f"wrong sequence: {where} has {len(samples)} trg pulses")
        stop = end if en_fall is None else en_fall

        # en to trg
        if not samples:
            if en_fall is not None or ticks(counted, en_rise, stop) > WAKE_TICKS:
                raise MeasureError(f"wrong sequence: {where} has no trg after {ticks(counted, en_rise, stop)} ticks")
            break
        trg_rise, trg_fall = samples[0]
        wake = ticks(edges, en_rise, trg_rise)
        if wake != WAKE_TICKS:
            raise MeasureError(f"wrong sequence: {where} raised trg after {wake} ticks of en, not {WAKE_TICKS}")

        # trg width
        if trg_fall is None:
            if ticks(counted, trg_rise, end) > width:
                raise MeasureError(f"wrong sequence: trg of the {where} is still high after "
                                   f"{ticks(counted, trg_rise, end)} ticks, not {width}")
            break
        held = ticks(edges, trg_rise, trg_fall)
        if held != width:
            raise MeasureError(f"wrong sequence: trg of the {where} lasted {held} ticks, not {width}")

        # trg fall to en fall
        if en_fall is None:
            if ticks(counted, trg_fall, end) > RELEASE_TICKS:
                raise MeasureError(f"wrong sequence: en of the {where} is still high "
                                   f"{ticks(counted, trg_fall, end)} ticks after trg fell")
            break
        release = ticks(edges, trg_fall, en_fall)
        if release != RELEASE_TICKS:
            raise MeasureError(f"wrong sequence: en of the {where} fell {release} ticks after trg, "
                               f"not {RELEASE_TICKS}")

        # sleep until the next refresh, which repeats a blocked one
        blocked = any(en_rise < rise < en_fall for rise in latches)
        if blocked:
            kind = f"{kind} that the gate blocked"
        sleep = SLEEP_TICKS_REPEAT if blocked else SLEEP_TICKS_BOOT if boot else SLEEP_TICKS
        following = en_pulses[number + 1][0] if number + 1 < len(en_pulses) else None
        slept = ticks(edges if following else counted, en_fall, following or end)
        if (following and slept != sleep) or (not following and slept > sleep):
            raise MeasureError(f"wrong sequence: the {kind} at {microseconds(en_rise)} was followed by "
                               f"{slept} sleep ticks, not {sleep}")

        found.append({"en_rise": en_rise, "trg_rise": trg_rise, "trg_fall": trg_fall, "en_fall": en_fall,
                      "wake_ticks": wake, "sample_ticks": held, "sleep_ticks": slept if following else None,
                      "blocked": blocked})
    print(f"sequence checked: {len(found)} whole refreshes, {len(edges)} clk edges")
    return found


def hold_errors(time, vref, vbg, done):
    """Hold error of each refresh that is followed by another: the held VREF against the settled core output.

    The core's settled output is vbg just before en falls, when the switch is open again and the core
    still runs. The error is the largest deviation of VREF from it until the next sample begins."""
    errors = []
    for this, following in zip(done, done[1:]):
        target = value_at(time, vbg, this["en_fall"] - 0.2e-6)
        errors.append(extreme_deviation(time, vref, this["trg_fall"], following["trg_rise"], target))
    return errors


def worst(values):
    if not values:
        raise MeasureError("nothing to judge")
    return max(values, key=abs)


# bench measurements

def startup(table, supply):
    """Settling of VREF after power-up, against VREF after the first ordinary refresh."""
    time, vref = column(table, "time"), column(table, "v(vref)")
    done = refreshes(time, column(table, "v(xdut.clk)"), column(table, "v(xdut.en)"), column(table, "v(xdut.trg)"),
                     supply)
    if len(done) < 2:
        raise MeasureError(f"{len(done)} refreshes in the run; the first ordinary refresh never came")
    final = value_at(time, vref, done[1]["trg_fall"] + 1e-6)
    return {
        "t_settle_ms": settling_time(time, vref, final, 0.01 * final) * 1e3,
        "vref_v": final,
        "first_sample_v": value_at(time, vref, done[0]["trg_fall"] + 1e-6),
        "first_refresh_ms": done[1]["en_rise"] * 1e3,
        "refreshes": len(done),
    }


def hold(table, supply):
    """Sample step plus droop of the ordinary refreshes, and the wake time before each sample."""
    time, vref, vbg = column(table, "time"), column(table, "v(vref)"), column(table, "v(xdut.vbg)")
    done = refreshes(time, column(table, "v(xdut.clk)"), column(table, "v(xdut.en)"), column(table, "v(xdut.trg)"),
                     supply)
    # the power-up sample fills an empty node and is judged by the startup bench
    ordinary = done[1:]
    if len(ordinary) < 2:
        raise MeasureError(f"{len(ordinary)} ordinary refreshes in the run; two are needed for one hold interval")
    settled = [value_at(time, vbg, one["en_fall"] - 0.2e-6) for one in ordinary]
    at_sample = [value_at(time, vbg, one["trg_rise"] - 0.05e-6) for one in ordinary]
    return {
        "error_mv": abs(worst(hold_errors(time, vref, vbg, ordinary))) * 1e3,
        "en_to_trg_us": min(one["trg_rise"] - one["en_rise"] for one in ordinary) * 1e6,
        "core_error_mv": abs(worst([early - late for early, late in zip(at_sample, settled)])) * 1e3,
        "period_ms": (ordinary[1]["en_rise"] - ordinary[0]["en_rise"]) * 1e3,
        "intervals": len(ordinary) - 1,
    }


# The droop is read from this long after en falls, when the sample step is
# over, to this long before the next en rise
DROOP_START = 0.2e-3
DROOP_STOP = 1e-6


def droop(table, en_fall, next_rise):
    """Fall of VREF over a hold, from DROOP_START after en falls to DROOP_STOP before en rises again.

    A rise of VREF reads as a negative droop."""
    time, vref = column(table, "time"), column(table, "v(vref)")
    start, stop = en_fall + DROOP_START, next_rise - DROOP_STOP
    if start >= stop:
        raise MeasureError(f"the hold from {start:g} s to {stop:g} s is empty")
    return value_at(time, vref, start) - value_at(time, vref, stop)


def refresh_period(table, supply):
    """Average supply current and held VREF over one whole ordinary refresh period."""
    time, vref = column(table, "time"), column(table, "v(vref)")
    done = refreshes(time, column(table, "v(xdut.clk)"), column(table, "v(xdut.en)"), column(table, "v(xdut.trg)"),
                     supply)
    if len(done) < 3:
        raise MeasureError(f"{len(done)} refreshes in the run; a whole ordinary period needs three")
    start, stop = done[1]["en_rise"], done[2]["en_rise"]
    current = column(table, "i(vsupply)")
    return {
        "iavg_na": -window_average(time, current, start, stop) * 1e9,
        "vref_v": 1.2 + extreme_deviation(time, vref, done[1]["trg_fall"], done[2]["trg_rise"], 1.2),
        "droop_mv": droop(table, done[1]["en_fall"], done[2]["en_rise"]) * 1e3,
        "period_ms": (stop - start) * 1e3,
        "refreshes": len(done),
    }


def line(table):
    """Shift of the held VREF between a refresh at 1.7 V and one at 1.9 V."""
    time, vref = column(table, "time"), column(table, "v(vref)")
    trg = column(table, "v(trg)")
    falls = crossings(time, trg, 0.85, False)
    if len(falls) != 3:
        raise MeasureError(f"{len(falls)} samples in the run; the line bench makes three")
    # the first sample fills the empty node, the next two are taken at 1.7 V and at 1.9 V
    low, high = (value_at(time, vref, moment + 2e-6) for moment in falls[1:])
    return {"shift_mv": abs(high - low) * 1e3, "vref_low_v": low, "vref_high_v": high}


def tempco(table):
    """Box-method temperature coefficient of the held VREF over the swept range."""
    temperature, vref = column(table, "temp-sweep"), column(table, "v(vref)")
    return {"tc_ppm": box_tc_ppm(temperature, vref), "vref_low_temp_v": vref[0], "vref_high_temp_v": vref[-1]}


def sample_error(time, vref, vbg, refresh):
    """Held VREF just after a sample against the core's output read while the sample is taken."""
    during = value_at(time, vbg, refresh["trg_fall"] - 0.2e-6)
    held = value_at(time, vref, refresh["trg_fall"] + 1e-6)
    return held, during


def trim_ends(table, supply):
    """Error of the last sample of a power-up at a fixed trim code."""
    time, vref, vbg = column(table, "time"), column(table, "v(vref)"), column(table, "v(xdut.vbg)")
    done = refreshes(time, column(table, "v(xdut.clk)"), column(table, "v(xdut.en)"), column(table, "v(xdut.trg)"),
                     supply)
    if not done:
        raise MeasureError("the power-up refresh never ended")
    held, during = sample_error(time, vref, vbg, done[-1])
    return {"sample_error_mv": (held - during) * 1e3, "vref_v": held, "vbg_v": during, "refreshes": len(done)}


def trim_change(table, supply):
    """The first ordinary refresh after a change of the trim code in the sleep tick before it."""
    time, vref, vbg = column(table, "time"), column(table, "v(vref)"), column(table, "v(xdut.vbg)")
    done = refreshes(time, column(table, "v(xdut.clk)"), column(table, "v(xdut.en)"), column(table, "v(xdut.trg)"),
                     supply)
    if len(done) < 2:
        raise MeasureError(f"{len(done)} refreshes in the run; the first ordinary refresh never came")
    changes = pulses(time, column(table, "v(trim0)"), supply, "trim0")
    if len(changes) != 1 or changes[0][1] is not None:
        raise MeasureError(f"trim0 rose {len(changes)} times and must rise once and stay high")
    change = changes[0][0]
    if not done[0]["en_fall"] < change < done[1]["en_rise"]:
        raise MeasureError(f"the code changed at {microseconds(change)}, outside the sleep tick from "
                           f"{microseconds(done[0]['en_fall'])} to {microseconds(done[1]['en_rise'])}")
    before, _ = sample_error(time, vref, vbg, done[0])
    held, during = sample_error(time, vref, vbg, done[1])
    return {
        "error_pct": (held / during - 1) * 100,
        "vref_v": held,
        "vbg_v": during,
        "change_pct": (held / before - 1) * 100,
        "change_us": change * 1e6,
    }


TRIM_CODES = range(-32, 32)


def trim_steps(table):
    """Steps and range of VREF over the trim codes, against the default code 0."""
    codes, vref = column(table, "code"), column(table, "vref_v")
    if [round(code) for code in codes] != list(TRIM_CODES) or any(code != round(code) for code in codes):
        raise MeasureError(f"the table holds codes {codes[0]:g} to {codes[-1]:g} in {len(codes)} rows, "
                           "not every code from -32 to 31 in order")
    if not all(1.0 < value < 1.4 for value in vref):
        raise MeasureError(f"VREF lies from {min(vref):.4f} V to {max(vref):.4f} V, not a powered-up core")
    steps = [later - earlier for earlier, later in zip(vref, vref[1:])]
    default = vref[TRIM_CODES.index(0)]
    return {
        "step_min_mv": min(steps) * 1e3,
        "step_max_mv": max(steps) * 1e3,
        "range_low_pct": (vref[0] / default - 1) * 100,
        "range_high_pct": (vref[-1] / default - 1) * 100,
        "vref_default_v": default,
    }


BENCHES = {"startup": (startup, "startup.txt", True), "hold": (hold, "hold.txt", True),
           "refresh_period": (refresh_period, "refresh_period.txt", True),
           "line": (line, "line.txt", False), "tempco": (tempco, "tempco.txt", False),
           "trim_steps": (trim_steps, "trim_steps.txt", False),
           "function_trim_ends": (trim_ends, "function_trim_ends.txt", True),
           "trim_change_in_sleep": (trim_change, "trim_change_in_sleep.txt", True)}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    name = arguments[0]
    function, file, needs_supply = BENCHES[name]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"measuring {name} from {os.path.join(folder, file)}")
    try:
        table = read_table(os.path.join(folder, file))
        if needs_supply:
            supply = float(os.environ["SIGNOFF_VDD"])
            figures = function(table, supply)
        else:
            figures = function(table)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"measure {name} failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
