# ----------------------------------------------------------------------------
# test_retention.py    tests of the retention post script
# ----------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import subprocess
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "benches" / "retention.py"

spec = importlib.util.spec_from_file_location("retention", SCRIPT)
retention = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retention)


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------

def ngspice_log(holds, ones, zeros, zero_first=False, reverse=False):
    """A log in ngspice's measure layout, with the states in either order."""
    reads = list(enumerate(zip(holds, ones, zeros), 1))
    if reverse:
        reads.reverse()
    lines = ["Circuit: * run at ff_hot", "", "Initial Transient Solution", "vdd  0"]
    for k, (hold, one, zero) in reads:
        states = [f"margin_one_mv_{k}       =  {one:.5e}",
                  f"margin_zero_mv_{k}      =  {zero:.5e}"]
        if zero_first:
            states.reverse()
        lines.append(f"hold_us_{k}             =  {hold:.5e}")
        lines += states
    lines.append("Total analysis time (seconds) = 12.5")
    return "\n".join(lines) + "\n"


def run(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)],
                          capture_output=True, text=True)


def figure(stdout, name):
    for line in stdout.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed: {stdout!r}")


HOLDS = [10, 20, 40, 80, 160]


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_known_crossing(tmp_path):
    # worst margin 100 mV at 40 us and 20 mV at 80 us: the 40 mV trip is three
    # quarters of the way in log time, 40 * 2**0.75 us
    result = run(tmp_path, ngspice_log(HOLDS, [300, 200, 100, 20, -50], [250] * 5))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "retention_us") == pytest.approx(40 * 2 ** 0.75, rel=1e-3)


def test_known_crossing_in_process():
    series = list(zip(HOLDS, [300, 200, 100, 20, -50], [250] * 5))
    assert retention.retention(series) == pytest.approx(40 * 2 ** 0.75, rel=1e-3)
    # a swapped sign puts the first read under the trip, which gives no figure
    with pytest.raises(retention.LogError):
        retention.retention([(hold, -one, zero) for hold, one, zero in series])


@pytest.mark.parametrize("zero_first", [False, True])
@pytest.mark.parametrize("reverse", [False, True])
def test_crossing_by_either_state_in_either_order(tmp_path, zero_first, reverse):
    falling = [300, 200, 100, 20, -50]
    steady = [250] * 5
    by_one = run(tmp_path, ngspice_log(HOLDS, falling, steady, zero_first, reverse))
    by_zero = run(tmp_path, ngspice_log(HOLDS, steady, falling, zero_first, reverse))
    expected = 40 * 2 ** 0.75
    for result in (by_one, by_zero):
        assert result.returncode == 0, result.stderr
        assert figure(result.stdout, "retention_us") == pytest.approx(expected, rel=1e-3)


def test_crossing_between_states(tmp_path):
    # the one leads at 20 us, the zero falls through the trip first
    result = run(tmp_path, ngspice_log(HOLDS, [200, 190, 180, 170, 160], [150, 120, 60, 30, 10]))
    expected = math.exp(math.log(40) + (60 - 40) / (60 - 30) * math.log(2))
    assert figure(result.stdout, "retention_us") == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("ones, zeros", [
    ([500, 490, 480, 470, 460], [200] * 5),
    ([30, 20, 10, 0, -10], [200] * 5),
])
def test_series_without_a_bracketed_crossing_fails(tmp_path, ones, zeros):
    # never below the trip, or below it from the first read: either would be a bound
    result = run(tmp_path, ngspice_log(HOLDS, ones, zeros))
    assert result.returncode != 0
    assert "retention_us" not in result.stdout


def test_droop_and_leakage(tmp_path):
    text = ngspice_log(HOLDS, [300, 200, 100, 20, -50], [250] * 5)
    text += "cap_one_ff = 20\n"
    text += "".join(f"store_one_{k} = {1.2 - 0.01 * k}\n" for k in range(1, 6))
    result = run(tmp_path, text)
    hold = 40 * 2 ** 0.75
    # from 1.19 V at the first read to three quarters of the way from 1.17 to 1.16 V
    droop = (0.02 + 0.75 * 0.01) * 1000
    assert figure(result.stdout, "droop_one_mv") == pytest.approx(droop, rel=1e-3)
    assert figure(result.stdout, "leakage_one_pa") == pytest.approx(20 * droop / (hold - 10), rel=1e-3)


# ----------------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------------

def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run.log")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "retention_us" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "ngspice crashed before any measure\n",
    ngspice_log(HOLDS, [300, 200, 100, 20, -50], [250] * 5).replace("-5.00000e+01", "failed"),
    ngspice_log(HOLDS, [300, 200, 100, 20, -50], [250] * 5).replace("margin_zero_mv_3", "margin_zero_3"),
    ngspice_log([10, 20, 20, 80, 160], [300, 200, 100, 20, -50], [250] * 5),
    ngspice_log([10], [300], [250]),
])
def test_garbled_log_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert "retention_us" not in result.stdout
