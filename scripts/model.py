#!/usr/bin/env python3
"""Giasr behavioural model bench"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
import model_fit as fit  # noqa: E402
from model_fit import FitError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")
POR_DECK = os.path.join(ROOT, "benches", "por_trip.sp")
GATE_DECK = os.path.join(ROOT, "benches", "supply_gate.sp")
SOURCES = [os.path.join(ROOT, "model", "giasr.sv"), os.path.join(ROOT, "rtl", "refresh_seq.sv"),
           os.path.join(ROOT, "model", "giasr_records.sv")]

TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.7, 1.9)

# The timer deck holds fast low for about four sleep ticks, reckoned from the
# bias currents with a charge above the 0.62 pC that a tick takes at tt.
SLEEP_START = 0.0
CHARGE_GUESS = 0.8e-12
SLEEP_TICKS_SCHEDULED = 3.6

# Nodesets of the powered-up state, of which the timer deck takes the bias
# reference's alone
STATE = os.path.join(ROOT, "benches", "core_state.inc")
NOT_IN_TIMER = re.compile(r"v\((xdut\.|xhold\.|out\)|vbg\)|vref\))")

# The transistor run holds the sample this long after en falls
HOLD_TIME = 1e-3

# Trim codes of the fit, every eighth and both ends, and the end codes that
# the model is compared at
TRIM_CODES = (-32, -24, -16, -8, 0, 8, 16, 24, 31)
TRIM_ENDS = (-32, 31)

# The long record of the average current spans this many refresh periods
PERIODS = 100

# Lines of an ngspice log that void a run
FAILURES = re.compile(r"^(Error|.*Timestep too small|.*simulation\(s\) aborted|.*Transient op started)")

# ngspice runs of the bench that go side by side, each in its own folder on
# one thread: the block decks are independent of each other, and so are the
# three transistor runs of held VREF
WORKERS = 4

# ngspice settings of the sign-off runs, which the kit's models need
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    return {
        "folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"], "corner": os.environ["SIGNOFF_CORNER"],
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
    }


# ngspice runs

def run_deck(setting, deck, name, fills=None):
    """Run a deck in a folder of its own, with the corner's header and netlist, and return its log."""
    folder = os.path.join(setting["folder"], name)
    os.makedirs(folder, exist_ok=True)
    with open(deck) as handle:
        lines = handle.read().splitlines()
    text = "\n".join([lines[0], f'.include "{setting["header"]}"', f'.include "{setting["netlist"]}"'] + lines[1:])
    text = text.replace(".include benches/", f".include {ROOT}/benches/")
    for key, value in (fills or {}).items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{name}: {', '.join(sorted(set(left)))} not filled in")
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text + "\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")

    started = time.time()
    print(f"running {name}", flush=True)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    failed = [line for line in log.splitlines() if FAILURES.match(line.strip())]
    if run.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit code {run.returncode}"
        raise BenchError(f"{name} failed: {detail} (log in {folder}/run.log)")
    print(f"{name} took {time.time() - started:.0f} s", flush=True)
    return log


def table(setting, name, file):
    return measure.read_table(os.path.join(setting["folder"], name, file))


# block simulations

def operating_points(setting):
    """Core output and bias currents with en high, at each temperature and supply."""
    supplies = sorted(set(SUPPLIES) | {setting["vdd"]})
    process = setting["process"]
    log = run_deck(setting, os.path.join(DECKS, "awake_op.sp"), "awake_op",
                   {"SUPPLIES": " ".join(f"{supply:g}" for supply in supplies),
                    "STATE_SS": "1" if process == "ss" else "0", "STATE_FF": "1" if process == "ff" else "0"})
    return fit.read_points(log, "awake", ["temp", "vdd", "vbg", "ib_fast", "ib_osc", "ileak"])


def trim_points(setting):
    """Core output with en high at each code of the fit, at the corner's temperature and supply."""
    process = setting["process"]
    log = run_deck(setting, os.path.join(DECKS, "trim_op.sp"), "trim_op",
                   {"CODES": " ".join(str(code) for code in TRIM_CODES), "TEMPERATURE": f"{setting['temp']:g}",
                    "STATE_SS": "1" if process == "ss" else "0", "STATE_FF": "1" if process == "ff" else "0"})
    points = fit.read_points(log, "trim", ["code", "vbg"])
    if sorted(point["code"] for point in points) != sorted(TRIM_CODES):
        raise BenchError(f"trim_op printed codes {[point['code'] for point in points]}, not {list(TRIM_CODES)}")
    return points


def hold_leakage(setting):
    log = run_deck(setting, os.path.join(DECKS, "hold_leak.sp"), "hold_leak")
    return fit.read_points(log, "leak", ["temp", "ihold"])


def sample_step(setting):
    """Sample step, hold capacitance and settling."""
    log = run_deck(setting, os.path.join(DECKS, "sample_step.sp"), "sample_step")
    return fit.read_points(log, "step", ["temp", "vbg", "step_uv", "ch_pf", "tau_us"])


def sleep_current(setting):
    """Supply current of the sample path's blocks awake and settled asleep, and the charge of the decay between."""
    log = run_deck(setting, os.path.join(DECKS, "sleep_current.sp"), "sleep_current")
    return fit.read_points(log, "sleep", ["temp", "awake", "asleep", "tail"])


def power_on_reset(setting):
    log = run_deck(setting, POR_DECK, "por_trip")
    values = {}
    for key in ("trip_v", "return_v", "release_us"):
        match = re.search(rf"^{key} = (\S+)$", log, re.MULTILINE)
        if not match:
            raise BenchError(f"por_trip printed no {key}")
        values[key] = float(match.group(1))
    # the supply ramps to the corner's vdd in 100 us
    crossing = 100e-6 * values["return_v"] / setting["vdd"]
    return {"por_trip_v": values["trip_v"], "por_release_v": values["return_v"],
            "por_delay_s": values["release_us"] * 1e-6 - crossing}


def supply_gate(setting):
    log = run_deck(setting, GATE_DECK, "supply_gate")
    match = re.search(r"^threshold_v = (\S+)$", log, re.MULTILINE)
    if not match:
        raise BenchError("supply_gate printed no threshold_v")
    return {"gate_trip_v": float(match.group(1))}


def timer_figures(data, supply, sleep_end):
    """Sleep and awake ticks, clk high times and the oscillator's and por's supply current in each."""
    moments = measure.column(data, "time")
    rises, falls = measure.logic_edges(moments, measure.column(data, "v(clk)"), supply)
    asleep = [rise for rise in rises if SLEEP_START + 1e-6 < rise < sleep_end]
    awake = [rise for rise in rises if rise > sleep_end + 1e-6]
    if len(asleep) < 3:
        raise MeasureError(f"{len(asleep)} clk rises while fast was low, three are needed")
    if len(awake) < 6:
        raise MeasureError(f"{len(awake)} clk rises after fast rose, six are needed")

    def high_time(rise):
        following = [fall for fall in falls if fall > rise]
        if not following:
            raise MeasureError(f"clk never fell after {rise:g} s")
        return following[0] - rise

    def average(column, start, stop):
        return measure.window_average(moments, measure.column(data, column), start, stop)

    # the first rise of each phase ends a tick that began in the other phase
    return {
        "sleep_tick": (asleep[2] - asleep[0]) / 2, "awake_tick": (awake[5] - awake[0]) / 5,
        "high_sleep": high_time(asleep[1]), "high_awake": high_time(awake[1]),
        "osc_sleep": average("i(vosc_supply)", asleep[0], asleep[2]),
        "osc_awake": average("i(vosc_supply)", awake[0], awake[5]),
        "por_sleep": average("i(vpor_supply)", asleep[0], asleep[2]),
        "por_awake": average("i(vpor_supply)", awake[0], awake[5]),
    }


def bias_state(setting):
    """The powered-up state without the nodes of the core and the hold switch."""
    path = os.path.join(setting["folder"], "bias_state.inc")
    with open(STATE) as source, open(path, "w") as target:
        kept = [line for line in source if not NOT_IN_TIMER.search(line)]
        if not any(line.startswith(".nodeset v(xbias.") for line in kept):
            raise BenchError(f"{STATE} holds no state of the bias reference")
        target.writelines(kept)
    return path


def timer(setting, temperature, sleep_current):
    sleep_end = SLEEP_START + SLEEP_TICKS_SCHEDULED * CHARGE_GUESS / sleep_current
    run_end = sleep_end + 80e-6
    name = f"timer_{temperature}"
    run_deck(setting, os.path.join(DECKS, "timer.sp"), name,
             {"TEMPERATURE": str(temperature), "SLEEP_END": f"{sleep_end:.6e}", "RUN_END": f"{run_end:.6e}",
              "BIAS_STATE": bias_state(setting)})
    return timer_figures(table(setting, name, "timer.txt"), setting["vdd"], sleep_end)


def sequencer_figures(data, supply):
    """Leakage of the sequencer's gates and the charge of one clock cycle."""
    moments = measure.column(data, "time")
    current = [-value for value in measure.column(data, "i(vsupply)")]
    rises, _ = measure.logic_edges(moments, measure.column(data, "v(clk)"), supply)
    if len(rises) < 4:
        raise MeasureError(f"{len(rises)} clk rises, four are needed")

    # leakage in the quiet second half of each cycle, charge over whole cycles
    leakage = []
    for start, stop in zip(rises, rises[1:]):
        middle = (start + stop) / 2
        leakage.append(measure.window_average(moments, current, middle, stop - 0.1e-6))
    charges = []
    for number, (start, stop) in enumerate(zip(rises, rises[1:])):
        total = measure.window_average(moments, current, start - 0.1e-6, stop - 0.1e-6)
        charges.append((total - leakage[number]) * (stop - start))
    return {"leakage": sum(leakage) / len(leakage), "charge": sum(charges) / len(charges)}


def sequencer(setting):
    run_deck(setting, os.path.join(DECKS, "sequencer.sp"), "sequencer")
    return [sequencer_figures(table(setting, "sequencer", f"sequencer_{temperature}.txt"), setting["vdd"])
            for temperature in TEMPERATURES]


# fit

def fit_model(setting, awake, trims, leaks, steps, supplies, por, gate, timers, gates):
    parameters = {}
    supply = setting["vdd"]

    # core output and its trim
    parameters.update(fit.fit_core_output(awake, TEMPERATURES))
    parameters.update(fit.fit_trim(trims))

    # hold node
    corner_step = min(steps, key=lambda point: abs(point["temp"] - setting["temp"]))
    parameters["ch_f"] = corner_step["ch_pf"] * 1e-12
    parameters["sample_tau_s"] = corner_step["tau_us"] * 1e-6
    step = fit.at_temperatures(steps, "step_uv", TEMPERATURES)
    parameters.update(fit.fit_quadratic("step", TEMPERATURES, [value * 1e-6 for value in step]))
    parameters.update(fit.fit_hold_leakage(TEMPERATURES, fit.at_temperatures(leaks, "ihold", TEMPERATURES)))

    # refresh timer
    ib_osc = fit.at_temperatures(awake, "ib_osc", TEMPERATURES, supply)
    ileak = fit.at_temperatures(awake, "ileak", TEMPERATURES, supply)
    ib_fast = fit.at_temperatures(awake, "ib_fast", TEMPERATURES, supply)
    parameters.update(fit.fit_log_current("osc", TEMPERATURES, ib_osc))
    parameters.update(fit.fit_log_current("leak", TEMPERATURES, ileak))
    parameters.update(fit.fit_log_current("fast", TEMPERATURES, ib_fast))
    parameters.update(fit.fit_tick_charge("qsleep", TEMPERATURES, [one["sleep_tick"] for one in timers],
                                          [osc + leak for osc, leak in zip(ib_osc, ileak)]))
    parameters.update(fit.fit_tick_charge("qawake", TEMPERATURES, [one["awake_tick"] for one in timers], ib_fast))
    corner_timer = timers[TEMPERATURES.index(min(TEMPERATURES, key=lambda value: abs(value - setting["temp"])))]
    parameters["clk_high_sleep_s"] = corner_timer["high_sleep"]
    parameters["clk_high_awake_s"] = corner_timer["high_awake"]

    # power-on reset and supply gate
    parameters.update(por)
    parameters.update(gate)

    # supply current: asleep, the extra while fast is high, the extra while en is high
    asleep = fit.at_temperatures(supplies, "asleep", TEMPERATURES)
    woken = fit.at_temperatures(supplies, "awake", TEMPERATURES)
    isleep = [blocks + one["osc_sleep"] + one["por_sleep"] + gate["leakage"]
              for blocks, one, gate in zip(asleep, timers, gates)]
    ifast = [one["osc_awake"] + one["por_awake"] - one["osc_sleep"] - one["por_sleep"] for one in timers]
    icore = [on - off for on, off in zip(woken, asleep)]
    for name, values in (("isleep", isleep), ("ifast", ifast), ("icore", icore)):
        if any(value <= 0 for value in values):
            raise FitError(f"{name} is not positive at every temperature: {values}")
        parameters.update(fit.fit_quadratic(name, TEMPERATURES, values))
    parameters.update(fit.fit_quadratic("clk_charge", TEMPERATURES, [gate["charge"] for gate in gates]))
    parameters.update(fit.fit_quadratic("sleep_tail", TEMPERATURES, fit.at_temperatures(supplies, "tail", TEMPERATURES)))
    return parameters


# transistor run of the held VREF

def held_figures(data, supply):
    """VREF 1 us before the run ends, and the time from the fall of trg to then.

    The run may start with trg and en high, for an earlier sample, so the sample is
    the only rise of trg and the fall after it."""
    moments = measure.column(data, "time")
    trg_rises, trg_falls = measure.logic_edges(moments, measure.column(data, "v(trg)"), supply)
    _, en_falls = measure.logic_edges(moments, measure.column(data, "v(en)"), supply)
    if len(trg_rises) != 1:
        raise MeasureError(f"{len(trg_rises)} rises of trg, one is expected")
    after = [fall for fall in trg_falls if fall > trg_rises[0]]
    if not after:
        raise MeasureError("trg did not fall after the sample")
    if not en_falls or en_falls[-1] < after[0]:
        raise MeasureError("en did not fall after trg")
    instant = moments[-1] - 1e-6
    return {"vref": measure.value_at(moments, measure.column(data, "v(vref)"), instant),
            "delay": instant - after[0]}


def trim_pins(code):
    """Nets of trim0 to trim5 for a code, two's complement."""
    if not fit.TRIM_LOWEST <= code <= fit.TRIM_HIGHEST:
        raise BenchError(f"trim code {code} lies outside {fit.TRIM_LOWEST} to {fit.TRIM_HIGHEST}")
    word = code % 64
    return " ".join("VDD" if word >> bit & 1 else "0" for bit in range(6))


def held_vref(setting, awake_tick, code=0):
    run_end = 100e-6 + 7 * awake_tick + HOLD_TIME
    name = "held_vref" if code == 0 else f"held_vref_{code}"
    run_deck(setting, os.path.join(DECKS, "held_vref.sp"), name,
             {"TEMPERATURE": f"{setting['temp']:g}", "AWAKE_TICK": f"{awake_tick:.6e}",
              "RUN_END": f"{run_end:.6e}", "TRIM_PINS": trim_pins(code)})
    return held_figures(table(setting, name, "held_vref.txt"), setting["vdd"])


# Icarus run

def icarus(setting, parameters, delay, code=0):
    """The model's records at the code, or its held VREF alone at a code other than 0."""
    folder = os.path.join(setting["folder"], "icarus")
    os.makedirs(folder, exist_ok=True)
    arguments = os.path.join(folder, "model.args")
    program = os.path.join(folder, "records.vvp")
    if code == 0:
        fit.write_plusargs(parameters, arguments)
        built = subprocess.run(["iverilog", "-g2012", "-o", program] + SOURCES, capture_output=True, text=True)
        if built.returncode != 0:
            raise BenchError(f"iverilog failed: {built.stderr.strip()}")
    elif not os.path.isfile(program):
        raise BenchError("the model is built by its run at code 0, which has not run")
    print(f"running the model in Icarus at code {code}", flush=True)
    started = time.time()
    with open(arguments) as handle:
        plusargs = handle.read().split()
    plusargs += [f"+corner_vdd={setting['vdd']:g}", f"+corner_temp={setting['temp']:g}",
                 f"+agree_delay_s={delay:.9e}", f"+periods={PERIODS}", f"+trim_code={code}"]
    wanted = ["vref_held_v", "iavg_na", "period_ms", "hold_error_mv", "hold_error_temp_c"]
    if code != 0:
        plusargs.append("+held_only")
        wanted = wanted[:1]
    run = subprocess.run(["vvp", "-n", program] + plusargs, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log" if code == 0 else f"run_{code}.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    if run.returncode != 0 or "missing" in run.stdout or "fatal" in run.stdout.lower():
        raise BenchError(f"the model run failed: {(run.stdout + run.stderr).strip()[-400:]}")
    print(f"the model run took {time.time() - started:.0f} s", flush=True)
    figures = {}
    for line in run.stdout.splitlines():
        if line.startswith("hold error at"):
            print(line)
        match = re.match(r"^(\w+) = (\S+)$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    for key in wanted:
        if key not in figures or not math.isfinite(figures[key]):
            raise BenchError(f"the model printed no {key}")
    return figures


def main():
    try:
        setting = environment()
        print(f"model bench at {setting['corner']}, {setting['vdd']:g} V, {setting['temp']:g} C")

        # block simulations, side by side; the timers need the awake currents
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            blocks = {function: pool.submit(function, setting)
                      for function in (operating_points, sample_step, sequencer, trim_points, hold_leakage,
                                       sleep_current, power_on_reset, supply_gate)}
            awake = blocks[operating_points].result()
            timer_runs = []
            for temperature in TEMPERATURES:
                point = next(point for point in awake
                             if point["temp"] == temperature and abs(point["vdd"] - setting["vdd"]) < 1e-9)
                timer_runs.append(pool.submit(timer, setting, temperature, point["ib_osc"] + point["ileak"]))
            trims = blocks[trim_points].result()
            leaks = blocks[hold_leakage].result()
            steps = blocks[sample_step].result()
            supplies = blocks[sleep_current].result()
            por = blocks[power_on_reset].result()
            gate = blocks[supply_gate].result()
            gates = blocks[sequencer].result()
            timers = [run.result() for run in timer_runs]

        # fit
        parameters = fit_model(setting, awake, trims, leaks, steps, supplies, por, gate, timers, gates)
        print(f"fitted {len(parameters)} values")
        untrimmed = next(point["vbg"] for point in trims if point["code"] == 0)
        residual = max(abs(untrimmed * fit.trim_factor(parameters, point["code"]) - point["vbg"]) for point in trims)
        print(f"trim fit: {fit.trim_factor(parameters, -32) - 1:+.4%} at code -32, "
              f"{fit.trim_factor(parameters, 31) - 1:+.4%} at code 31, worst residual {residual * 1e3:.4f} mV")
        for temperature in TEMPERATURES:
            print(f"at {temperature} C: vbg {fit.core_output(parameters, temperature, setting['vdd']):.6f} V, "
                  f"sleep tick {fit.sleep_tick(parameters, temperature) * 1e6:.1f} us, "
                  f"awake tick {fit.awake_tick(parameters, temperature) * 1e6:.2f} us, "
                  f"hold leakage {fit.hold_leakage(parameters, temperature) * 1e15:.3f} fA")

        # transistors at code 0 and at the end codes side by side, then the
        # model at the same instants
        tick = fit.awake_tick(parameters, setting["temp"])
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            held_runs = {code: pool.submit(held_vref, setting, tick, code) for code in (0,) + TRIM_ENDS}
            helds = {code: run.result() for code, run in held_runs.items()}
        transistors = helds[0]
        figures = icarus(setting, parameters, transistors["delay"])
        ends = {}
        for code in TRIM_ENDS:
            held = helds[code]
            ends[code] = (held, icarus(setting, parameters, held["delay"], code)["vref_held_v"])
    except (BenchError, FitError, MeasureError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"held VREF {transistors['vref']:.7f} V on transistors, {figures['vref_held_v']:.7f} V in the model, "
          f"{transistors['delay'] * 1e6:.1f} us after trg fell")
    print(f"vref_error_mv = {abs(figures['vref_held_v'] - transistors['vref']) * 1e3:.5f}")
    for code, (held, modelled) in ends.items():
        print(f"at code {code}: held VREF {held['vref']:.7f} V on transistors, {modelled:.7f} V in the model, "
              f"error {abs(modelled - held['vref']) * 1e3:.5f} mV")
    worst = max(abs(modelled - held["vref"]) for held, modelled in ends.values())
    print(f"vref_error_ends_mv = {worst * 1e3:.5f}")
    print(f"iavg_na = {figures['iavg_na']:.4f}")
    print(f"period_ms = {figures['period_ms']:.4f}")
    print(f"hold_error_mv = {figures['hold_error_mv']:.5f}")
    print(f"hold_error_temp_c = {figures['hold_error_temp_c']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
