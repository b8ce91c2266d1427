#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# selftest_map.py    fail map of the self-test on transistors
# ----------------------------------------------------------------------------
"""Read the row fail map of a selftest run and compare it with the rows expected to fail.

usage: selftest_map.py RUN_LOG --expect MAP

Each map bit is fail_out sampled 1 ns before a report edge, a one above half the supply. The deck's
own fail_map must agree with the bits, and fail_out must be low before and after the report. The
replica wordline of the row whose refresh edges came in round 0's wait must rise above half the
supply when the test writes that row, and stay below it from those edges to round 1 and from the
report on, so the inhibit dropped the refresh rather than held it.
Exits 1 when the map differs from MAP or either check fails.
"""

import argparse
import pathlib
import re
import sys

BIT = re.compile(r"^map(\d+)\s*=\s*(\S+)", re.M)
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


def judge(text, expect):
    """Lines to print and whether the run flagged exactly the expected rows."""
    bits, named = figures(text)
    supply = named["supply_level"]
    value = fail_map(bits, supply)
    if int(round(named["fail_map"])) != value:
        raise ValueError(f"deck's fail_map {named['fail_map']:g} differs from the sampled bits {value}")
    outside = max(named["early_fail_v"], named["late_fail_v"])
    stray = max(named["replica_after_wait_v"], named["replica_after_test_v"])
    dropped = named["replica_written_v"] > supply / 2 and stray < supply / 2
    lines = [f"fail_map = {value} (rows {rows(value) or 'none'})",
             f"expected = {expect} (rows {rows(expect) or 'none'})",
             f"fail_out outside the report = {outside:.3f} V max, supply {supply:.3f} V",
             f"refresh in the wait: replica wordline {named['replica_written_v']:.3f} V max when the test "
             f"writes the row, {stray:.3f} V max after the refresh edges; "
             + ("dropped" if dropped else "NOT dropped or not seen")]
    good = value == expect and outside < supply / 2 and dropped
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
