#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area_estimate.py    device count and estimated area of each block
# ----------------------------------------------------------------------------
"""Flatten cells/eistor.spice and print, for each block instance of the macro, its MOSFETs and
an area estimate from its devices' footprints.

The estimate is a planning figure for blocks that are not drawn yet. A MOSFET takes its gate plus
a contacted diffusion on each side by its width plus the poly end caps, a res_high_po resistor its
length by its width plus spacing, with both heads, and every device footprint is doubled for wells,
taps and wiring. MIM plates lie on metal 3 and 4 above the devices, so they are summed apart and
counted only where they are larger than the devices below them.
"""

import argparse
import collections
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# footprint rules, um
DIFFUSION = 0.5      # contacted diffusion and spacing on each side of a gate
END_CAP = 0.3        # poly past the diffusion on each side
RESISTOR_SPACE = 1.0 # res_high_po pitch beyond its width, implant and spacing
RESISTOR_HEAD = 2.0  # contact head at each end
MIM_BORDER = 0.5     # plate enclosure on each side
WIRING = 2.0         # wells, taps and wiring on top of the device footprints

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")
RESISTOR = re.compile(r"sky130_fd_pr__res_")
MIM = re.compile(r"sky130_fd_pr__cap_mim_")


class NetlistError(Exception):
    """The netlist cannot be flattened."""


# ----------------------------------------------------------------------------
# parsing
# ----------------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with no line before it: {raw}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def split_params(words):
    """Positional words and key=value parameters of one element line."""
    joined = " ".join(words)
    joined = re.sub(r"\s*=\s*", "=", joined)
    positional, params = [], {}
    for word in joined.split():
        if "=" in word:
            key, value = word.split("=", 1)
            params[key] = value
        else:
            positional.append(word)
    return positional, params


def read_subcircuits(paths):
    """Subcircuit name -> (ports, default parameters, element lines), over every file given."""
    subcircuits = {}
    for path in paths:
        current = None
        for line in logical_lines(pathlib.Path(path).read_text()):
            words = line.split()
            if words[0] == ".subckt":
                positional, params = split_params(words[1:])
                if not positional:
                    raise NetlistError(f"{path}: .subckt with no name")
                current = positional[0]
                subcircuits[current] = (positional[1:], params, [])
            elif words[0] == ".ends":
                current = None
            elif current is not None and not words[0].startswith("."):
                subcircuits[current][2].append(line)
    return subcircuits


def evaluate(expression, scope):
    """A parameter value: a number with an optional SPICE scale, or a {braced} expression."""
    text = expression.strip().strip("'")
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text)
    if match:
        return float(match.group(1)) * scales.get(match.group(2) or "", 1.0)
    try:
        return float(eval(text, {"__builtins__": {}, "min": min, "max": max, "sqrt": math.sqrt}, dict(scope)))
    except Exception as error:
        raise NetlistError(f"cannot evaluate {expression!r}: {error}") from error


# ----------------------------------------------------------------------------
# flattening
# ----------------------------------------------------------------------------

def device_area(model, params):
    """(kind, device footprint um2, MIM plate um2) of one primitive."""
    if MOSFET.search(model):
        width, length = params["w"], params["l"]
        return "mosfet", (length + 2 * DIFFUSION) * (width + 2 * END_CAP), 0.0
    if RESISTOR.search(model):
        width, length = params["w"], params["l"]
        return "resistor", (length + 2 * RESISTOR_HEAD) * (width + RESISTOR_SPACE), 0.0
    if MIM.search(model):
        width, length = params["w"], params["l"]
        return "mim", 0.0, (width + 2 * MIM_BORDER) * (length + 2 * MIM_BORDER)
    raise NetlistError(f"unknown device model {model}")


def flatten(subcircuits, name, scope, tally):
    """Add every primitive below subcircuit name to tally."""
    if name not in subcircuits:
        raise NetlistError(f"subcircuit {name} is not defined")
    _, defaults, elements = subcircuits[name]
    local = {key: evaluate(value, scope) for key, value in defaults.items()}
    local.update({key: value for key, value in scope.items() if key in defaults})
    for line in elements:
        words = line.split()
        kind = words[0][0]
        if kind in "crlvieabg":
            continue
        if kind != "x":
            raise NetlistError(f"element {words[0]} is not a subcircuit or kit device")
        positional, params = split_params(words[1:])
        target = positional[-1]
        values = {key: evaluate(value, local) for key, value in params.items()}
        if target.startswith("sky130_fd_pr__"):
            device, footprint, plate = device_area(target, values)
            tally[device] += 1
            tally["footprint"] += footprint
            tally["plate"] += plate
        else:
            flatten(subcircuits, target, values, tally)


def blocks(subcircuits, top, skip=()):
    """Tally of each block instance of top, summed by the block's subcircuit."""
    result = collections.OrderedDict()
    for line in subcircuits[top][2]:
        words = line.split()
        if words[0][0] != "x":
            continue
        positional, params = split_params(words[1:])
        block = positional[-1]
        if block in skip:
            continue
        tally = result.setdefault(block, collections.Counter())
        tally["instances"] += 1
        if block.startswith("sky130_fd_pr__"):
            device, footprint, plate = device_area(block, {k: evaluate(v, {}) for k, v in params.items()})
            tally[device] += 1
            tally["footprint"] += footprint
            tally["plate"] += plate
        else:
            flatten(subcircuits, block, {k: evaluate(v, {}) for k, v in params.items()}, tally)
    return result


def estimated_um2(tally):
    """Block area estimate: device footprints with wiring, or the MIM plates where larger."""
    return max(WIRING * tally["footprint"], tally["plate"])


# ----------------------------------------------------------------------------
# report
# ----------------------------------------------------------------------------

def report(result):
    lines = [f"{'block':16s} {'inst':>5s} {'mosfets':>8s} {'res':>4s} {'mim':>4s} {'area_um2':>9s}"]
    total_mosfets, total_area = 0, 0.0
    for block, tally in result.items():
        area = estimated_um2(tally)
        total_mosfets += tally["mosfet"]
        total_area += area
        lines.append(f"{block:16s} {tally['instances']:5d} {tally['mosfet']:8d} {tally['resistor']:4d} "
                     f"{tally['mim']:4d} {area:9.0f}")
    lines.append(f"periphery_mosfets = {total_mosfets}")
    lines.append(f"periphery_area_um2 = {total_area:.0f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--top", default="eistor")
    parser.add_argument("--skip", nargs="*", default=["gc_array"], help="drawn blocks left out")
    args = parser.parse_args(argv)
    paths = sorted(pathlib.Path(args.cells).glob("*.spice"))
    if not paths:
        raise NetlistError(f"no netlists in {args.cells}")
    subcircuits = read_subcircuits(paths)
    if args.top not in subcircuits:
        raise NetlistError(f"subcircuit {args.top} is not defined")
    print(report(blocks(subcircuits, args.top, set(args.skip))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NetlistError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        sys.exit(1)
