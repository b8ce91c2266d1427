# ----------------------------------------------------------------------------
# test_readback.py    sine readback parsing and bit counting
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import readback  # noqa: E402


def log_of(values, supply=1.8, high=1.75, low=0.04):
    lines = [f"r{k}_{bit} = {high if (value >> bit) & 1 else low:.6e}" for k, value in enumerate(values) for bit in range(8)]
    return "\n".join(lines + [f"supply_level = {supply:.6e}"])


def test_known_bytes_come_back():
    values = [(37 * k + 11) % 256 for k in range(32)]
    found, supply = readback.levels(log_of(values))
    assert readback.read_bytes(found, supply) == values


def test_threshold_follows_the_supply():
    found, supply = readback.levels(log_of([0xFF] * 32, supply=1.62, high=0.85, low=0.0))
    assert readback.read_bytes(found, supply) == [0xFF] * 32
    found, supply = readback.levels(log_of([0xFF] * 32, supply=1.98, high=0.95, low=0.0))
    assert readback.read_bytes(found, supply) == [0x00] * 32


def test_bit_errors_count_bits_not_bytes():
    assert readback.bit_errors([0x00, 0xFF], [0x00, 0xFF]) == 0
    assert readback.bit_errors([0x00, 0xFF], [0x03, 0xFF]) == 2
    assert readback.bit_errors([0x03, 0xFF], [0x00, 0xFF]) == 2
    assert readback.bit_errors([0x80], [0x01]) == 2


def test_missing_level_fails():
    text = log_of([0] * 32).replace("r31_7 =", "r31_x =")
    with pytest.raises(ValueError, match="missing"):
        readback.levels(text)


def test_garbled_level_fails():
    text = log_of([0] * 32).replace("r5_2 = 4.000000e-02", "r5_2 = failed")
    with pytest.raises(ValueError):
        readback.levels(text)


def test_missing_supply_fails():
    text = log_of([0] * 32).split("supply_level")[0]
    with pytest.raises(ValueError, match="supply"):
        readback.levels(text)
