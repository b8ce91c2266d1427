# ----------------------------------------------------------------------------
# test_logic_bench.py    tests of the logic bench and the self-test screen
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCREEN = [ROOT / "rtl" / "eistor_ctrl.sv", ROOT / "model" / "gc_cell_model.sv",
          ROOT / "model" / "eistor_model.sv", ROOT / "benches" / "logic" / "tb_screen.sv"]


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

# A one leaks at a constant 45.2 V/s (0.452 pA on 10 fF) while its write
# bitline is low and not at all while it is high, so it reads wrong at the
# shift-down read once it has drooped 0.45 V, from 1.2 V to 0.6 V + 0.15 V.
# Half of the leak flows in the write device and scales with leak_scale.
def flat_parameters(path):
    lines = ["vdd 1.8", "v_one 1.2", "v_zero 0.0", "v_trip 0.6", "gain 1.0", "shift 0.15",
             "trip_margin 0.04", "points 25"]
    for index in range(25):
        level = -0.6 + 0.1 * index
        lines.append(f"{level:.3f} 4.52e-13 0.0 2.26e-13 0.0 1.0e-14")
    path.write_text("\n".join(lines) + "\n")
    return path


def icarus_tools():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


def screen(tmp_path, *plusargs):
    icarus_tools()
    binary = tmp_path / "screen.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "benches" / "logic"), "-o", str(binary)] + [str(s) for s in SCREEN],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary)] + list(plusargs),
                          capture_output=True, text=True, cwd=tmp_path)


def screen_rows(stdout):
    rows = {}
    for line in stdout.splitlines():
        fields = line.split()
        if fields and fields[0].isdigit():
            rows[int(fields[0])] = fields[1:]
    return rows


def run_bench(tmp_path, params):
    icarus_tools()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), CELL_PARAMS=str(params))
    return subprocess.run(["bash", str(ROOT / "benches" / "logic" / "run.sh")],
                          capture_output=True, text=True, env=environment)


# ----------------------------------------------------------------------------
# screen
# ----------------------------------------------------------------------------

# The hold keeps the bitlines low for the wait less one 10 us clock, so a cell
# fails once its leak is over 0.45 V / (45.2 V/s * hold) times nominal: 4.0 at
# 2500 us (leak_scale above 7, cap_scale below 0.25) and 8.0 at 1250 us
# (leak_scale above 15, no cap_scale of the sweep). A leak scale L gives
# (1 + L) / 2 times nominal. Without the hold at vss no one droops at all.
def test_screen_known_answer_and_factor_of_two(tmp_path):
    params = flat_parameters(tmp_path / "flat.params")
    result = screen(tmp_path, f"+cell_params={params}", "+waits=1250,2500")
    assert result.returncode == 0, result.stdout + result.stderr
    rows = screen_rows(result.stdout)
    assert rows[2500] == ["0", "0", "0", "1", "1", "1", "1",
                          "0", "0", "0", "0", "0", "0", "1", "00", "0.57", "0.14"]
    assert rows[1250] == ["0", "0", "0", "0", "1", "1", "1",
                          "0", "0", "0", "0", "0", "0", "0", "00", "0.43", "0.00"]


def test_screen_without_parameters_fails(tmp_path):
    result = screen(tmp_path, "+waits=100")
    assert result.returncode != 0


def test_screen_garbled_wait_fails(tmp_path):
    params = flat_parameters(tmp_path / "flat.params")
    for waits in ("abc", "105", "0"):
        result = screen(tmp_path, f"+cell_params={params}", f"+waits={waits}")
        assert result.returncode != 0, waits


# ----------------------------------------------------------------------------
# bench command
# ----------------------------------------------------------------------------

# On the flat cell the 2 ms hold misses the small storage gates of 0.2 to 0.4,
# so the bench must run to its end and count them as failures.
def test_bench_prints_each_figure_once_and_counts_misses(tmp_path):
    result = run_bench(tmp_path, flat_parameters(tmp_path / "flat.params"))
    assert result.returncode == 0, result.stdout + result.stderr
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    unknowns = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    assert len(failures) == 1 and len(unknowns) == 1
    assert int(failures[0]) >= 2
    assert unknowns[0] == "0"


def test_bench_without_parameters_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "missing.params")
    assert result.returncode != 0
    assert "failures = " not in result.stdout


def test_bench_with_garbled_parameters_fails(tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text("vdd 1.8\npoints 3\n0.0 1e-15\n")
    result = run_bench(tmp_path, params)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
