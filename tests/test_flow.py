# ----------------------------------------------------------------------------
# test_flow.py    tests of the flow's figure gathering
# ----------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.sh"
CASE = ROOT / "tests" / "cases" / "flow"

EXPECTED = [
    "route_violations = 0",
    "setup_slack_slow_ns = 5.400",
    "hold_slack_slow_ns = 0.820",
    "setup_slack_fast_ns = 5.092",
    "hold_slack_fast_ns = -0.120",
    "design_area_um2 = 362.8",
    "core_area_um2 = 1126.1",
    "die_area_um2 = 1850.3",
    "cell_count = 34",
]


def gather(run):
    return subprocess.run(["bash", str(SCRIPT), str(run)], capture_output=True, text=True)


@pytest.fixture
def run(tmp_path):
    for log in CASE.iterdir():
        shutil.copy(log, tmp_path / log.name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ----------------------------------------------------------------------------
# complete run
# ----------------------------------------------------------------------------

def test_every_figure_in_order(run):
    result = gather(run)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == EXPECTED


def test_slow_and_fast_not_swapped(run):
    edit(run / "timing_fast.log", "hold_slack_fast_ns = -0.120", "hold_slack_fast_ns = 0.310")
    lines = gather(run).stdout.splitlines()
    assert "hold_slack_slow_ns = 0.820" in lines
    assert "hold_slack_fast_ns = 0.310" in lines


# ----------------------------------------------------------------------------
# missing or garbled input
# ----------------------------------------------------------------------------

def test_missing_figure_fails(run):
    edit(run / "timing_slow.log", "hold_slack_slow_ns = 0.820\n", "")
    result = gather(run)
    assert result.returncode != 0
    assert "hold_slack_slow_ns" in result.stderr


def test_missing_log_fails(run):
    (run / "timing_fast.log").unlink()
    assert gather(run).returncode != 0


@pytest.mark.parametrize("value", ["nan", "inf", "", "5.4 ns", "1e30x"])
def test_garbled_figure_fails(run, value):
    edit(run / "timing_slow.log", "setup_slack_slow_ns = 5.400", f"setup_slack_slow_ns = {value}")
    assert gather(run).returncode != 0


def test_repeated_figure_fails(run):
    edit(run / "figures.log", "route_violations = 0\n", "route_violations = 0\nroute_violations = 3\n")
    assert gather(run).returncode != 0
