# ----------------------------------------------------------------------------
# test_datasheet_plots.py    inputs of the datasheet plots
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import datasheet_plots  # noqa: E402


def values_csv(steps):
    lines = ["row,where,value,unit,netlist"]
    for corner, (up, down) in steps.items():
        lines.append(f"shift_up,{corner},{up},mV,extracted")
        lines.append(f"shift_down,{corner},{down},mV,extracted")
    lines.append("readback,tt,0,bits,extracted")
    return "\n".join(lines)


STEPS = {"tt": (60.1, 61.2), "ss_cold": (56.4, 59.4), "ff_hot": (68.2, 66.4),
         "sf_cold": (57.0, 60.0), "fs_hot": (58.0, 62.0)}


def test_shift_steps_keep_up_and_down_apart():
    steps = datasheet_plots.shift_steps(values_csv(STEPS))
    assert steps["ff_hot"] == (68.2, 66.4)
    assert steps["ss_cold"] == (56.4, 59.4)
    assert list(steps) == datasheet_plots.CORNERS


def test_missing_corner_fails():
    partial = {corner: step for corner, step in STEPS.items() if corner != "fs_hot"}
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.shift_steps(values_csv(partial))


def test_garbled_value_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.shift_steps(values_csv(STEPS).replace("68.2", "sixty"))


def test_model_series_in_hold_order():
    text = "hold_us,margin_one_mv,margin_zero_mv\n10,480,270\n20,470,268\n"
    assert datasheet_plots.model_series(text) == [(10.0, 480.0, 270.0), (20.0, 470.0, 268.0)]


def test_model_series_out_of_order_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_series("hold_us,margin_one_mv,margin_zero_mv\n20,480,270\n10,470,268\n")


def test_empty_model_file_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_series("hold_us,margin_one_mv,margin_zero_mv\n")
