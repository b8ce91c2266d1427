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


POWER_LOG = "supply = -2.5e-06\npower_uw = 4.5\n"
ENERGY_LOG = "idle = -1e-07\nbusy = -2e-06\nread_energy_pj = 6.0\n"
RETENTION = "row,where,value,unit,netlist\nretention,ff_hot vdd=1.98,2000,us,extracted\nretention,ff_hot vdd=1.62,1600,us,extracted\n"


def test_power_figures_known_answer():
    idle_uw, phase_pj, longest_us = datasheet_plots.power_figures(POWER_LOG, ENERGY_LOG, RETENTION)
    assert idle_uw == pytest.approx(0.18)
    # 4.32 uW of refresh over 3.125 us is 13.5 pJ, two phases of 6.75 pJ
    assert phase_pj == pytest.approx(6.75)
    assert longest_us == pytest.approx(100.0)


def test_refresh_power_at_the_bench_interval_and_twice_it():
    idle_uw, phase_pj, _ = datasheet_plots.power_figures(POWER_LOG, ENERGY_LOG, RETENTION)
    assert datasheet_plots.refresh_power(idle_uw, phase_pj, 3.125) == pytest.approx(4.5)
    assert datasheet_plots.refresh_power(idle_uw, phase_pj, 6.25) == pytest.approx(0.18 + 2.16)


def test_least_retention_sets_the_longest_interval_in_either_order():
    swapped = RETENTION.replace("2000", "x").replace("1600", "2000").replace("x", "1600")
    for text in (RETENTION, swapped):
        assert datasheet_plots.power_figures(POWER_LOG, ENERGY_LOG, text)[2] == pytest.approx(100.0)


def test_missing_power_figure_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.power_figures("supply = -2.5e-06\n", ENERGY_LOG, RETENTION)


def test_garbled_idle_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.power_figures(POWER_LOG, "idle = failed\n", RETENTION)


def test_idle_above_the_bench_power_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.power_figures(POWER_LOG, "idle = -5e-06\n", RETENTION)


def test_missing_retention_fails():
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.power_figures(POWER_LOG, ENERGY_LOG, "row,where,value,unit,netlist\n")
