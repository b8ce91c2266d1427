# ----------------------------------------------------------------------------
# test_area_estimate.py    tests of the device count and area estimate
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import area_estimate  # noqa: E402

CELL = """
.subckt buf a y vdd vss wn=1 l=1
XMN y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l}
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w={2*wn} l={l}
.ends buf
.subckt top a y vdd vss
x1 a m vdd vss buf
x2 m y vdd vss buf wn=2
XR y vss vss sky130_fd_pr__res_high_po w=0.35 l=10
.ends top
"""


def tally_of(tmp_path, text, top="top"):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return area_estimate.blocks(area_estimate.read_subcircuits([path]), top)


def test_known_footprints(tmp_path):
    result = tally_of(tmp_path, CELL)
    buf = result["buf"]
    assert buf["instances"] == 2 and buf["mosfet"] == 4
    # (l + 1.0) * (w + 0.6) for w = 1, 2 (first) and 2, 4 (second), l = 1
    expected = 2.0 * (1.6 + 2.6) + 2.0 * (2.6 + 4.6)
    assert buf["footprint"] == pytest.approx(expected)
    assert area_estimate.estimated_um2(buf) == pytest.approx(2 * expected)
    resistor = result["sky130_fd_pr__res_high_po"]
    assert resistor["resistor"] == 1
    assert resistor["footprint"] == pytest.approx((10 + 4.0) * (0.35 + 1.0))


def test_instance_parameter_overrides_default(tmp_path):
    result = tally_of(tmp_path, CELL.replace("x2 m y vdd vss buf wn=2", "x2 m y vdd vss buf"))
    assert result["buf"]["footprint"] == pytest.approx(4.0 * (1.6 + 2.6))


def test_mim_plate_counts_where_larger(tmp_path):
    text = """
.subckt top a vss
XC a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XM a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends top
"""
    result = tally_of(tmp_path, text)
    assert area_estimate.estimated_um2(result["sky130_fd_pr__cap_mim_m3_1"]) == pytest.approx(121.0)
    small = result["sky130_fd_pr__nfet_01v8"]
    assert area_estimate.estimated_um2(small) == pytest.approx(2 * 1.15 * 1.02)


def test_undefined_subcircuit_fails(tmp_path):
    with pytest.raises(area_estimate.NetlistError):
        tally_of(tmp_path, CELL.replace("x1 a m vdd vss buf", "x1 a m vdd vss nosuchcell"))


def test_garbled_parameter_fails(tmp_path):
    with pytest.raises(area_estimate.NetlistError):
        tally_of(tmp_path, CELL.replace("w={wn}", "w={wn*}"))


def test_unknown_device_fails(tmp_path):
    with pytest.raises(area_estimate.NetlistError):
        tally_of(tmp_path, CELL.replace("sky130_fd_pr__res_high_po", "sky130_fd_pr__diode_pw2nd_05v5"))


def test_macro_counts():
    subcircuits = area_estimate.read_subcircuits(sorted((area_estimate.ROOT / "cells").glob("*.spice")))
    result = area_estimate.blocks(subcircuits, "eistor")
    # data cells, replica columns and dummy edge rows of the schematic array
    assert result["gc_array"]["mosfet"] == 1026
    assert result["sense_amp"]["instances"] == 8
