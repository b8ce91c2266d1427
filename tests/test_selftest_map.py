"""Tests of the self-test's fail map reader."""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import selftest_map  # noqa: E402


def reads(wrong=(), supply=1.8):
    """Pad levels of every self-test read, with the (round, shift, byte, bit) in wrong flipped."""
    lines = []
    for round_ in range(4):
        for shift in ("dn", "up"):
            for byte in range(32):
                for bit in range(8):
                    one = (selftest_map.pattern(round_, byte) >> bit) & 1
                    if (round_, shift, byte, bit) in wrong:
                        one ^= 1
                    lines.append(f"rd{round_}{shift}_{byte}_{bit} = {(supply - 0.01 if one else 0.01):e}")
    return "\n".join(lines) + "\n"


def log(high_rows, fail_map=None, early=0.01, late=0.02, supply=1.8, written=1.8, after_wait=0.01,
        after_test=0.02, wrong=None):
    lines = [f"map{row}               =  {(1.79 if row in high_rows else 0.003):e}" for row in range(16)]
    value = sum(1 << row for row in high_rows) if fail_map is None else fail_map
    lines += [f"fail_map            =  {value:e}", f"early_fail_v        =  {early:e}",
              f"late_fail_v         =  {late:e}", f"supply_level        =  {supply:e}",
              f"replica_written_v   =  {written:e}", f"replica_after_wait_v =  {after_wait:e}",
              f"replica_after_test_v =  {after_test:e}"]
    if wrong is None:
        # byte 18 bit 3 is row 9, column 6: read wrong shifted down in round 0 when row 9 fails
        wrong = {(0, "dn", 18, 3)} if 9 in high_rows else set()
        for row in high_rows:
            if row != 9:
                wrong.add((2, "up", 2 * row + 1, 0))
    return "\n".join(lines) + "\n" + reads(wrong, supply)


def test_row_nine_alone():
    lines, good = selftest_map.judge(log([9]), 512)
    assert good
    assert lines[0] == "fail_map = 512 (rows [9])"


def test_rows_are_not_reversed():
    # row 15 is bit 15: a map read in the wrong order would give 1 for row 15
    assert selftest_map.fail_map({row: (1.8 if row == 15 else 0.0) for row in range(16)}, 1.8) == 32768
    lines, good = selftest_map.judge(log([15]), 512)
    assert not good


def test_extra_or_missed_row_fails():
    assert not selftest_map.judge(log([9, 3]), 512)[1]
    assert not selftest_map.judge(log([]), 512)[1]
    assert selftest_map.judge(log([]), 0)[1]


def test_fail_out_high_outside_report_fails():
    assert not selftest_map.judge(log([9], early=1.2), 512)[1]
    assert not selftest_map.judge(log([9], late=1.2), 512)[1]


def test_level_just_below_half_supply_is_a_zero():
    assert selftest_map.fail_map({row: (0.89 if row == 9 else 0.0) for row in range(16)}, 1.8) == 0


def test_deck_map_disagreeing_with_bits_fails():
    with pytest.raises(ValueError, match="differs"):
        selftest_map.judge(log([9], fail_map=256), 512)


def test_missing_bit_fails():
    text = "\n".join(line for line in log([9]).split("\n") if not line.startswith("map4 "))
    with pytest.raises(ValueError, match="map4"):
        selftest_map.judge(text, 512)


def test_missing_or_garbled_figure_fails():
    text = log([9]).replace("supply_level", "supply")
    with pytest.raises(ValueError, match="supply_level"):
        selftest_map.judge(text, 512)
    with pytest.raises(ValueError):
        selftest_map.judge(log([9]).replace("1.790000e+00", "garbled"), 512)
    with pytest.raises(ValueError):
        selftest_map.judge("", 512)


def test_refresh_must_be_dropped_and_the_row_seen_written():
    assert selftest_map.judge(log([9]), 512)[0][3].endswith("dropped")
    # a refresh run in the wait, or held to the report, pulses the replica wordline
    assert not selftest_map.judge(log([9], after_wait=1.7), 512)[1]
    assert not selftest_map.judge(log([9], after_test=1.7), 512)[1]
    # a probe that never sees the test's own write of the row proves nothing
    assert not selftest_map.judge(log([9], written=0.02), 512)[1]


def test_pattern_is_the_checkerboard_then_its_inverse():
    assert [selftest_map.pattern(0, byte) for byte in range(6)] == [0x00, 0xFF, 0xFF, 0x00, 0x00, 0xFF]
    assert [selftest_map.pattern(1, byte) for byte in range(4)] == [0x00, 0xFF, 0xFF, 0x00]
    assert [selftest_map.pattern(3, byte) for byte in range(4)] == [0xFF, 0x00, 0x00, 0xFF]


def test_wrong_read_names_its_cell_round_and_shift():
    lines, good = selftest_map.judge(log([9]), 512)
    assert good
    assert "round 0 (checkerboard, vss hold), read shifted down: row 9 column 6" in lines
    assert "round 0 (checkerboard, vss hold), read shifted up: no cell wrong" in lines
    # byte 7 (row 3, phase 1) bit 2 is column 5
    assert selftest_map.wrong_cells(reads({(3, "up", 7, 2)}), 1.8) == [(3, "up", 3, 5)]


def test_pad_and_map_must_agree():
    # the logic flagged row 9, but no byte of row 9 read wrong on the pad
    assert not selftest_map.judge(log([9], wrong=set()), 512)[1]
    # a wrong byte in row 4 that the map missed
    assert not selftest_map.judge(log([9], wrong={(0, "dn", 18, 3), (1, "up", 8, 0)}), 512)[1]


def test_missing_read_level_fails():
    text = log([9]).replace("rd2up_5_1 =", "rd2up_5_1 ~")
    with pytest.raises(ValueError, match="rd2up_5_1"):
        selftest_map.judge(text, 512)


def test_row_with_many_wrong_bits_counts_once():
    wrong = {(0, "dn", 18, bit) for bit in range(8)} | {(1, "up", 19, 0)}
    lines, good = selftest_map.judge(log([9], wrong=wrong), 512)
    assert good
    assert lines[-1] == "selftest_transistors: as expected"
