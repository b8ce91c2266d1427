#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py    retention and shift plots of the datasheet
# ----------------------------------------------------------------------------
"""Draw the datasheet's curves from the logs of named runs.

usage: datasheet_plots.py retention TRANSISTOR_LOG MODEL_CSV --png FILE
       datasheet_plots.py shift VALUES_CSV --png FILE
"""

import argparse
import csv
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import retention  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


class PlotError(Exception):
    """An input is missing or cannot be read."""


# ----------------------------------------------------------------------------
# inputs
# ----------------------------------------------------------------------------

def model_series(text):
    """(hold_us, margin_one_mv, margin_zero_mv) rows of the model's margin file, in hold order."""
    rows = list(csv.DictReader(text.splitlines()))
    if not rows:
        raise PlotError("the model's margin file has no rows")
    series = []
    for row in rows:
        try:
            series.append((float(row["hold_us"]), float(row["margin_one_mv"]), float(row["margin_zero_mv"])))
        except (KeyError, TypeError, ValueError) as error:
            raise PlotError(f"unreadable model row {row}: {error}") from error
    holds = [hold for hold, _, _ in series]
    if holds[0] <= 0 or any(b <= a for a, b in zip(holds, holds[1:])):
        raise PlotError(f"model hold times are not positive and rising: {holds[:5]}")
    if not all(math.isfinite(value) for row in series for value in row):
        raise PlotError("the model's margin file holds a value that is not finite")
    return series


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


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_retention(transistor, model, path, trip_mv=retention.TRIP_MV):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.4))
    holds = [hold for hold, _, _ in transistor]
    axes.semilogx(holds, [one for _, one, _ in transistor], "o", color="C0", label="one, transistors")
    axes.semilogx(holds, [zero for _, _, zero in transistor], "s", color="C1", label="zero, transistors")
    model_holds = [hold for hold, _, _ in model]
    axes.semilogx(model_holds, [one for _, one, _ in model], "-", color="C0", label="one, model")
    axes.semilogx(model_holds, [zero for _, _, zero in model], "-", color="C1", label="zero, model")
    axes.axhline(trip_mv, color="0.4", linestyle=":", linewidth=1)
    axes.text(holds[0], trip_mv + 8, f"trip {trip_mv:g} mV", fontsize=7, color="0.3")
    axes.set_xlabel("hold without refresh (us)")
    axes.set_ylabel("read margin (mV)")
    axes.set_ylim(-100, 600)
    axes.legend(loc="lower left", fontsize=7)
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


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    hold = commands.add_parser("retention")
    hold.add_argument("transistor_log", type=pathlib.Path)
    hold.add_argument("model_csv", type=pathlib.Path)
    hold.add_argument("--png", type=pathlib.Path, required=True)
    step = commands.add_parser("shift")
    step.add_argument("values_csv", type=pathlib.Path)
    step.add_argument("--png", type=pathlib.Path, required=True)
    args = parser.parse_args(argv)

    if args.command == "retention":
        transistor = retention.reads(retention.parse_values(args.transistor_log.read_text()))
        model = model_series(args.model_csv.read_text())
        plot_retention(transistor, model, args.png)
    else:
        plot_shift(shift_steps(args.values_csv.read_text()), args.png)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, PlotError, retention.LogError) as error:
        print(f"datasheet_plots.py: {error}", file=sys.stderr)
        sys.exit(1)
