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
    text = "hold_us,store_one_v,store_zero_v\n10,1.19,-0.08\n20,1.18,-0.05\n"
    assert datasheet_plots.model_series(text) == [(10.0, 1.19, -0.08), (20.0, 1.18, -0.05)]


def test_model_series_out_of_order_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_series("hold_us,store_one_v,store_zero_v\n20,1.19,-0.08\n10,1.18,-0.05\n")


def test_empty_model_file_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.model_series("hold_us,store_one_v,store_zero_v\n")


def test_trip_levels_straddle_the_trip():
    one, zero = datasheet_plots.trip_levels("vdd 1.98\nv_trip 0.84\ngain 2.0\ntrip_margin 0.04\n")
    assert one == pytest.approx(0.86) and zero == pytest.approx(0.82)


def test_trip_levels_need_every_key():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.trip_levels("v_trip 0.84\ntrip_margin 0.04\n")


def test_transistor_series_reads_levels_in_hold_order():
    lines = []
    for k, (hold, one, zero) in enumerate([(10, 1.18, -0.09), (20, 1.17, -0.04)], 1):
        lines += [f"hold_us_{k} = {hold}", f"margin_one_mv_{k} = 400", f"margin_zero_mv_{k} = 250",
                  f"store_one_{k} = {one}", f"store_zero_{k} = {zero}"]
    assert datasheet_plots.transistor_series("\n".join(lines)) == [(10.0, 1.18, -0.09), (20.0, 1.17, -0.04)]
