#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py    retention, shift and power plots of the datasheet
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the logs of named runs.

usage: datasheet_plots.py retention TRANSISTOR_LOG MODEL_CSV PARAMS --png FILE
       datasheet_plots.py shift VALUES_CSV --png FILE
       datasheet_plots.py power POWER_LOG ENERGY_LOG VALUES_CSV --png FILE
"""

import argparse
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import retention  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]

# The power bench refreshes one row, both phases, every 3.125 us at tt and 1.8 V.
BENCH_INTERVAL_US = 3.125
ROWS = 16
VDD = 1.8


class PlotError(Exception):
    """An input is missing or cannot be read."""


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def transistor_series(text):
    """(hold_us, store_one_v, store_zero_v) of each read of a retention bench log."""
    values = retention.parse_values(text)
    series = []
    for k, (hold, _, _) in enumerate(retention.reads(values), 1):
        series.append((hold, retention.number(values, f"store_one_{k}"), retention.number(values, f"store_zero_{k}")))
    return series


def model_series(text):
    """(hold_us, store_one_v, store_zero_v) rows of the model's hold file, in hold order."""
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise PlotError("the model's hold file has no rows")
    series = []
    for row in rows:
        try:
            series.append((float(row["hold_us"]), float(row["store_one_v"]), float(row["store_zero_v"])))
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"unreadable model row {row}: {error}") from error
    holds = [hold for hold, _, _ in series]
    if holds[0] <= 0 or any(b <= a for a, b in zip(holds, holds[1:])):
        raise PlotError(f"model hold times are not positive and rising: {holds[:5]}")
    if not all(math.isfinite(value) for row in series for value in row):
        raise PlotError("the model's hold file holds a value that is not finite")
    return series


def trip_levels(text):
    """Storage levels of a one and of a zero at which the margin falls to the trip margin."""
    scalars = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and not words[0].startswith("#"):
            scalars[words[0]] = words[1]
    try:
        v_trip, gain, trip = (float(scalars[key]) for key in ("v_trip", "gain", "trip_margin"))
    except (KeyError, ValueError) as error:
        raise PlotError(f"the parameter file lacks a readable v_trip, gain or trip_margin: {error}") from error
    if gain <= 0:
        raise PlotError(f"the parameter file's gain is not positive: {gain}")
    return v_trip + trip / gain, v_trip - trip / gain


def shift_steps(text):
    """{corner: (step_up_mv, step_down_mv)} from a sign-off run's values.csv."""
    steps = {}
    for row in csv.DictReader(text.splitlines()):
        name = row.get("row")
        if name not in ("shift_up", "shift_down"):
            continue
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"unreadable value in {row}: {error}") from error
        steps.setdefault(row["where"], {})[name] = value
    missing = [corner for corner in CORNERS
               if corner not in steps or set(steps[corner]) != {"shift_up", "shift_down"}]
    if missing:
        raise PlotError(f"shift steps missing at {', '.join(missing)}")
    return {corner: (steps[corner]["shift_up"], steps[corner]["shift_down"]) for corner in CORNERS}


def power_figures(power_log, energy_log, values_text):
    """Idle power (uW), energy of one refresh phase (pJ) and the longest row interval (us) that the
    least measured retention allows, from the power and energy benches' logs and the run's values."""
    try:
        power = retention.number(retention.parse_values(power_log), "power_uw")
        idle_a = retention.number(retention.parse_values(energy_log), "idle")
    except retention.LogError as error:
        raise PlotError(str(error)) from error
    idle_uw = -1e6 * VDD * idle_a
    if not 0 < idle_uw < power:
        raise PlotError(f"idle power {idle_uw:.3g} uW is not between 0 and the bench's {power:.3g} uW")
    phase_pj = (power - idle_uw) * BENCH_INTERVAL_US / 2
    holds = []
    for row in csv.DictReader(values_text.splitlines()):
        if row.get("row") == "retention":
            try:
                holds.append(float(row["value"]))
            except (KeyError, TypeError, ValueError) as error:
                raise PlotError(f"unreadable value in {row}: {error}") from error
    if not holds:
        raise PlotError("the run's values hold no retention row")
    return idle_uw, phase_pj, min(holds) / ROWS


def refresh_power(idle_uw, phase_pj, interval_us):
    """Average power (uW) with one row, both phases, refreshed every interval_us."""
    return idle_uw + 2 * phase_pj / interval_us


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_retention(transistor, model, levels, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    holds = [hold for hold, _, _ in transistor]
    axes.semilogx(holds, [one for _, one, _ in transistor], "o", color="C0", label="one, transistors")
    axes.semilogx(holds, [zero for _, _, zero in transistor], "s", color="C1", label="zero, transistors")
    model_holds = [hold for hold, _, _ in model]
    axes.semilogx(model_holds, [one for _, one, _ in model], "-", color="C0", label="one, model")
    axes.semilogx(model_holds, [zero for _, _, zero in model], "-", color="C1", label="zero, model")
    for level, name, offset in zip(levels, ("one", "zero"), (0.02, -0.06)):
        axes.axhline(level, color="0.4", linestyle=":", linewidth=1)
        axes.text(holds[0], level + offset, f"{name} at the trip margin", fontsize=7, color="0.3")
    axes.set_xlabel("hold without refresh, worst bitline bias (us)")
    axes.set_ylabel("storage node (V)")
    axes.legend(loc="center left", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_shift(steps, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3))
    places = range(len(CORNERS))
    axes.bar([x - 0.18 for x in places], [steps[c][0] for c in CORNERS], width=0.36, label="step up", color="C0")
    axes.bar([x + 0.18 for x in places], [steps[c][1] for c in CORNERS], width=0.36, label="step down", color="C2")
    for limit in (40, 80):
        axes.axhline(limit, color="0.4", linestyle=":", linewidth=1)
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("reference step (mV)")
    axes.set_ylim(0, 95)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def plot_power(idle_uw, phase_pj, longest_us, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3))
    count = 60
    intervals = [BENCH_INTERVAL_US * (longest_us / BENCH_INTERVAL_US) ** (k / count) for k in range(count + 1)]
    axes.semilogx(intervals, [refresh_power(idle_uw, phase_pj, t) for t in intervals], color="C0")
    axes.axhline(idle_uw, color="0.4", linestyle=":", linewidth=1)
    axes.text(intervals[0], idle_uw * 1.15, "idle", fontsize=7, color="0.3")
    axes.set_xlabel("row refresh interval (us)")
    axes.set_ylabel("average supply power (uW)")
    axes.set_ylim(0, None)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    hold = commands.add_parser("retention")
    hold.add_argument("transistor_log", type=pathlib.Path)
    hold.add_argument("model_csv", type=pathlib.Path)
    hold.add_argument("params", type=pathlib.Path)
    hold.add_argument("--png", type=pathlib.Path, required=True)
    step = commands.add_parser("shift")
    step.add_argument("values_csv", type=pathlib.Path)
    step.add_argument("--png", type=pathlib.Path, required=True)
    supply = commands.add_parser("power")
    supply.add_argument("power_log", type=pathlib.Path)
    supply.add_argument("energy_log", type=pathlib.Path)
    supply.add_argument("values_csv", type=pathlib.Path)
    supply.add_argument("--png", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "retention":
        transistor = transistor_series(args.transistor_log.read_text())
        model = model_series(args.model_csv.read_text())
        plot_retention(transistor, model, trip_levels(args.params.read_text()), args.png)
    elif args.command == "shift":
        plot_shift(shift_steps(args.values_csv.read_text()), args.png)
    else:
        idle_uw, phase_pj, longest_us = power_figures(args.power_log.read_text(), args.energy_log.read_text(),
                                                      args.values_csv.read_text())
        print(f"idle {idle_uw:.3f} uW, refresh phase {phase_pj:.2f} pJ, longest row interval {longest_us:.1f} us")
        for interval in (BENCH_INTERVAL_US, 6.25, 12.5, 25.0, 50.0, longest_us):
            if interval <= longest_us:
                print(f"row interval {interval:8.3f} us: {refresh_power(idle_uw, phase_pj, interval):.3f} uW")
        plot_power(idle_uw, phase_pj, longest_us, args.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, PlotError, retention.LogError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)
