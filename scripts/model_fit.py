#!/usr/bin/env python3
"""Fits of Giasr's behavioural model"""

import math
import re

# reference point of every polynomial in the model
T0 = 27.0
V0 = 1.8

# scale of the hold node's leakage, below which it is fitted as a linear quantity
HOLD_SCALE = 1e-15

# trim code, two's complement on six pins, and the degree of its fit
TRIM_LOWEST = -32
TRIM_HIGHEST = 31
TRIM_DEGREE = 3


class FitError(Exception):
    pass


# read the block simulations

POINT = re.compile(r"^(\w+)((?:\s+\w+=\S+)+)\s*$")


def read_points(text, kind, keys):
    """Rows of 'KIND key=value ...' lines in an ngspice log, each with every one of keys."""
    points = []
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if not match or match.group(1) != kind:
            continue
        point = {}
        for word in match.group(2).split():
            name, value = word.split("=", 1)
            try:
                point[name] = float(value)
            except ValueError:
                raise FitError(f"{kind}: '{name}={value}' is not a number") from None
            if not math.isfinite(point[name]):
                raise FitError(f"{kind}: {name} is not finite")
        missing = [key for key in keys if key not in point]
        if missing:
            raise FitError(f"{kind}: no {', '.join(missing)} in '{line.strip()}'")
        points.append(point)
    if not points:
        raise FitError(f"no '{kind}' lines in the log")
    return points


def at_temperatures(points, key, temperatures, supply=None):
    """The value of key at each temperature, from points at one supply (or the only one)."""
    values = []
    for temperature in temperatures:
        found = [point[key] for point in points if point["temp"] == temperature
                 and (supply is None or abs(point["vdd"] - supply) < 1e-9)]
        if len(found) != 1:
            where = f"{temperature:g} C" + ("" if supply is None else f" and {supply:g} V")
            raise FitError(f"{len(found)} values of {key} at {where}, not one")
        values.append(found[0])
    return values


# polynomials

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            rows[row] = [a - share * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        rest = sum(rows[row][column] * result[column] for column in range(row + 1, size))
        result[row] = (rows[row][size] - rest) / rows[row][row]
    return result


def polynomial(xs, ys, degree, lowest=0):
    """Least-squares coefficients of y = c_lowest x^lowest + ... + c_degree x^degree."""
    if len(xs) != len(ys):
        raise FitError("the fit has unequal numbers of points and values")
    size = degree + 1 - lowest
    if len(set(xs)) < size:
        raise FitError(f"a fit of {size} terms needs {size} distinct points, not {len(set(xs))}")
    if not all(math.isfinite(value) for value in list(xs) + list(ys)):
        raise FitError("the fit has a value that is not finite")
    powers = range(lowest, degree + 1)
    matrix = [[sum(x ** (i + j) for x in xs) for j in powers] for i in powers]
    vector = [sum(y * x ** i for x, y in zip(xs, ys)) for i in powers]
    return solve(matrix, vector)


def quadratic_in_temperature(temperatures, values):
    return polynomial([temperature - T0 for temperature in temperatures], values, 2)


# fits, each named by the equation it serves

def fit_core_output(points, temperatures):
    """vbg(T, V) = (v0 + v1 dT + v2 dT^2) + (s0 + s1 dT + s2 dT^2) (V - V0)."""
    levels, slopes = [], []
    for temperature in temperatures:
        here = [point for point in points if point["temp"] == temperature]
        supplies = [point["vdd"] for point in here]
        if len(set(supplies)) < 2:
            raise FitError(f"the core output at {temperature:g} C needs two supplies or more")
        level, slope = polynomial([supply - V0 for supply in supplies], [point["vbg"] for point in here], 1)
        levels.append(level)
        slopes.append(slope)
    level = quadratic_in_temperature(temperatures, levels)
    slope = quadratic_in_temperature(temperatures, slopes)
    return {"vbg_v0": level[0], "vbg_v1": level[1], "vbg_v2": level[2],
            "vbg_s0": slope[0], "vbg_s1": slope[1], "vbg_s2": slope[2]}


def fit_log_current(name, temperatures, currents):
    """I(T) = exp(l0 + l1 dT + l2 dT^2), for a bias current that is positive at every temperature."""
    for temperature, current in zip(temperatures, currents):
        if current <= 0:
            raise FitError(f"{name} is {current:g} A at {temperature:g} C, and must be positive")
    coefficients = quadratic_in_temperature(temperatures, [math.log(current) for current in currents])
    return {f"{name}_l{index}": value for index, value in enumerate(coefficients)}


def fit_hold_leakage(temperatures, currents):
    """Ihold(T) = HOLD_SCALE sinh(h0 + h1 dT + h2 dT^2), the net current into the hold node.

    The leakage changes sign where the switch's channel leakage and the junction leakage balance,
    so it is fitted through asinh, which is logarithmic far above HOLD_SCALE and linear near zero."""
    coefficients = quadratic_in_temperature(
        temperatures, [math.asinh(current / HOLD_SCALE) for current in currents])
    result = {f"hold_l{index}": value for index, value in enumerate(coefficients)}
    result["hold_scale_a"] = HOLD_SCALE
    return result


def fit_tick_charge(name, temperatures, ticks, currents):
    """tick(T) = Q(T) / I(T), with Q(T) = q0 + q1 dT + q2 dT^2 the charge of one tick."""
    for temperature, tick in zip(temperatures, ticks):
        if tick <= 0:
            raise FitError(f"the {name} tick is {tick:g} s at {temperature:g} C, and must be positive")
    charges = [tick * current for tick, current in zip(ticks, currents)]
    coefficients = quadratic_in_temperature(temperatures, charges)
    return {f"{name}_{index}": value for index, value in enumerate(coefficients)}


def fit_trim(points):
    """vbg(code) = vbg(0) (1 + t1 code + t2 code^2 + t3 code^3), from points at one temperature and supply.

    The polynomial has no constant term, so code 0 gives the core output of the other fits exactly."""
    codes = []
    for point in points:
        code = point["code"]
        if code != int(code) or not TRIM_LOWEST <= code <= TRIM_HIGHEST:
            raise FitError(f"trim code {code:g} is not a code from {TRIM_LOWEST} to {TRIM_HIGHEST}")
        codes.append(int(code))
    if len(set(codes)) != len(codes):
        raise FitError("a trim code appears twice")
    if 0 not in codes:
        raise FitError("the trim points have no code 0")
    untrimmed = points[codes.index(0)]["vbg"]
    if untrimmed <= 0:
        raise FitError(f"the core output at code 0 is {untrimmed:g} V")
    others = [(code, point["vbg"] / untrimmed - 1) for code, point in zip(codes, points) if code != 0]
    coefficients = polynomial([code for code, _ in others], [shift for _, shift in others], TRIM_DEGREE, lowest=1)
    return {f"trim_{index + 1}": value for index, value in enumerate(coefficients)}


def fit_quadratic(name, temperatures, values):
    """X(T) = x0 + x1 dT + x2 dT^2, for the sample step, supply currents and clock charge."""
    coefficients = quadratic_in_temperature(temperatures, values)
    return {f"{name}_{index}": value for index, value in enumerate(coefficients)}


# equations of the model, as the model evaluates them

def quadratic(coefficients, x):
    return coefficients[0] + coefficients[1] * x + coefficients[2] * x * x


def core_output(parameters, temperature, supply):
    dt = temperature - T0
    level = quadratic([parameters[f"vbg_v{index}"] for index in range(3)], dt)
    slope = quadratic([parameters[f"vbg_s{index}"] for index in range(3)], dt)
    return level + slope * (supply - V0)


def trim_factor(parameters, code):
    return 1 + sum(parameters[f"trim_{power}"] * code ** power for power in range(1, TRIM_DEGREE + 1))


def log_current(parameters, name, temperature):
    return math.exp(quadratic([parameters[f"{name}_l{index}"] for index in range(3)], temperature - T0))


def hold_leakage(parameters, temperature):
    return parameters["hold_scale_a"] * math.sinh(
        quadratic([parameters[f"hold_l{index}"] for index in range(3)], temperature - T0))


def sleep_tick(parameters, temperature):
    charge = quadratic([parameters[f"qsleep_{index}"] for index in range(3)], temperature - T0)
    return charge / (log_current(parameters, "osc", temperature) + log_current(parameters, "leak", temperature))


def awake_tick(parameters, temperature):
    charge = quadratic([parameters[f"qawake_{index}"] for index in range(3)], temperature - T0)
    return charge / log_current(parameters, "fast", temperature)


def write_plusargs(parameters, path):
    """One +name=value line for each fitted value, in the order given."""
    with open(path, "w") as handle:
        for name, value in parameters.items():
            if not math.isfinite(value):
                raise FitError(f"{name} is not finite")
            handle.write(f"+{name}={value:.12g}\n")
