# ----------------------------------------------------------------------------
# model_fit.py    cell model fit and crossing searches
# ----------------------------------------------------------------------------
"""Fit of the gain-cell model parameters from the model bench's cell and read runs."""
import math
import re

import numpy as np
from scipy.interpolate import PchipInterpolator


class FitError(RuntimeError):
    pass


REQUIRED_KEYS = ("vdd", "v_one", "v_zero", "v_trip", "gain", "shift", "trip_margin", "points")
TABLE_COLUMNS = ("v", "i_low", "i_high", "i_write_low", "i_write_high", "c")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

MEASURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def read_measures(text, names):
    """Return {name: value} for every measure in names, failing on any missing one."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise FitError(f"unparsed measure line: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"measures missing from the ngspice output: {', '.join(missing[:8])}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise FitError(f"measure {name} is not finite")
    return found


def read_wrdata(path, vectors):
    """Read an ngspice wrdata file of (scale, vector) column pairs as (scale, [vectors])."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise FitError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise FitError(f"{path}:{number}: unparsed line") from error
    if len(rows) < 2:
        raise FitError(f"{path}: no sweep in the file")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: values that are not finite")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(vectors)]


def read_points(text, tag, columns):
    """Read lines 'tag a b ...' echoed by a control loop, in order."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != columns + 1:
                raise FitError(f"garbled {tag} line: {line.strip()}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError as error:
                raise FitError(f"garbled {tag} line: {line.strip()}") from error
    if not rows:
        raise FitError(f"no {tag} lines in the ngspice output")
    return np.array(rows)


# ----------------------------------------------------------------------------
# leakage and capacitance table
# ----------------------------------------------------------------------------

def level_grid(vdd, below=0.7, steps=180):
    """Evenly spaced storage levels that hold 0 V and vdd exactly."""
    step = vdd / steps
    first = -math.ceil(below / step - 1e-9)
    return np.array([index * step for index in range(first, steps + 1)])


def build_table(levels, sweep_low, sweep_high, capacitance):
    """Table columns from the two leakage sweeps and the capacitance points.

    sweep_low and sweep_high are (scale, node current, write bitline current)
    with the node current positive when it discharges the node and the write
    bitline current positive when it flows into the write bitline source.
    capacitance is (levels, farads).
    """
    levels = np.asarray(levels, dtype=float)
    if len(levels) < 3 or np.any(np.diff(levels) <= 0):
        raise FitError("storage levels are not ascending")
    spacing = np.diff(levels)
    if np.max(spacing) - np.min(spacing) > 1e-6 * np.max(spacing):
        raise FitError("storage levels are not evenly spaced")

    columns = {"v": levels}
    for name, sweep, bias_level in (("low", sweep_low, 0.0), ("high", sweep_high, levels[-1])):
        scale, node, bitline = (np.asarray(part, dtype=float) for part in sweep)
        if len(scale) != len(levels) or np.max(np.abs(scale - levels)) > 1e-6:
            raise FitError(f"the {name} sweep does not run over the storage levels")
        zero_vds = int(np.argmin(np.abs(levels - bias_level)))
        if abs(levels[zero_vds] - bias_level) > 1e-6:
            raise FitError(f"the {name} sweep holds no point at the write bitline's level")
        columns[f"i_{name}"] = node
        columns[f"i_write_{name}"] = bitline - bitline[zero_vds]

    cap_levels, cap_values = (np.asarray(part, dtype=float) for part in capacitance)
    if len(cap_levels) != len(levels) or np.max(np.abs(cap_levels - levels)) > 1e-4:
        raise FitError("the capacitance points do not run over the storage levels")
    if np.any(cap_values <= 0):
        raise FitError("capacitance not positive")
    columns["c"] = cap_values
    return columns


def table_value(table, column, level):
    return float(np.interp(level, table["v"], table[column]))


# ----------------------------------------------------------------------------
# sense margin against the storage level
# ----------------------------------------------------------------------------

def fit_trip(levels, margins, trip_margin):
    """Trip level and gain from margins read at preset storage levels.

    The margin is V(REF) - V(RBL), positive for a one. The gain is chosen so
    that the straight line reaches +trip_margin and -trip_margin exactly where
    the measured curve does, and those two levels are returned as well.
    """
    levels = np.asarray(levels, dtype=float)
    margins = np.asarray(margins, dtype=float)
    if len(levels) != len(margins) or len(levels) < 4:
        raise FitError("too few read points for the trip fit")
    order = np.argsort(levels)
    levels, margins = levels[order], margins[order]
    if np.any(np.diff(levels) <= 0):
        raise FitError("two read points at the same storage level")

    # Far from the trip the margin flattens out and the order of neighbouring
    # points is lost in the columns' spread, so only the run of points that
    # rises steadily through zero is kept.
    crossing = np.nonzero((margins[:-1] < 0) & (margins[1:] >= 0))[0]
    if len(crossing) != 1:
        raise FitError(f"sense margin crosses zero {len(crossing)} times over the read points")
    first, last = crossing[0], crossing[0] + 1
    while first > 0 and margins[first - 1] < margins[first]:
        first -= 1
    while last < len(margins) - 1 and margins[last + 1] > margins[last]:
        last += 1
    levels, margins = levels[first:last + 1], margins[first:last + 1]
    if margins[0] > -trip_margin or margins[-1] < trip_margin:
        raise FitError(f"read points rise from {margins[0] * 1e3:.0f} to {margins[-1] * 1e3:.0f} mV, "
                       f"not through +-{trip_margin * 1e3:.0f} mV")
    inverse = PchipInterpolator(margins, levels)
    level_one = float(inverse(trip_margin))
    level_zero = float(inverse(-trip_margin))
    trip = float(inverse(0.0))
    gain = 2 * trip_margin / (level_one - level_zero)
    return {"v_trip": 0.5 * (level_one + level_zero), "v_trip_zero_margin": trip, "gain": gain,
            "level_one_end": level_one, "level_zero_end": level_zero}


def fit_shift(plain, shifted_down, shifted_up):
    """Reference step from the margins of the same cells read three ways."""
    plain = np.asarray(plain, dtype=float)
    down = plain - np.asarray(shifted_down, dtype=float)
    up = np.asarray(shifted_up, dtype=float) - plain
    if np.mean(down) <= 0 or np.mean(up) <= 0:
        raise FitError("a shifted read did not move the margin the right way")
    return {"step_down": float(np.mean(down)), "step_up": float(np.mean(up)),
            "shift": float(0.5 * (np.mean(down) + np.mean(up)))}


# ----------------------------------------------------------------------------
# crossings
# ----------------------------------------------------------------------------

def first_crossing(times, values, level, falling):
    """Time at which values first pass level in the given direction, or None."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise FitError("crossing search needs two or more points")
    if np.any(np.diff(times) <= 0):
        raise FitError("crossing search times are not ascending")
    sign = 1.0 if falling else -1.0
    above = sign * (values - level)
    if above[0] <= 0:
        raise FitError("the signal starts past its crossing level")
    for index in range(1, len(times)):
        if above[index] <= 0:
            fraction = above[index - 1] / (above[index - 1] - above[index])
            return float(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return None


def worst_retention(crossings):
    """Smallest crossing time of {name: time or None}; None stands for past the run."""
    found = {name: time for name, time in crossings.items() if time is not None}
    if not found:
        raise FitError("no cell crossed its trip level within the run")
    name = min(found, key=found.get)
    return name, found[name]


def error_pct(model, transistor):
    if not (transistor > 0 and model > 0):
        raise FitError("retention times must be positive")
    return 100.0 * abs(model - transistor) / transistor


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------

def format_parameters(scalars, table, comments):
    lines = [f"# {comment}" for comment in comments]
    for key in REQUIRED_KEYS[:-1]:
        lines.append(f"{key:<12}{scalars[key]:.6g}")
    for key, value in scalars.items():
        if key not in REQUIRED_KEYS:
            lines.append(f"{key:<12}{value:.6g}")
    count = len(table["v"])
    lines.append(f"{'points':<12}{count}")
    lines.append("# " + "  ".join(TABLE_COLUMNS))
    for index in range(count):
        lines.append(" ".join(f"{table[column][index]:.6e}" for column in TABLE_COLUMNS))
    return "\n".join(lines) + "\n"


def parse_parameters(text):
    """Read a parameter file as ({key: value}, {column: array}), failing on any fault."""
    scalars = {}
    rows = []
    points = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if points is not None and len(rows) < points:
            try:
                row = [float(field) for field in fields[:6]]
            except ValueError as error:
                raise FitError(f"line {number}: unparsed table line") from error
            if len(row) != 6:
                raise FitError(f"line {number}: table line of {len(fields)} fields")
            rows.append(row)
            continue
        if len(fields) < 2:
            raise FitError(f"line {number}: key without a value")
        try:
            value = float(fields[1])
        except ValueError as error:
            raise FitError(f"line {number}: {fields[0]} has no number") from error
        if fields[0] == "points":
            points = int(value)
            if points < 2:
                raise FitError(f"line {number}: {points} table points")
        scalars[fields[0]] = value
    missing = [key for key in REQUIRED_KEYS if key not in scalars]
    if missing:
        raise FitError(f"keys missing: {', '.join(missing)}")
    if len(rows) != points:
        raise FitError(f"{len(rows)} of {points} table lines")
    data = np.array(rows)
    table = {column: data[:, index] for index, column in enumerate(TABLE_COLUMNS)}
    if np.any(np.diff(table["v"]) <= 0):
        raise FitError("table levels are not ascending")
    if np.any(table["c"] <= 0):
        raise FitError("table capacitance not positive")
    return scalars, table
