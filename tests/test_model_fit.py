# ----------------------------------------------------------------------------
# test_model_fit.py    tests of the cell model fit and the model itself
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "model"))

import model_dies  # noqa: E402
import model_fit as fit  # noqa: E402

MODEL = ROOT / "model" / "gc_cell_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "tb_retention.sv"


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

def flat_table(levels, i_low, i_high, write_low, write_high, capacitance):
    count = len(levels)
    return {"v": np.asarray(levels, dtype=float),
            "i_low": np.full(count, i_low), "i_high": np.full(count, i_high),
            "i_write_low": np.full(count, write_low), "i_write_high": np.full(count, write_high),
            "c": np.full(count, capacitance)}


def parameters(tmp_path, name="cell.params", i_low=1e-15, i_high=-2e-15, capacitance=1e-15):
    scalars = {"vdd": 1.8, "v_one": 1.2, "v_zero": 0.0, "v_trip": 0.6, "gain": 0.5,
               "shift": 0.06, "trip_margin": 0.04}
    table = flat_table(np.linspace(-0.6, 1.8, 25), i_low, i_high, 0.5 * i_low, 0.5 * i_high,
                       capacitance)
    path = tmp_path / name
    path.write_text(fit.format_parameters(scalars, table, ["test table"]))
    return path


def icarus(tmp_path, sources, *plusargs):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    binary = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary)] + list(plusargs),
                          capture_output=True, text=True, cwd=tmp_path)


def printed(stdout, name):
    for line in stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    return None


# ----------------------------------------------------------------------------
# ngspice output readers
# ----------------------------------------------------------------------------

def test_measures_known_values():
    text = "Circuit: x\nbl_0_3              =  1.717682e+00\nsae_0 =   2.03e-07 at 1\n"
    found = fit.read_measures(text, ["bl_0_3", "sae_0"])
    assert found == {"bl_0_3": pytest.approx(1.717682), "sae_0": pytest.approx(2.03e-7)}


def test_missing_measure_fails():
    with pytest.raises(fit.FitError):
        fit.read_measures("bl_0_3 = 1.0\n", ["bl_0_3", "rf_0_3"])


def test_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "leak.txt"
    path.write_text("0.0 1e-15 0.0 2e-15\n0.1 1e-15 0.1\n")
    with pytest.raises(fit.FitError):
        fit.read_wrdata(path, 2)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        fit.read_wrdata(tmp_path / "absent.txt", 2)


def test_points_garbled_fails():
    with pytest.raises(fit.FitError):
        fit.read_points("cap_point 0.1 nope\n", "cap_point", 2)
    with pytest.raises(fit.FitError):
        fit.read_points("nothing here\n", "cap_point", 2)


# ----------------------------------------------------------------------------
# leakage table
# ----------------------------------------------------------------------------

def test_grid_holds_zero_and_vdd():
    levels = fit.level_grid(1.62)
    assert levels[0] <= -0.7 + 1e-9
    assert np.min(np.abs(levels)) < 1e-12
    assert levels[-1] == pytest.approx(1.62, abs=1e-12)


def test_write_part_less_its_zero_vds_value():
    levels = fit.level_grid(1.8)
    junction = -3e-15
    low = (levels, 2e-15 * levels, 1e-15 * levels + 5e-16)
    high = (levels, 4e-15 * (levels - 1.8), 2e-15 * (levels - 1.8) + junction)
    table = fit.build_table(levels, low, high, (levels, np.full(len(levels), 2e-14)))
    assert fit.table_value(table, "i_write_low", 1.0) == pytest.approx(1e-15)
    assert fit.table_value(table, "i_write_high", 0.0) == pytest.approx(-3.6e-15)
    assert fit.table_value(table, "i_low", 1.0) == pytest.approx(2e-15)
    # a factor of 2 in the node current stays a factor of 2
    doubled = fit.build_table(levels, (levels, 4e-15 * levels, low[2]), high,
                              (levels, np.full(len(levels), 2e-14)))
    assert fit.table_value(doubled, "i_low", 1.0) == pytest.approx(4e-15)


def test_table_without_zero_vds_point_fails():
    levels = np.linspace(-0.65, 1.75, 25)
    sweep = (levels, levels * 1e-15, levels * 1e-15)
    with pytest.raises(fit.FitError):
        fit.build_table(levels, sweep, sweep, (levels, np.full(len(levels), 2e-14)))


def test_table_with_negative_capacitance_fails():
    levels = fit.level_grid(1.8)
    sweep = (levels, levels * 1e-15, levels * 1e-15)
    capacitance = np.full(len(levels), 2e-14)
    capacitance[10] = -1e-15
    with pytest.raises(fit.FitError):
        fit.build_table(levels, sweep, sweep, (levels, capacitance))


# ----------------------------------------------------------------------------
# trip fit
# ----------------------------------------------------------------------------

def test_trip_of_a_straight_margin():
    levels = np.linspace(0.4, 1.1, 16)
    result = fit.fit_trip(levels, 1.5 * (levels - 0.76), 0.04)
    assert result["v_trip"] == pytest.approx(0.76, abs=1e-6)
    assert result["gain"] == pytest.approx(1.5, rel=1e-4)
    assert result["level_one_end"] == pytest.approx(0.76 + 0.04 / 1.5, abs=1e-6)
    assert result["level_zero_end"] == pytest.approx(0.76 - 0.04 / 1.5, abs=1e-6)


def test_trip_gain_factor_of_two():
    levels = np.linspace(0.4, 1.1, 16)
    one = fit.fit_trip(levels, 0.8 * (levels - 0.7), 0.04)
    two = fit.fit_trip(levels, 1.6 * (levels - 0.7), 0.04)
    assert two["gain"] / one["gain"] == pytest.approx(2.0, rel=1e-3)


def test_trip_ignores_flat_ends_in_any_order():
    levels = np.linspace(0.2, 1.1, 16)
    margins = 0.25 * np.tanh((levels - 0.7) / 0.15)
    margins[0], margins[1] = margins[1] + 1e-4, margins[0]
    order = np.random.default_rng(3).permutation(16)
    result = fit.fit_trip(levels[order], margins[order], 0.04)
    assert result["v_trip_zero_margin"] == pytest.approx(0.7, abs=2e-3)


def test_trip_outside_the_reads_fails():
    levels = np.linspace(0.4, 1.1, 16)
    with pytest.raises(fit.FitError):
        fit.fit_trip(levels, 1.5 * (levels - 0.41), 0.04)
    with pytest.raises(fit.FitError):
        fit.fit_trip(levels, -1.5 * (levels - 0.76), 0.04)


def test_shift_steps_and_swapped_shifts():
    plain = np.array([-0.2, 0.1, 0.3])
    result = fit.fit_shift(plain, plain - 0.06, plain + 0.05)
    assert result["step_down"] == pytest.approx(0.06)
    assert result["step_up"] == pytest.approx(0.05)
    assert result["shift"] == pytest.approx(0.055)
    with pytest.raises(fit.FitError):
        fit.fit_shift(plain, plain + 0.06, plain - 0.05)


# ----------------------------------------------------------------------------
# crossings and the worst state
# ----------------------------------------------------------------------------

def test_falling_crossing_known_answer():
    times = np.linspace(0.0, 1.0, 11)
    assert fit.first_crossing(times, 1.0 - times, 0.25, falling=True) == pytest.approx(0.75)


def test_rising_crossing_and_swapped_edge():
    times = np.linspace(0.0, 1.0, 11)
    assert fit.first_crossing(times, times, 0.35, falling=False) == pytest.approx(0.35)
    with pytest.raises(fit.FitError):
        fit.first_crossing(times, times, 0.35, falling=True)


def test_crossing_not_reached_is_none():
    times = np.linspace(0.0, 1.0, 11)
    assert fit.first_crossing(times, 1.0 - 0.1 * times, 0.5, falling=True) is None


def test_worst_retention_both_orders():
    assert fit.worst_retention({"one": 1e-3, "zero": 2e-3}) == ("one", 1e-3)
    assert fit.worst_retention({"one": 2e-3, "zero": 1e-3}) == ("zero", 1e-3)
    assert fit.worst_retention({"one": None, "zero": 5e-3}) == ("zero", 5e-3)
    with pytest.raises(fit.FitError):
        fit.worst_retention({"one": None, "zero": None})


def test_error_pct_factor_of_two():
    assert fit.error_pct(2.0, 1.0) == pytest.approx(100.0)
    assert fit.error_pct(1.0, 2.0) == pytest.approx(50.0)
    assert fit.error_pct(1.1, 1.0) == pytest.approx(10.0)
    with pytest.raises(fit.FitError):
        fit.error_pct(1.0, 0.0)


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    path = parameters(tmp_path)
    scalars, table = fit.parse_parameters(path.read_text())
    assert scalars["v_trip"] == pytest.approx(0.6)
    assert scalars["points"] == 25
    assert table["i_high"][3] == pytest.approx(-2e-15)


def test_parameters_missing_key_or_line_fails(tmp_path):
    text = parameters(tmp_path).read_text()
    with pytest.raises(fit.FitError):
        fit.parse_parameters(text.replace("gain", "# gain"))
    with pytest.raises(fit.FitError):
        fit.parse_parameters("\n".join(text.splitlines()[:-1]))
    with pytest.raises(fit.FitError):
        fit.parse_parameters(text.replace("v_trip      0.6", "v_trip      x"))


# ----------------------------------------------------------------------------
# the model in Icarus
# ----------------------------------------------------------------------------

def test_model_retention_known_answer(tmp_path):
    # 1 fA over 1 fF: the one falls at 1 V/s to 0.68 V, the zero rises at 2 V/s to 0.52 V
    path = parameters(tmp_path)
    result = icarus(tmp_path, [MODEL, TESTBENCH], f"+cell_params={path}", "+last_hold_ns=2e9")
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout, "model_one_us") == pytest.approx(520000, rel=2e-3)
    assert printed(result.stdout, "model_zero_us") == pytest.approx(260000, rel=2e-3)


def test_model_capacitance_factor_of_two(tmp_path):
    path = parameters(tmp_path, capacitance=2e-15)
    result = icarus(tmp_path, [MODEL, TESTBENCH], f"+cell_params={path}", "+last_hold_ns=2e9")
    assert printed(result.stdout, "model_one_us") == pytest.approx(1040000, rel=2e-3)


def test_model_state_that_never_crosses(tmp_path):
    path = parameters(tmp_path, i_high=1e-15)
    result = icarus(tmp_path, [MODEL, TESTBENCH], f"+cell_params={path}", "+last_hold_ns=2e9")
    assert result.returncode == 0, result.stdout + result.stderr
    assert printed(result.stdout, "model_one_us") == pytest.approx(520000, rel=2e-3)
    assert printed(result.stdout, "model_zero_us") is None


def test_model_scales_and_shifts(tmp_path):
    path = parameters(tmp_path)
    bench = tmp_path / "tb_scales.sv"
    bench.write_text("""
`timescale 1ns / 1ps
module tb_scales;
    logic wwl = 0, wbl = 1, read = 0, up = 0, down = 0, q;
    gc_cell_model dut (.wwl, .wbl, .read, .shift_up(up), .shift_down(down), .q);
    initial begin
        #10 wwl = 1;
        #10 wwl = 0;
        #1 wbl = 0;
        dut.leak_scale = 3.0;
        #50_000_000 down = 1;
        read = 1;
        #1 $display("leak_v = %0.6f", dut.v);
        $display("down_margin = %0.6f", dut.margin);
        read = 0;
        down = 0;
        dut.leak_scale = 1.0;
        dut.cap_scale = 0.5;
        #10_000_000 up = 1;
        read = 1;
        #1 $display("cap_v = %0.6f", dut.v);
        $display("up_margin = %0.6f", dut.margin);
        $display("q = %0d", q);
        $finish;
    end
endmodule
""")
    result = icarus(tmp_path, [MODEL, bench], f"+cell_params={path}")
    assert result.returncode == 0, result.stdout + result.stderr
    # leak_scale 3 adds twice the write part: 2 fA, so 0.1 V in 50 ms
    assert printed(result.stdout, "leak_v") == pytest.approx(1.1, abs=1e-4)
    assert printed(result.stdout, "down_margin") == pytest.approx(0.5 * 0.5 - 0.06, abs=1e-4)
    # half the capacitance: 2 V/s for 10 ms
    assert printed(result.stdout, "cap_v") == pytest.approx(1.08, abs=1e-4)
    assert printed(result.stdout, "up_margin") == pytest.approx(0.5 * 0.48 + 0.06, abs=1e-4)
    assert printed(result.stdout, "q") == 1


def test_model_garbled_or_missing_parameters_fail(tmp_path):
    path = parameters(tmp_path)
    garbled = tmp_path / "garbled.params"
    garbled.write_text(path.read_text().replace("gain        0.5", "gain        x"))
    short = tmp_path / "short.params"
    short.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    for plusargs in ([f"+cell_params={garbled}"], [f"+cell_params={short}"],
                     [f"+cell_params={tmp_path / 'absent.params'}"], []):
        result = icarus(tmp_path, [MODEL, TESTBENCH], "+last_hold_ns=1e6", *plusargs)
        assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
        assert printed(result.stdout, "model_one_us") is None


# ----------------------------------------------------------------------------
# model over many dies
# ----------------------------------------------------------------------------

def test_dies_fastest_cell_both_orders():
    assert model_dies.fastest([1.0, 2.0], [1.0, 1.0], 1e-15, 0.9e-15) == 1
    assert model_dies.fastest([2.0, 1.0], [1.0, 1.0], 1e-15, 0.9e-15) == 0
    assert model_dies.fastest([1.0, 1.0], [1.0, 0.5], 1e-15, 0.9e-15) == 1
    assert model_dies.fastest([1.0, 1.0], [0.5, 1.0], 1e-15, 0.9e-15) == 0


def test_dies_bench_known_answer(tmp_path):
    path = parameters(tmp_path)
    worst = np.array([[1.0, 1.0], [2.0, 1.0], [1.0, 2.0]])
    times = model_dies.run_dies(tmp_path, path, worst)
    # leak_scale 2 adds the write part once more: 1.5 fA in all
    assert times == pytest.approx([520000, 520000 / 1.5, 1040000], rel=2e-3)


def test_dies_garbled_scales_fail(tmp_path):
    path = parameters(tmp_path)
    binary = tmp_path / "dies.vvp"
    subprocess.run(["iverilog", "-g2012", "-Ptb_dies.DIES=2", "-o", str(binary), str(MODEL),
                    str(model_dies.TESTBENCH)], check=True)
    scales = tmp_path / "scales.txt"
    scales.write_text("1.0 1.0\n1.0 x\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+cell_params={path}",
                             f"+die_scales={scales}"], capture_output=True, text=True)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr
