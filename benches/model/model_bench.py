#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py    cell model fit and retention against the transistors
# ----------------------------------------------------------------------------
"""Model bench of Eistor: cell model fit and its retention against the extracted array."""
import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "model" / "gc_cell_model.sv"
TESTBENCH = ROOT / "benches" / "model" / "tb_retention.sv"

# Junction gmin of every deck. At 1e-15 S it still added 15% to the storage
# node's leakage at ss_cold and 0.8 V; at 1e-17 S a tenth of that moves it by
# under 0.2%.
GMIN = 1e-17

TRIP_MARGIN = 0.040
READ_LEVELS = 16
MODEL_LAST_HOLD_NS = 1.0e11
HOLD_FACTOR = 3.0
HOLD_STEPS = 1000

# write sequence in ns, shared by the cell deck, the hold deck and tb_retention.sv
ZERO_DATA_NS = 145
WWL_RISE_NS = 150
WWL_FALL_NS = 168
BIAS_NS = 175
FRESH_NS = 190

ONE_COLUMNS = (0, 4, 8, 12)
ZERO_COLUMNS = (2, 6, 10, 14)
READ_ROW = 7
HOLD_ROW = 8


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# running
# ----------------------------------------------------------------------------

def run_ngspice(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text()
    if result.returncode != 0:
        raise BenchError(f"ngspice {name}.sp exited with {result.returncode}, see {log}")
    for line in output.splitlines():
        lowered = line.lower()
        # a measure that finds no event is judged by its caller
        if lowered.startswith("error") and "measure" in lowered:
            continue
        if lowered.startswith("error") or "simulation(s) aborted" in lowered \
                or "timestep too small" in lowered or "doanalyses" in lowered:
            raise BenchError(f"ngspice {name}.sp: {line.strip()}")
    return output


def environment():
    try:
        return {
            "corner": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "work": pathlib.Path(os.environ["SIGNOFF_DIR"]),
            "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error


def deck_head(title, run, options):
    return (f"{title}\n"
            f".include {run['header']}\n"
            f".include {run['netlist']}\n\n"
            f".options {options} gmin={GMIN:g}\n\n")


def array_node(netlist_text, name):
    """Storage node of an array cell, flat as Magic extracts it or hierarchical."""
    flat = f"{name}_store"
    return f"xarray.{flat}" if flat in netlist_text else f"xarray.{name}.store"


# ----------------------------------------------------------------------------
# a: cell runs on the schematic cell
# ----------------------------------------------------------------------------

def write_sequence(vdd, one_nodes, zero_nodes, wordline):
    """Write drivers and one write wordline pulse, then the worst bias."""
    lines = [
        "* write data, then each bitline opposite its cell's data",
        f"Vone  one_in  0 pwl(0 0 {BIAS_NS}n 0 {BIAS_NS + 0.2}n {vdd})",
        "Rone  one_in  one_r  2k",
        f"Vzero zero_in 0 pwl(0 0 {ZERO_DATA_NS}n 0 {ZERO_DATA_NS + 0.2}n {vdd} "
        f"{BIAS_NS}n {vdd} {BIAS_NS + 0.2}n 0)",
        "Rzero zero_in zero_r 2k",
    ]
    for node in one_nodes:
        lines.append(f"Xwd_{node} one_r  {node} vdd 0 inv wn=1 wp=2")
    for node in zero_nodes:
        lines.append(f"Xwd_{node} zero_r {node} vdd 0 inv wn=1 wp=2")
    lines += [
        "",
        "* write wordline pulse through the bench's wordline inverter",
        f"Vwwl wwl_in 0 pwl(0 0 100n {vdd} {WWL_RISE_NS}n {vdd} {WWL_RISE_NS + 0.2}n 0 "
        f"{WWL_FALL_NS}n 0 {WWL_FALL_NS + 0.2}n {vdd})",
        "Rwwl wwl_in wwl_r 2k",
        f"Xwwl wwl_r {wordline} vdd 0 inv wn=2 wp=4",
        "",
    ]
    return lines


def cell_deck(run, levels):
    vdd = run["vdd"]
    step = levels[1] - levels[0]
    lines = [deck_head("Eistor model bench: gain-cell leakage, capacitance and fresh levels",
                       run, "klu")]
    lines += [
        "* ----------------------------------------------------------------------------",
        "* leakage and capacitance cells",
        "* ----------------------------------------------------------------------------",
        "",
        "* Each storage node is held by a source, so the node current is the",
        "* leakage and the write bitline source takes the write device's part.",
        "Vrbl  rbl_idle 0 {vdd}",
        "Xlow  wbl_low  0 rbl_idle 0 0 gc3t",
        "Vwlow wbl_low  0 0",
        "Vslow xlow.store 0 0",
        "Xhigh wbl_high 0 rbl_idle 0 0 gc3t",
        "Vwhigh wbl_high 0 {vdd}",
        "Vshigh xhigh.store 0 0",
        "Xcap  wbl_cap  0 rbl_idle 0 0 gc3t",
        "Vwcap wbl_cap  0 0",
        "Vcap  xcap.store 0 dc 0 ac 1",
        "",
        "* ----------------------------------------------------------------------------",
        "* one row of a phase: four ones and four zeros",
        "* ----------------------------------------------------------------------------",
        "",
        f"Vsup vdd 0 pwl(0 0 100n {vdd})",
        "Vrblw rbl_write 0 {vdd}",
    ]
    ones = [f"wbl{column}" for column in ONE_COLUMNS]
    zeros = [f"wbl{column}" for column in ZERO_COLUMNS]
    for node in ones + zeros:
        lines.append(f"Xrow_{node} {node} wwl rbl_write 0 0 gc3t")
    lines.append("")
    lines += write_sequence(vdd, ones, zeros, "wwl")
    save = " ".join(f"v(xrow_{node}.store)" for node in ones + zeros)
    lines += [
        "* ----------------------------------------------------------------------------",
        "* analyses",
        "* ----------------------------------------------------------------------------",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* leakage, write bitline at vss, then at vdd",
        f"dc vslow {levels[0]:.9g} {levels[-1] + 0.25 * step:.9g} {step:.9g}",
        "wrdata leak_low.txt -i(vslow) i(vwlow)",
        "destroy all",
        f"dc vshigh {levels[0]:.9g} {levels[-1] + 0.25 * step:.9g} {step:.9g}",
        "wrdata leak_high.txt -i(vshigh) i(vwhigh)",
        "destroy all",
        "",
        "* small-signal capacitance at each level",
        "let index = 0",
        f"while index < {len(levels)}",
        f"  let level = {levels[0]:.9g} + index * {step:.9g}",
        "  alter vcap dc = $&level",
        "  ac lin 1 1e6 1e6",
        "  let cap = -imag(i(vcap)) / (2 * pi * 1e6)",
        "  echo \"cap_point $&level $&cap\"",
        "  destroy",
        "  let index = index + 1",
        "end",
        "",
        "* fresh levels",
        f"save {save}",
        f"tran 0.1n {FRESH_NS + 10}n",
    ]
    for node in ones + zeros:
        lines.append(f"meas tran fresh_{node} find v(xrow_{node}.store) at={FRESH_NS}n")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def run_cell(run):
    vdd = run["vdd"]
    levels = fit.level_grid(vdd)
    output = run_ngspice(run["work"], "cell", cell_deck(run, levels))
    low = fit.read_wrdata(run["work"] / "leak_low.txt", 2)
    high = fit.read_wrdata(run["work"] / "leak_high.txt", 2)
    sweep_low = (low[0], low[1][0], low[1][1])
    sweep_high = (high[0], high[1][0], high[1][1])
    points = fit.read_points(output, "cap_point", 2)
    table = fit.build_table(levels, sweep_low, sweep_high, (points[:, 0], points[:, 1]))

    ones = [f"fresh_wbl{column}" for column in ONE_COLUMNS]
    zeros = [f"fresh_wbl{column}" for column in ZERO_COLUMNS]
    fresh = fit.read_measures(output, ones + zeros)
    v_one = float(np.mean([fresh[name] for name in ones]))
    v_zero = float(np.mean([fresh[name] for name in zeros]))
    if not levels[0] < v_zero < v_one < levels[-1]:
        raise BenchError(f"fresh levels {v_zero:.3f} and {v_one:.3f} V outside the table")
    return table, v_one, v_zero


# ----------------------------------------------------------------------------
# b: read of preset levels on the extracted array
# ----------------------------------------------------------------------------

# (phase, shift) of each read, 100 ns apart from 200 ns. The shift moves REF
# alone, so the shifted reads give the odd columns' bitlines as well.
READS = ((0, "none"), (1, "down"), (1, "up"))


def read_start(index):
    return 200 + 100 * index


def read_levels(v_one):
    low = max(0.2, v_one - 0.6)
    high = v_one + 0.05
    return [low + (high - low) * index / (READ_LEVELS - 1) for index in range(READ_LEVELS)]


def read_deck(run, netlist_text, levels):
    vdd = run["vdd"]
    wwa = " ".join("wwother" if r != READ_ROW else "0" for r in range(16))
    wwr = " ".join("wwother" for _ in range(16))
    lines = [deck_head("Eistor model bench: sense margin of preset storage levels",
                       run, "klu trtol=1")]
    lines += [
        ".param half={vdd/2}",
        ".param foot={vdd/10}",
        "",
        f"Vsup vdd 0 pwl(0 0 100n {vdd})",
        "",
        "* ----------------------------------------------------------------------------",
        f"* array: row {READ_ROW} preset, every other row and the replicas written with ones",
        "* ----------------------------------------------------------------------------",
        "",
        "Xarray",
        "+ " + " ".join(f"wbl{c}" for c in range(16)),
        "+ " + " ".join(f"rbl{c}" for c in range(16)),
        "+ " + " ".join(f"rwl{READ_ROW}" if r == READ_ROW else "0" for r in range(16)),
        "+ " + wwa,
        "+ " + wwa,
        "+ " + wwr,
        "+ ref tim rwbl 0 gc_array",
        "",
    ]
    ics = []
    for column, level in enumerate(levels):
        node = array_node(netlist_text, f"xcell_{READ_ROW}_{column}")
        ics.append(f".ic v({node})={level:.4f}")
    lines += ics + [""]
    lines += [
        "* ----------------------------------------------------------------------------",
        "* column periphery, amplifiers, ladder",
        "* ----------------------------------------------------------------------------",
        "",
        "Xperiph",
        "+ " + " ".join(f"rbl{c}" for c in range(16)),
        "+ ref tim pcb ph iso",
        "+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 rf0 rf1 rf2 rf3 rf4 rf5 rf6 rf7 vdd 0 col_periph",
        "",
    ]
    for k in range(8):
        lines.append(f"Xsa{k} bl{k} rf{k} sae q{k} qb{k} vdd 0 sense_amp")
    lines += ["", "* next-stage loads"]
    for k in range(8):
        lines.append(f"Cq{k}  q{k}  0 10f")
        lines.append(f"Cqb{k} qb{k} 0 10f")
    lines += [
        "",
        "Xladder ref up dn rd vdd 0 ref_ladder",
        "",
        "* ----------------------------------------------------------------------------",
        "* write bitlines parked at vdd, one pulse writes ones into the other rows",
        "* ----------------------------------------------------------------------------",
        "",
    ]
    for c in range(16):
        lines.append(f"Xwd{c} 0 wbl{c} vdd 0 inv wn=1 wp=2")
    lines += [
        "",
        f"Vother other_in 0 pwl(0 0 100n {vdd} 110n {vdd} 110.2n 0 128n 0 128.2n {vdd})",
        "Rother other_in other_r 2k",
        "Xother other_r wwother vdd 0 inv wn=8 wp=16",
        "",
        "* replica bitline low for the first 3 ns of the pulse",
        f"Vrwbl rwbl_in 0 pwl(0 0 110n 0 110.2n {vdd} 113n {vdd} 113.2n 0)",
        "Rrwbl rwbl_in rwbl_r 2k",
        "Xrwbl rwbl_r rwbl vdd 0 inv wn=1 wp=2",
        "",
        "* ----------------------------------------------------------------------------",
        "* reads: phase 0, phase 1, phase 0 shifted down, phase 0 shifted up",
        "* ----------------------------------------------------------------------------",
        "",
    ]
    pcb = [f"Vpcb pcb_in 0 pwl(0 0 100n {vdd}"]
    for index in range(len(READS)):
        start = read_start(index)
        pcb.append(f"+ {start}n {vdd} {start + 0.2}n 0 {start + 10}n 0 {start + 10.2}n {vdd}")
    pcb[-1] += ")"
    lines += pcb
    lines += [
        "Rpcb pcb_in pcb_r 2k",
        "Xpcb pcb_r pcb vdd 0 inv wn=1 wp=2",
        "",
    ]
    phase_one = [read_start(index) for index, (phase, _) in enumerate(READS) if phase == 1]
    lines.append(f"Vph ph_in 0 pwl(0 0 {phase_one[0] - 50}n 0 {phase_one[0] - 49.8}n {vdd} "
                 f"{phase_one[-1] + 50}n {vdd} {phase_one[-1] + 50.2}n 0)")
    lines += [
        "Rph ph_in ph_r 2k",
        "Xphb ph_r phb vdd 0 inv",
        "Xph  phb  ph  vdd 0 inv",
        "",
        "* Each shift is selected 30 ns ahead of its read so that S settles at VDD/2.",
    ]
    for shift in ("down", "up"):
        node = "dn" if shift == "down" else "up"
        start = read_start([s for _, s in READS].index(shift))
        lines += [
            f"V{node} {node}_in 0 pwl(0 0 {start - 30}n 0 {start - 29.8}n {vdd} "
            f"{start + 20}n {vdd} {start + 20.2}n 0)",
            f"R{node} {node}_in {node}_r 2k",
            f"X{node}b {node}_r {node}b vdd 0 inv",
            f"X{node}  {node}b  {node}  vdd 0 inv",
        ]
    lines += [
        "",
        "* wordline about 0.5 ns after the precharge release, down at the strobe",
        "Xdl1  pcb   dl1   vdd 0 inv l=0.5",
        "Xdl2  dl1   dl2   vdd 0 inv l=0.5",
        "Xdl3  dl2   dl3   vdd 0 inv",
        "Xdl4  dl3   pcbd  vdd 0 inv",
        "Xgate pcb   pcbd  saeb rwlb vdd 0 nand3",
        f"Xrwl  rwlb  rwl{READ_ROW}  vdd 0 inv wn=2 wp=4",
        "Xrd   rwlb  rd    vdd 0 inv",
        "",
        "* strobe from the timing replica",
        "Xdet   tim   det   vdd 0 inv wn=0.42 wp=0.84",
        "Xisob  det   isob  vdd 0 inv",
        "Xiso   isob  iso   vdd 0 inv wn=0.84 wp=1.68",
        "Xs1    iso   s1    vdd 0 inv l=0.5",
        "Xs2    s1    s2    vdd 0 inv l=0.5",
        "Xs3    s2    s3    vdd 0 inv",
        "Xsae   s3    sae   vdd 0 inv wn=2 wp=4",
        "Xsaeb  sae   saeb  vdd 0 inv",
        "",
        "* ----------------------------------------------------------------------------",
        "* measures",
        "* ----------------------------------------------------------------------------",
        "",
    ]
    stores = [array_node(netlist_text, f"xcell_{READ_ROW}_{c}") for c in range(16)]
    lines.append(".save v(sae) " + " ".join(f"v(bl{k}) v(rf{k})" for k in range(8)))
    lines.append("+ " + " ".join(f"v({node})" for node in stores))
    lines.append(f".tran 1n {read_start(len(READS)) - 60}n")
    lines.append("")
    for index in range(len(READS)):
        start = read_start(index)
        lines.append(f".meas tran sae_{index} when v(sae)=half rise=1 td={start}n")
        for k in range(8):
            for net in ("bl", "rf"):
                lines.append(f".meas tran {net}_{index}_{k} find v({net}{k}) "
                             f"when v(sae)=foot rise=1 td={start}n")
    for column, node in enumerate(stores):
        lines.append(f".meas tran store_{column} find v({node}) at={read_start(column % 2)}n")
    lines += ["", ".control", "set num_threads=1", ".endc", "", ".end", ""]
    return "\n".join(lines)


def run_read(run, netlist_text, v_one):
    levels = read_levels(v_one)
    output = run_ngspice(run["work"], "read", read_deck(run, netlist_text, levels))
    names = [f"store_{c}" for c in range(16)] + [f"sae_{i}" for i in range(len(READS))]
    names += [f"{net}_{i}_{k}" for i in range(len(READS)) for k in range(8) for net in ("bl", "rf")]
    found = fit.read_measures(output, names)

    # plain margins: REF of the plain read against each bitline, the odd
    # columns' bitlines taken as the mean of their two shifted reads
    points_v, points_m = [], []
    for k in range(8):
        points_v.append(found[f"store_{2 * k}"])
        points_m.append(found[f"rf_0_{k}"] - found[f"bl_0_{k}"])
        points_v.append(found[f"store_{2 * k + 1}"])
        points_m.append(found[f"rf_0_{k}"] - 0.5 * (found[f"bl_1_{k}"] + found[f"bl_2_{k}"]))
    trip = fit.fit_trip(points_v, points_m, TRIP_MARGIN)
    trip.update(fit.fit_shift([found[f"rf_0_{k}"] for k in range(8)],
                              [found[f"rf_1_{k}"] for k in range(8)],
                              [found[f"rf_2_{k}"] for k in range(8)]))

    # Odd bitlines near the trip should read alike in both shifted reads. Far
    # from it the deepest swings move with the time points and are not fitted.
    near = [k for k in range(8) if abs(found[f"rf_0_{k}"] - found[f"bl_1_{k}"]) < 0.15]
    trip["bitline_repeat"] = max((abs(found[f"bl_1_{k}"] - found[f"bl_2_{k}"]) for k in near),
                                 default=0.0)
    return trip


# ----------------------------------------------------------------------------
# c and d: parameter file and the model in Icarus
# ----------------------------------------------------------------------------

def parameter_comments(run):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "benches/model", "model",
                                  "cells", "layout"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
        if changed:
            commit += " with local changes"
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    try:
        folder = run["work"].resolve().relative_to(ROOT)
    except ValueError:
        folder = run["work"]
    return [
        f"written by benches/model/model_bench.py at corner {run['corner']}, "
        f"commit {commit}, run folder {folder}",
        "gain-cell model parameters: schematic cell runs, read of the extracted array",
    ]


def run_model(run, parameters):
    work = run["work"]
    binary = work / "tb_retention.vvp"
    compile_result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
        capture_output=True, text=True)
    if compile_result.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_result.stderr.strip()}")
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+cell_params={parameters}",
         f"+last_hold_ns={MODEL_LAST_HOLD_NS:g}"],
        capture_output=True, text=True, cwd=work)
    (work / "tb_retention.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed, see {work / 'tb_retention.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = fit.MEASURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "model_last_hold_us" not in figures:
        raise BenchError("model run ended without its figures")
    return {"one": figures.get("model_one_us"), "zero": figures.get("model_zero_us")}


# ----------------------------------------------------------------------------
# e: worst-bias hold on the extracted array
# ----------------------------------------------------------------------------

def hold_deck(run, netlist_text, levels, hold_s):
    vdd = run["vdd"]
    wwa = " ".join(f"wwa{HOLD_ROW}" if r == HOLD_ROW else "0" for r in range(16))
    lines = [deck_head("Eistor model bench: storage nodes through a worst-bias hold",
                       run, "klu")]
    lines += [
        f"Vsup vdd 0 pwl(0 0 100n {vdd})",
        "",
        "* ----------------------------------------------------------------------------",
        f"* array: even cells of row {HOLD_ROW} written, then held",
        "* ----------------------------------------------------------------------------",
        "",
        "Xarray",
        "+ " + " ".join(f"wbl{c}" for c in range(16)),
        "+ " + " ".join(f"rbl{c}" for c in range(16)),
        "+ " + " ".join("0" for _ in range(16)),
        "+ " + wwa,
        "+ " + " ".join("0" for _ in range(16)),
        "+ " + " ".join("0" for _ in range(16)),
        "+ ref tim rwbl 0 gc_array",
        "",
        "* Read bitlines, REF and the timing bitline sit at vdd behind the idle",
        "* precharge, modelled by its on resistance.",
    ]
    for net in [f"rbl{c}" for c in range(16)] + ["ref", "tim"]:
        lines.append(f"Rpre_{net} {net} vdd 2k")
    lines += ["", "Xrwbl 0 rwbl vdd 0 inv wn=1 wp=2"]
    for c in range(16):
        if c % 2 == 1:
            lines.append(f"Xwd_wbl{c} 0 wbl{c} vdd 0 inv wn=1 wp=2")
    lines.append("")
    ones = [f"wbl{c}" for c in ONE_COLUMNS]
    zeros = [f"wbl{c}" for c in ZERO_COLUMNS]
    lines += write_sequence(vdd, ones, zeros, f"wwa{HOLD_ROW}")
    nodes = {c: array_node(netlist_text, f"xcell_{HOLD_ROW}_{c}") for c in ONE_COLUMNS + ZERO_COLUMNS}
    lines.append(".save " + " ".join(f"v({node})" for node in nodes.values()))
    step = hold_s / HOLD_STEPS
    lines.append(f".tran {step:.4g} {hold_s:.6g} 0 {step:.4g}")
    lines.append("")
    for c, node in nodes.items():
        lines.append(f".meas tran fresh_{c} find v({node}) at={FRESH_NS}n")
    for c in ONE_COLUMNS:
        lines.append(f".meas tran cross_{c} when v({nodes[c]})={levels['level_one_end']:.6f} "
                     f"fall=1 td={FRESH_NS}n")
    for c in ZERO_COLUMNS:
        lines.append(f".meas tran cross_{c} when v({nodes[c]})={levels['level_zero_end']:.6f} "
                     f"rise=1 td={FRESH_NS}n")
    lines.append(f".meas tran last_{ONE_COLUMNS[0]} find v({nodes[ONE_COLUMNS[0]]}) at={hold_s:.6g}")
    lines.append(f".meas tran last_{ZERO_COLUMNS[0]} find v({nodes[ZERO_COLUMNS[0]]}) at={hold_s:.6g}")
    lines += ["", ".control", "set num_threads=1", ".endc", "", ".end", ""]
    return "\n".join(lines)


def run_hold(run, netlist_text, levels, hold_s, attempt):
    output = run_ngspice(run["work"], f"hold{attempt}", hold_deck(run, netlist_text, levels, hold_s))
    fresh_names = [f"fresh_{c}" for c in ONE_COLUMNS + ZERO_COLUMNS]
    fresh = fit.read_measures(output, fresh_names + [f"last_{ONE_COLUMNS[0]}",
                                                     f"last_{ZERO_COLUMNS[0]}"])
    crossings = {}
    for c in ONE_COLUMNS + ZERO_COLUMNS:
        try:
            time = fit.read_measures(output, [f"cross_{c}"])[f"cross_{c}"]
        except fit.FitError:
            time = None
        if time is not None and not 0 < time <= hold_s:
            raise BenchError(f"crossing of column {c} at {time} s outside the hold")
        crossings[c] = None if time is None else time - WWL_FALL_NS * 1e-9
    return fresh, crossings


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------

def main():
    run = environment()
    work = run["work"]
    work.mkdir(parents=True, exist_ok=True)
    netlist_text = run["netlist"].read_text()
    if "gc3t" not in netlist_text or "gc_array" not in netlist_text:
        raise BenchError("the cell netlist lacks gc3t or gc_array")
    figures = {"gmin_s": GMIN}

    table, v_one, v_zero = run_cell(run)
    figures.update(fresh_one_v=v_one, fresh_zero_v=v_zero,
                   storage_cap_ff=fit.table_value(table, "c", v_one) * 1e15,
                   leak_one_fa=fit.table_value(table, "i_low", v_one) * 1e15,
                   leak_zero_fa=-fit.table_value(table, "i_high", max(v_zero, 0.0)) * 1e15,
                   write_leak_one_fa=fit.table_value(table, "i_write_low", v_one) * 1e15)

    trip = run_read(run, netlist_text, v_one)
    figures.update(v_trip_v=trip["v_trip"], v_trip_zero_margin_v=trip["v_trip_zero_margin"],
                   gain=trip["gain"], step_down_mv=trip["step_down"] * 1e3,
                   step_up_mv=trip["step_up"] * 1e3,
                   level_one_end_v=trip["level_one_end"], level_zero_end_v=trip["level_zero_end"],
                   bitline_repeat_mv=trip["bitline_repeat"] * 1e3)

    scalars = {"vdd": run["vdd"], "v_one": v_one, "v_zero": v_zero, "v_trip": trip["v_trip"],
               "gain": trip["gain"], "shift": trip["shift"], "trip_margin": TRIP_MARGIN,
               "gmin": GMIN}
    parameters = work / "cell.params"
    parameters.write_text(fit.format_parameters(scalars, table, parameter_comments(run)))
    fit.parse_parameters(parameters.read_text())

    model = run_model(run, parameters)
    model_name, model_s = fit.worst_retention(
        {state: None if time is None else time * 1e-6 for state, time in model.items()})
    for state, time in model.items():
        if time is not None:
            figures[f"model_{state}_us"] = time
    figures["model_retention_us"] = model_s * 1e6

    hold_s = HOLD_FACTOR * model_s
    for attempt in (1, 2):
        fresh, crossings = run_hold(run, netlist_text, trip, hold_s, attempt)
        if any(time is not None for time in crossings.values()):
            break
        hold_s *= 4
    worst_column, transistor_s = fit.worst_retention(crossings)
    figures.update(
        extracted_fresh_one_v=min(fresh[f"fresh_{c}"] for c in ONE_COLUMNS),
        extracted_fresh_zero_v=max(fresh[f"fresh_{c}"] for c in ZERO_COLUMNS),
        transistor_hold_us=hold_s * 1e6)
    one_times = [crossings[c] for c in ONE_COLUMNS if crossings[c] is not None]
    zero_times = [crossings[c] for c in ZERO_COLUMNS if crossings[c] is not None]
    if one_times:
        figures["transistor_one_us"] = min(one_times) * 1e6
    if zero_times:
        figures["transistor_zero_us"] = min(zero_times) * 1e6
    figures["transistor_retention_us"] = transistor_s * 1e6
    figures["retention_error_pct"] = fit.error_pct(model_s, transistor_s)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if model_name == "one" and worst_column in ZERO_COLUMNS or \
            model_name == "zero" and worst_column in ONE_COLUMNS:
        print(f"note: the model's worst state is the {model_name}, "
              f"the transistors' is column {worst_column}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
