#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# retention.py    retention time from the retention bench's margins
# ----------------------------------------------------------------------------
"""Read the retention deck's log and print retention_us.

The deck prints, for every read k, hold_us_k, margin_one_mv_k and
margin_zero_mv_k. Retention is the hold at which the worse of the two margins
falls below the trip level, interpolated linearly in log time between the two
reads around the crossing. A log whose reads do not bracket the crossing gives
no figure, because a bound is not a measured retention.
"""

import math
import os
import pathlib
import re
import sys

# five sigma of the 8 mV offset budget of the untrimmed amplifier
TRIP_MV = 40.0

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
READ_KEY = re.compile(r"^(hold_us|margin_one_mv|margin_zero_mv|store_one|store_zero)_(\d+)$")


class LogError(Exception):
    """The log is missing, incomplete or unreadable."""


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------

def parse_values(text):
    """Every 'name = value' line of the log; a value that is no number is kept as text."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, raw = match.group(1).lower(), match.group(2)
        try:
            values[name] = float(raw)
        except ValueError:
            values[name] = raw
    return values


def number(values, name):
    value = values.get(name)
    if value is None:
        raise LogError(f"{name} is missing")
    if isinstance(value, str) or not math.isfinite(value):
        raise LogError(f"{name} is not a number: {value}")
    return value


def reads(values):
    """The reads as (hold_us, margin_one_mv, margin_zero_mv), in hold order."""
    indices = sorted({int(READ_KEY.match(name).group(2))
                      for name in values if READ_KEY.match(name)})
    if len(indices) < 2:
        raise LogError("fewer than two reads in the log")
    if indices != list(range(1, len(indices) + 1)):
        raise LogError(f"reads are not numbered 1 to {len(indices)}: {indices}")
    result = []
    for k in indices:
        result.append((number(values, f"hold_us_{k}"),
                       number(values, f"margin_one_mv_{k}"),
                       number(values, f"margin_zero_mv_{k}")))
    holds = [hold for hold, _, _ in result]
    if holds[0] <= 0 or any(b <= a for a, b in zip(holds, holds[1:])):
        raise LogError(f"hold times are not positive and rising: {holds}")
    return result


# ----------------------------------------------------------------------------
# retention
# ----------------------------------------------------------------------------

def log_interpolate(t0, y0, t1, y1, level):
    """Time at which y reaches level, linear in log time between two points."""
    fraction = (y0 - level) / (y0 - y1)
    return math.exp(math.log(t0) + fraction * (math.log(t1) - math.log(t0)))


def retention(series, trip_mv=TRIP_MV):
    """Hold in us at which the worse margin first falls below the trip level."""
    worst = [(hold, min(one, zero)) for hold, one, zero in series]
    if worst[0][1] < trip_mv:
        raise LogError(f"the first read at {worst[0][0]:g} us is already below {trip_mv:g} mV, "
                       "so the crossing lies before the series")
    for (t0, y0), (t1, y1) in zip(worst, worst[1:]):
        if y1 < trip_mv:
            return log_interpolate(t0, y0, t1, y1, trip_mv)
    raise LogError(f"no read up to {worst[-1][0]:g} us fell below {trip_mv:g} mV, "
                   "so the holds stop short of the crossing")


def level_at(values, state, series, hold_us):
    """Storage node voltage of one state at a hold time, or None if not printed."""
    points = []
    for k, (hold, _, _) in enumerate(series, 1):
        value = values.get(f"store_{state}_{k}")
        if not isinstance(value, float):
            return None
        points.append((hold, value))
    if hold_us <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if hold_us <= t1:
            share = (math.log(hold_us) - math.log(t0)) / (math.log(t1) - math.log(t0))
            return v0 + share * (v1 - v0)
    return points[-1][1]


def state_figures(values, series, hold_us):
    """Droop at the trip and mean leakage of each state, where the log allows.

    Both count from the first read. A zero starts below vss after the write
    wordline falls and recovers within microseconds through its own write
    device, which is no leakage of the hold.
    """
    lines = []
    first_us = series[0][0]
    for state, sign in (("one", 1.0), ("zero", -1.0)):
        start = level_at(values, state, series, first_us)
        held = level_at(values, state, series, hold_us)
        if start is None or held is None:
            continue
        droop_mv = sign * (start - held) * 1000.0
        lines.append(f"droop_{state}_mv = {droop_mv:.4g}")
        cap_ff = values.get(f"cap_{state}_ff")
        if isinstance(cap_ff, float) and hold_us > first_us:
            # fF * mV / us is pA
            leakage_pa = cap_ff * droop_mv / (hold_us - first_us)
            lines.append(f"leakage_{state}_pa = {leakage_pa:.4g}")
    return lines


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def report(text):
    values = parse_values(text)
    series = reads(values)
    hold_us = retention(series)
    lines = [f"retention_us = {hold_us:.4g}"]
    lines += state_figures(values, series, hold_us)
    return lines


def main(argv):
    if len(argv) > 1:
        path = pathlib.Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        path = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("retention.py: give the log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        text = path.read_text(errors="replace")
        lines = report(text)
    except OSError as error:
        print(f"retention.py: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except LogError as error:
        print(f"retention.py: {path}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
