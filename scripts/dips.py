#!/usr/bin/env python3
"""Giasr supply dips"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, column, crossings, read_table, refreshes, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"tt": 1.8, "ss": 1.7, "ff": 1.9}
LOGIC_FLOOR = 0.5
JOBS = int(os.environ.get("DIPS_JOBS", "4"))
RECOVERY_LIMIT = 2e-3
ERROR_LIMIT = 2e-3

# Deep dips sit in sleep, after the power-up refresh, where the hold switch faces
# a sleeping core. Shallow dips reach their low level as the first ordinary
# refresh raises trg, because a low sample is then held for a whole period.
DEEP = [(0.9, 20), (0.9, 200), (0.5, 20), (0.5, 200)]
SHALLOW_LENGTH_US = 20
NEAR_TRIP_MARGIN = 0.05
LOW_SUPPLY = 1.45

CONFIG = """# Scratch configuration of the dips run, written by scripts/dips.py
include = "signoff/giasr.toml"

[[bench]]
name = "dip"
deck = "benches/dip.sp"
post = "python3 scripts/dips.py post"
minutes = 90
"""


# judge one dip

def supply_events(time, vdd, supply):
    """Start of the dip and return of the supply, at 50 mV below its nominal value."""
    level = supply - 0.05
    falls = [moment for moment in crossings(time, vdd, level, False) if moment > 100e-6]
    rises = crossings(time, vdd, level, True)
    if not falls:
        raise MeasureError("the supply never dips")
    start = falls[0]
    later = [moment for moment in rises if moment > start]
    if not later:
        raise MeasureError("the supply never returns after the dip")
    return start, later[-1]


def reset_pulses(time, rst_n, supply, after):
    """Times at which rst_n falls after the first release, that is, each reset that the dip caused."""
    return [moment for moment in crossings(time, rst_n, supply / 2, False) if moment > after]


def recovery(time, vref, reference, returned):
    """Time from the supply's return until VREF stays within ERROR_LIMIT, and the worst error past RECOVERY_LIMIT."""
    if time[-1] < returned + RECOVERY_LIMIT:
        raise MeasureError(f"the run ends {(time[-1] - returned) * 1e3:.3f} ms after the supply returns, "
                           f"short of {RECOVERY_LIMIT * 1e3:g} ms")
    last_out = returned
    for moment, value in zip(time, vref):
        if moment >= returned and abs(value - reference) > ERROR_LIMIT:
            last_out = moment
    late = [value - reference for moment, value in zip(time, vref) if moment >= returned + RECOVERY_LIMIT]
    late.append(value_at(time, vref, returned + RECOVERY_LIMIT) - reference)
    worst = max(late, key=abs)
    return last_out - returned, worst


def normalised(signal, vdd, supply):
    """A logic signal scaled by the supply at each point, so that its levels hold through the dip."""
    return [value * supply / max(rail, 0.2 * supply) for value, rail in zip(signal, vdd)]


def segment(table, start, stop):
    keep = [index for index, moment in enumerate(table["time"]) if start <= moment <= stop]
    return {name: [values[index] for index in keep] for name, values in table.items()}


def checked_refreshes(table, supply):
    """Refreshes of the run, checked between each reset release and the next reset.

    A reset that the dip causes clears en and trg at once, so each stretch of the run from a
    release of rst_n to the next fall is checked on its own and begins with a power-up refresh."""
    time, vdd = column(table, "time"), column(table, "v(vdd)")
    logic = {name: normalised(column(table, name), vdd, supply)
             for name in ("v(xdut.clk)", "v(xdut.en)", "v(xdut.trg)", "v(xdut.rst_n)", "v(xdut.latched)")}
    logic["time"] = time
    # Below half the supply the cells and por have no defined output, and the scaled rst_n can
    # rise over its threshold on the supply ramp (it did for 3.4 us at 0.42 V at tt), so a release
    # counts only where the supply is at least LOGIC_FLOOR of its nominal value. Every fall counts,
    # because a reset that falls low in a deep dip is still a reset.
    floor = LOGIC_FLOOR * supply
    releases = [moment for moment in crossings(time, logic["v(xdut.rst_n)"], supply / 2, True)
                if value_at(time, vdd, moment) >= floor]
    resets = crossings(time, logic["v(xdut.rst_n)"], supply / 2, False)
    if not releases:
        raise MeasureError("rst_n never releases")
    found = []
    for release in releases:
        stop = next((moment for moment in resets if moment > release), time[-1])
        part = segment(logic, release, stop)
        found += refreshes(part["time"], part["v(xdut.clk)"], part["v(xdut.en)"], part["v(xdut.trg)"], supply,
                           part["v(xdut.latched)"])
    return found


def overlaps(start, stop, intervals):
    return any(rise < stop and fall > start for rise, fall in intervals)


def judge(table, supply):
    """Figures of one dip run, after its refresh sequence is checked."""
    time = column(table, "time")
    vref, vdd = column(table, "v(vref)"), column(table, "v(vdd)")
    en, trg = column(table, "v(xdut.en)"), column(table, "v(xdut.trg)")
    rst_n = column(table, "v(xdut.rst_n)")
    start, returned = supply_events(time, vdd, supply)

    # the held value before the dip is the reference
    done = checked_refreshes(table, supply)
    before = [one for one in done if one["en_fall"] < start]
    if not before:
        raise MeasureError("no refresh finished before the dip")
    reference = value_at(time, vref, start)
    if abs(reference - 1.2) > 0.036:
        raise MeasureError(f"VREF is {reference:.4f} V before the dip, not a settled reference")

    trg_rises, trg_falls = crossings(time, trg, supply / 2, True), crossings(time, trg, supply / 2, False)
    pulses = list(zip(trg_rises, trg_falls + [time[-1]]))
    settle, worst = recovery(time, vref, reference, returned)
    resets = reset_pulses(time, normalised(rst_n, vdd, supply), supply, before[0]["en_rise"])
    return {
        "dip_start_ms": start * 1e3,
        "return_ms": returned * 1e3,
        "reference_v": reference,
        "por_reset": 1 if resets else 0,
        "refreshes": len(done),
        "blocked": sum(1 for one in done if one["blocked"]),
        "overlaps_trg": 1 if overlaps(start, returned, pulses) else 0,
        "recovery_ms": settle * 1e3,
        "late_error_mv": worst * 1e3,
        "met": 1 if abs(worst) <= ERROR_LIMIT else 0,
    }


# run the cases

def simulate(config, bench, corner, out, parameters=()):
    command = ["signoff", "sim", str(config), bench, "-j", "1", "--corner", corner, "--out", str(out)]
    for name, value in parameters:
        command += ["--at", f"{name}={value}"]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"{bench} at {corner} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def waveform(out, name, run=None):
    """The one file NAME under OUT, or under the run folder RUN where a row's at
    values add runs of the same bench at other conditions."""
    found = sorted(path for path in Path(out).rglob(name) if run is None or path.parent.name == run)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} files named {name} under {out}" + (f" in runs named {run}" if run else ""))
    return found[0]


def figure(text, name):
    for line in text.splitlines():
        words = line.replace(",", " ").split()
        for word in words:
            if word.startswith(name + "="):
                return float(word.split("=", 1)[1].split("..")[0])
    raise MeasureError(f"no {name} in the output")


def cases(trip, powerup, first):
    """Dip cases of one corner: level, length in us and start in us."""
    sleep_start = (powerup["en_fall"] + 200e-6) * 1e6
    sample = first["trg_rise"] * 1e6
    listed = [(level, length, sleep_start) for level, length in DEEP]
    for level in (trip + NEAR_TRIP_MARGIN, LOW_SUPPLY):
        listed.append((round(level, 3), SHALLOW_LENGTH_US, sample - 10))
    return listed


def locate(corner, folder):
    """The por trip and the first ordinary refresh of one corner."""
    supply = SUPPLIES[corner]
    trip = figure(simulate("signoff/giasr.toml", "por_trip", corner, folder / "trip"), "trip_v")
    simulate("signoff/giasr.toml", "startup", corner, folder / "locate")
    # function_fast_low_supply adds a startup run at 1.7 V and 70 C to the corner's own
    table = read_table(waveform(folder / "locate", "startup.txt", corner))
    done = refreshes(column(table, "time"), column(table, "v(xdut.clk)"), column(table, "v(xdut.en)"),
                     column(table, "v(xdut.trg)"), supply)
    if len(done) < 2:
        raise MeasureError(f"{len(done)} refreshes in the locating run at {corner}")
    return trip, done[0], done[1]


def run_case(corner, number, level, length, start, folder):
    out = folder / f"case{number}"
    try:
        simulate(folder / "dips.toml", "dip", corner, out,
                 [("dip_v", level), ("dip_us", length), ("dip_start_us", round(start, 1))])
        figures, note = judge(read_table(waveform(out, "dip.txt")), SUPPLIES[corner]), ""
    except MeasureError as error:
        figures, note = None, str(error).splitlines()[0]
    print(f"{corner} dip to {level} V for {length} us: " + (note or f"recovery {figures['recovery_ms']:.3f} ms, "
          f"error after 2 ms {figures['late_error_mv']:.2f} mV, {figures['blocked']} blocked"), flush=True)
    return corner, level, length, start, figures, note


def write_record(path, trips, rows, commit):
    lines = [
        "Supply dips",
        "===========",
        "",
        "Each case runs the whole circuit (every analog block as transistors and the sequencer as standard cells)",
        "through a 100 us supply ramp and one dip with 10 us edges. Deep dips start 200 us after the power-up",
        "refresh ends, in sleep. Shallow dips reach their low level as the first ordinary refresh raises trg.",
        f"VREF must stay within {ERROR_LIMIT * 1e3:g} mV of its value before the dip from "
        f"{RECOVERY_LIMIT * 1e3:g} ms after the supply returns.",
        "When a dip latches the supply gate during trg, the gate keeps the hold switch open and the sequencer",
        "repeats the refresh one sleep tick later. The column of blocked refreshes counts the refreshes in which",
        f"the gate latched. Recovery is the time from the supply's return until VREF stays within {ERROR_LIMIT * 1e3:g} mV.",
        "",
        f"The table was written by ``make dips`` (``scripts/dips.py``) at commit {commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - por trip (V)",
        "     - Dip to (V)",
        "     - Length (us)",
        "     - por reset",
        "     - Overlaps trg",
        "     - Blocked refreshes",
        "     - Recovery (ms)",
        "     - Error after 2 ms (mV)",
        "     - Result",
    ]
    for corner, level, length, start, figures, note in rows:
        lines += [f"   * - {corner}", f"     - {trips[corner]:.3f}", f"     - {level:.3f}", f"     - {length:g}"]
        if figures is None:
            lines += ["     -", "     -", "     -", "     -", "     -", f"     - run failed: {note}"]
            continue
        lines += [
            f"     - {'yes' if figures['por_reset'] else 'no'}",
            f"     - {'yes' if figures['overlaps_trg'] else 'no'}",
            f"     - {figures['blocked']}",
            f"     - {figures['recovery_ms']:.3f}",
            f"     - {figures['late_error_mv']:.2f}",
            f"     - {'met' if figures['met'] else 'missed'}",
        ]
    Path(path).write_text("\n".join(lines) + "\n")


def post():
    """Figures of one dip run, printed for signoff sim."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"judging the dip in {folder}")
    try:
        figures = judge(read_table(os.path.join(folder, "dip.txt")), float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"dip failed: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def main(arguments):
    if arguments == ["post"]:
        return post()
    corners = arguments or list(SUPPLIES)
    unknown = [corner for corner in corners if corner not in SUPPLIES]
    if unknown:
        print(f"unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    folder = ROOT / "build" / "dips"
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    for corner in corners:
        (folder / corner).mkdir(parents=True, exist_ok=True)
        (folder / corner / "dips.toml").write_text(CONFIG)

    # find each corner's trip and first ordinary refresh
    print(f"locating the refreshes at {', '.join(corners)}", flush=True)
    try:
        with ThreadPoolExecutor(JOBS) as pool:
            located = dict(zip(corners, pool.map(lambda corner: locate(corner, folder / corner), corners)))
    except MeasureError as error:
        print(f"dips failed: {error}", file=sys.stderr)
        return 1

    # run every dip
    jobs = []
    for corner in corners:
        trip, powerup, first = located[corner]
        for number, case in enumerate(cases(trip, powerup, first)):
            jobs.append((corner, number) + case + (folder / corner,))
    print(f"running {len(jobs)} dips on {JOBS} cores", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        rows = list(pool.map(lambda job: run_case(*job), jobs))

    write_record(ROOT / "doc" / "dips.rst", {corner: located[corner][0] for corner in corners}, rows, commit)
    missed = sum(1 for row in rows if row[4] is None or not row[4]["met"])
    print(f"{len(rows) - missed} passed, {missed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
