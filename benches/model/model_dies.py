#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_dies.py    cell model retention over many dies
# ----------------------------------------------------------------------------
"""Retention of the worst cell of many dies, from the cell model and the cells' mismatch."""
import argparse
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "gc_cell_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "tb_dies.sv"

CELLS_A_DIE = 256
SEED = 20


class DiesError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# mismatch of the schematic cell
# ----------------------------------------------------------------------------

def mismatch_deck(header, netlist, scalars, count, gmin):
    """Separate cell instances, each with its own mismatch draw, held at the fresh one."""
    v_one = scalars["v_one"]
    lines = ["Eistor model dies: storage node leakage and capacitance under mismatch",
             f".include {header}", f".include {netlist}", "",
             f".options klu gmin={gmin:g}", "", "Vrbl rbl_idle 0 {vdd}"]
    for index in range(count):
        lines += [f"Xm{index} wbl{index} 0 rbl_idle 0 0 gc3t",
                  f"Vw{index} wbl{index} 0 0",
                  f"Vs{index} xm{index}.store 0 dc {v_one:.6f} ac 1"]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index in range(count):
        lines.append(f"let leak{index} = i(vs{index})")
        lines.append(f"echo \"leak_point {index} $&leak{index}\"")
    lines += ["ac lin 1 1e6 1e6"]
    for index in range(count):
        lines.append(f"let cap{index} = -imag(i(vs{index})) / (2 * pi * 1e6)")
        lines.append(f"echo \"cap_point {index} $&cap{index}\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cell_scales(run, work, scalars, table, count):
    header_text = (run / "header.spice").read_text()
    if ".param MC_MM_SWITCH=0" not in header_text:
        raise DiesError("the run's header has no mismatch switch to set")
    header = work / "header_mismatch.spice"
    header.write_text(header_text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"))
    deck = work / "mismatch.sp"
    deck.write_text(mismatch_deck(header, run / "cells.spice", scalars, count,
                                  scalars.get("gmin", 1e-17)))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / "mismatch.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DiesError("the mismatch run failed, see mismatch.log")
    leak = -fit.read_points(result.stdout, "leak_point", 2)[:, 1]
    capacitance = fit.read_points(result.stdout, "cap_point", 2)[:, 1]
    if len(leak) != count or len(capacitance) != count:
        raise DiesError("the mismatch run printed too few cells")

    # The whole departure of a cell's leakage is given to its write device,
    # which is the part that leak_scale multiplies.
    v_one = scalars["v_one"]
    total = fit.table_value(table, "i_low", v_one)
    write = fit.table_value(table, "i_write_low", v_one)
    leak_scale = 1.0 + (leak - total) / write
    cap_scale = capacitance / fit.table_value(table, "c", v_one)
    if np.any(leak_scale <= 0) or np.any(cap_scale <= 0):
        raise DiesError("a mismatch sample gave a scale that is not positive")
    if np.std(leak_scale) == 0 or np.std(cap_scale) == 0:
        raise DiesError("every mismatch sample gave the same, so mismatch did not act")
    return leak_scale, cap_scale


# ----------------------------------------------------------------------------
# dies
# ----------------------------------------------------------------------------

def fastest(leak, cap, total, write):
    """Index of the cell whose one droops fastest at its fresh level."""
    rate = (total + (np.asarray(leak) - 1.0) * write) / np.asarray(cap)
    return int(np.argmax(rate))


def worst_cells(leak_scale, cap_scale, scalars, table, dies):
    """Draw each die's cells from the fitted spread and keep the fastest-drooping one."""
    samples = np.column_stack([np.log(leak_scale), cap_scale])
    mean = samples.mean(axis=0)
    covariance = np.cov(samples, rowvar=False)
    generator = np.random.default_rng(SEED)
    v_one = scalars["v_one"]
    total = fit.table_value(table, "i_low", v_one)
    write = fit.table_value(table, "i_write_low", v_one)
    worst = []
    for _ in range(dies):
        draw = generator.multivariate_normal(mean, covariance, CELLS_A_DIE)
        leak, cap = np.exp(draw[:, 0]), draw[:, 1]
        index = fastest(leak, cap, total, write)
        worst.append((leak[index], cap[index]))
    return np.array(worst), mean, covariance


def run_dies(work, parameters, worst):
    scales = work / "die_scales.txt"
    scales.write_text("".join(f"{leak:.6f} {cap:.6f}\n" for leak, cap in worst))
    binary = work / "tb_dies.vvp"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", f"-Ptb_dies.DIES={len(worst)}", "-o", str(binary),
         str(MODEL), str(TESTBENCH)], capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise DiesError(f"iverilog failed: {compile_result.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+cell_params={parameters}",
                             f"+die_scales={scales}"], capture_output=True, text=True, cwd=work)
    (work / "tb_dies.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise DiesError("the dies run failed, see tb_dies.log")
    times = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "die_one_us":
            times[int(fields[1])] = float(fields[2])
    if len(times) != len(worst):
        raise DiesError(f"{len(times)} of {len(worst)} dies crossed within the run")
    return np.array([times[index] for index in range(len(worst))])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=pathlib.Path,
                        help="run folder of the model bench at one corner")
    parser.add_argument("--cells", type=int, default=64, help="mismatch instances")
    parser.add_argument("--dies", type=int, default=200)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    args = parser.parse_args()

    args.run = args.run.resolve()
    parameters = args.run / "cell.params"
    scalars, table = fit.parse_parameters(parameters.read_text())
    work = (args.out.parent / (args.out.stem + ".work")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    leak_scale, cap_scale = cell_scales(args.run, work, scalars, table, args.cells)
    worst, mean, covariance = worst_cells(leak_scale, cap_scale, scalars, table, args.dies)
    times = run_dies(work, parameters.resolve(), worst)

    figures = {
        "mismatch_cells": args.cells,
        "dies": args.dies,
        "cells_a_die": CELLS_A_DIE,
        "leak_scale_sigma_log": float(np.sqrt(covariance[0, 0])),
        "cap_scale_sigma": float(np.sqrt(covariance[1, 1])),
        "leak_cap_correlation": float(covariance[0, 1] / np.sqrt(covariance[0, 0] * covariance[1, 1])),
        "die_one_min_us": float(np.min(times)),
        "die_one_p10_us": float(np.percentile(times, 10)),
        "die_one_median_us": float(np.median(times)),
        "die_one_max_us": float(np.max(times)),
    }
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    args.out.write_text(f"# written by benches/model/model_dies.py from {args.run}\n" + text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (DiesError, fit.FitError, OSError) as error:
        print(f"model dies failed: {error}", file=sys.stderr)
        sys.exit(1)
