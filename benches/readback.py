#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# readback.py    bytes written and read in a sine run
# ----------------------------------------------------------------------------
"""Print the bytes written and read back by a sine run, and plot them.

usage: readback.py RUN_LOG [--png FILE]
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import make_decks  # noqa: E402

LEVEL = re.compile(r"^r(\d+)_(\d)\s*=\s*(\S+)", re.M)
SUPPLY = re.compile(r"^supply_level\s*=\s*(\S+)", re.M)


def levels(text):
    """{(sample, bit): volts} of the 256 sampled pad levels, and the supply."""
    found = {}
    for sample, bit, value in LEVEL.findall(text):
        found[int(sample), int(bit)] = float(value)
    missing = [(sample, bit) for sample in range(32) for bit in range(8) if (sample, bit) not in found]
    if missing:
        raise ValueError(f"{len(missing)} of 256 pad levels missing, first r{missing[0][0]}_{missing[0][1]}")
    supply = SUPPLY.search(text)
    if not supply:
        raise ValueError("supply_level missing")
    return found, float(supply[1])


def read_bytes(found, supply):
    """Each bit is one above half the supply."""
    return [sum((found[sample, bit] > supply / 2) << bit for bit in range(8)) for sample in range(32)]


def bit_errors(written, read):
    if len(written) != len(read):
        raise ValueError("written and read differ in length")
    return sum(bin(a ^ b).count("1") for a, b in zip(written, read))


def plot(written, read, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3))
    axes.step(range(32), written, where="mid", label="written", linewidth=2.5, color="0.75")
    axes.plot(range(32), read, "o", markersize=4, label="read back", color="C0")
    axes.set_xlabel("byte address")
    axes.set_ylabel("sample value")
    axes.set_ylim(-8, 263)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", type=pathlib.Path)
    parser.add_argument("--png", type=pathlib.Path)
    args = parser.parse_args(argv)
    written = make_decks.samples()
    found, supply = levels(args.log.read_text())
    read = read_bytes(found, supply)
    print("byte  written  read")
    for address, (a, b) in enumerate(zip(written, read)):
        print(f"{address:4d}  {a:7d}  {b:4d}" + "  <- differs" * (a != b))
    print(f"bit_errors = {bit_errors(written, read)}")
    if args.png:
        plot(written, read, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
