#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# selftest_map.py    fail map of the self-test on transistors
# ----------------------------------------------------------------------------
"""Fail map of a selftest run against the rows expected to fail.

usage: selftest_map.py RUN_LOG --expect MAP
"""

import argparse
import pathlib
import re
import sys

BIT = re.compile(r"^map(\d+)\s*=\s*(\S+)", re.M)
READ = re.compile(r"^rd(\d)(dn|up)_(\d+)_(\d)\s*=\s*(\S+)", re.M)
ROUNDS = ("checkerboard, vss hold", "checkerboard, vdd hold", "inverse, vss hold", "inverse, vdd hold")
NAMED = {name: re.compile(rf"^{name}\s*=\s*(\S+)", re.M)
         for name in ("fail_map", "early_fail_v", "late_fail_v", "supply_level",
                      "replica_written_v", "replica_after_wait_v", "replica_after_test_v")}


def figures(text):
    """The sixteen sampled fail_out levels by row, and the named figures, as floats."""
    bits = {}
    for row, value in BIT.findall(text):
        bits[int(row)] = float(value)
    missing = [row for row in range(16) if row not in bits]
    if missing:
        raise ValueError(f"{len(missing)} of 16 map bits missing, first map{missing[0]}")
    named = {}
    for name, pattern in NAMED.items():
        found = pattern.search(text)
        if not found:
            raise ValueError(f"{name} missing")
        named[name] = float(found[1])
    return bits, named


def fail_map(bits, supply):
    """Row r sets bit r."""
    return sum(1 << row for row, level in bits.items() if level > supply / 2)


def rows(value):
    return [row for row in range(16) if (value >> row) & 1]


def pattern(round_, byte):
    """The self-test's byte: 00 FF FF 00 repeating, inverted in rounds 2 and 3."""
    one = (byte % 4 in (1, 2)) != (round_ >= 2)
    return 0xFF if one else 0x00


def wrong_cells(text, supply):
    """(round, shift, row, column) of every bit read wrong; byte b bit k is cell (b >> 1, 2k + (b & 1))."""
    levels = {}
    for round_, shift, byte, bit, value in READ.findall(text):
        levels[int(round_), shift, int(byte), int(bit)] = float(value)
    keys = [(round_, shift, byte, bit) for round_ in range(4) for shift in ("dn", "up")
            for byte in range(32) for bit in range(8)]
    missing = [key for key in keys if key not in levels]
    if missing:
        round_, shift, byte, bit = missing[0]
        raise ValueError(f"{len(missing)} of {len(keys)} read levels missing, first rd{round_}{shift}_{byte}_{bit}")
    wrong = []
    for round_, shift, byte, bit in keys:
        read = levels[round_, shift, byte, bit] > supply / 2
        if read != bool((pattern(round_, byte) >> bit) & 1):
            wrong.append((round_, shift, byte >> 1, 2 * bit + (byte & 1)))
    return wrong


def judge(text, expect):
    """Lines to print and whether the run flagged exactly the expected rows."""
    bits, named = figures(text)
    supply = named["supply_level"]
    value = fail_map(bits, supply)
    if int(round(named["fail_map"])) != value:
        raise ValueError(f"deck's fail_map {named['fail_map']:g} differs from the sampled bits {value}")
    outside = max(named["early_fail_v"], named["late_fail_v"])
    # A refresh run in the wait, or held and run later, pulses the row's replica wordline outside
    # the test's own writes of that row.
    stray = max(named["replica_after_wait_v"], named["replica_after_test_v"])
    dropped = named["replica_written_v"] > supply / 2 and stray < supply / 2
    lines = [f"fail_map = {value} (rows {rows(value) or 'none'})",
             f"expected = {expect} (rows {rows(expect) or 'none'})",
             f"fail_out outside the report = {outside:.3f} V max, supply {supply:.3f} V",
             f"refresh in the wait: replica wordline {named['replica_written_v']:.3f} V max when the test "
             f"writes the row, {stray:.3f} V max after the refresh edges; "
             + ("dropped" if dropped else "NOT dropped or not seen")]
    # the rows that read wrong on the pad must be the rows of the logic's map
    wrong = wrong_cells(text, supply)
    seen = sum(1 << row for row in {row for _, _, row, _ in wrong})
    for round_ in range(4):
        for shift, name in (("dn", "shifted down"), ("up", "shifted up")):
            cells = sorted({(row, column) for r, s, row, column in wrong if (r, s) == (round_, shift)})
            lines.append(f"round {round_} ({ROUNDS[round_]}), read {name}: "
                         + (", ".join(f"row {row} column {column}" for row, column in cells) or "no cell wrong"))
    lines.append(f"rows read wrong on the pad = {seen} (rows {rows(seen) or 'none'})")
    good = value == expect and seen == value and outside < supply / 2 and dropped
    lines.append("selftest_transistors: " + ("as expected" if good else "NOT as expected"))
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--expect", type=int, required=True)
    args = parser.parse_args(argv)
    lines, good = judge(args.log.read_text(), args.expect)
    print("\n".join(lines))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
