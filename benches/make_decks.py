#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_decks.py    writes the whole-macro testbench decks
# ----------------------------------------------------------------------------
"""Write the sine, access, power and energy decks, which drive the whole macro through its port."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/sine32.txt"

# Device bypass and a relative tolerance of 3e-3 halve the CPU time of a whole-macro run. The
# d_cosim logic makes ngspice hold trtol at 1; with 3 or 7 the coarser steps across the sense strobe
# gave wrong reads, so it stays at 1.
OPTIONS = ".options klu bypass=1 reltol=3e-3"

PERIOD = 100e-9
HOLD = 5e-9
EDGE = 0.2e-9
START = 400e-9

# Refresh edges of the sine deck on SRAM_clock falling edges, as (cycle, row): two rows during
# the writes, and one edge after every eighth read, each followed by a port read that must not see
# the refreshed row on the pad.
SINE_REFRESH = [(8, 0), (9, 0), (20, 5), (21, 5)] + [(32 + 8 * j, 8 + (j >> 1)) for j in range(4)]


def samples(path=CASE):
    values = [int(word) for line in path.read_text().split("\n") if (word := line.split("#")[0].strip())]
    if len(values) != 32 or not all(0 <= value <= 255 for value in values):
        raise ValueError(f"{path}: needs 32 samples from 0 to 255")
    return values


def pwl(events, start=0):
    """PWL points of a logic level stepping at (time, level) events, in fractions of vdd."""
    points, level = [(0.0, start)], start
    for time, new in sorted(events, key=lambda event: event[0]):
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return " ".join(f"{time * 1e9:.6g}n {{{level}*vdd}}" for time, level in points)


class Host:
    """The stimulator's loader: every pin is driven by a standard cell on its own supply."""

    def __init__(self):
        self.clock, self.reset, self.write, self.refresh = [], [], [], []
        self.address = [[] for _ in range(4)]
        self.data = [[] for _ in range(8)]
        self.release, self.test = [], []
        self.released = 0
        self.row, self.refresh_level, self.last_refresh = 0, 0, None

    def cycle(self, time, write=None):
        """One SRAM_clock period from a rising edge at time; write holds the byte, or None for a read."""
        self.clock += [(time, 1), (time + PERIOD / 2, 0)]
        if write is not None:
            for bit in range(8):
                self.data[bit].append((time - PERIOD + HOLD, (write >> bit) & 1))

    def refresh_edge(self, time, row):
        """A refresh edge at time. ra moves to row as soon as the last edge's hold time has passed,
        while that edge's refresh may still run, so the core must have latched it."""
        if row != self.row:
            moved = time - 20e-9 if self.last_refresh is None else self.last_refresh + HOLD
            for bit in range(4):
                self.address[bit].append((moved, (row >> bit) & 1))
            self.row = row
        self.refresh_level ^= 1
        self.refresh.append((time, self.refresh_level))
        self.last_refresh = time

    def edges(self):
        """Times of the rising clock edges and of every refresh edge."""
        return [time for time, level in self.clock if level] + [time for time, _ in self.refresh]

    def lines(self):
        out = [
            "vhost vhost 0 pwl 0 0 100n {vdd}",
            f"vrel release 0 pwl {pwl(self.release, self.released)}",
            f"vtest test_s 0 pwl {pwl(self.test)}" if self.test else "vtest test_s 0 0",
        ]

        def source(name, node, events):
            out.extend([f"v{name} {node}_s 0 pwl {pwl(events)}",
                        f"xh{name} {node}_s vss vss vhost vhost {node} sky130_fd_sc_hd__buf_2"])

        source("clk", "SRAM_clock", self.clock)
        source("rst", "address_reset", self.reset)
        source("we", "we", self.write)
        source("ref", "refresh", self.refresh)
        for bit in range(4):
            source(f"ra{bit}", f"ra{bit}", self.address[bit])
        out.append("xhtest test_s vss vss vhost vhost test sky130_fd_sc_hd__buf_2")
        for bit in range(8):
            out += [f"vd{bit} hd{bit} 0 pwl {pwl(self.data[bit])}",
                    f"xhd{bit} hd{bit} release vss vss vhost vhost d{bit} sky130_fd_sc_hd__ebufn_2"]
        return out


def time_points(edges, after=45e-9, step=1e-9):
    """A dummy source whose PWL corners hold the time step near 0.5 ns for 45 ns after each edge.
    With longer steps across the control's self-timed events (a delay detector tripping, then a
    chain of latches), the solver can settle latches in a state that no circuit path allows.
    ngspice restarts the step at a tenth of the corner spacing after each corner, so corners 1 ns
    apart give steps of at most about 0.5 ns. The column fixture's tpoints uses the same spacing."""
    times = []
    for edge in sorted(set(edges)):
        start = max(edge - 1e-9, times[-1] + step if times else 0.0)
        count = int(round((edge + after - start) / step))
        times += [start + step * k for k in range(count + 1)]
    points = ["0 0"] + [f"{time * 1e9:.6g}n {'1m' if k & 1 else '0'}" for k, time in enumerate(times, start=1)]
    lines = ["* simulator time points only, no circuit load", "rstep step 0 1meg"]
    for start in range(0, len(points), 12):
        lines.append(("vstep step 0 pwl " if start == 0 else "+ ") + " ".join(points[start:start + 12]))
    return lines


def header(title):
    return [
        f"* {title}",
        "* Generated by benches/make_decks.py; edit that script, not this file.",
        ".control",
        "set num_threads=1",
        ".endc",
        ".include ../cells/eistor.spice",
        "",
        "* ----------------------------------------------------------------------------",
        "* supply",
        "* ----------------------------------------------------------------------------",
        "vdd vdd 0 pwl 0 0 100n {vdd}",
        "vss vss 0 0",
    ]


def macro():
    lines = [
        "",
        "* ----------------------------------------------------------------------------",
        "* macro and its loads",
        "* ----------------------------------------------------------------------------",
        "xdut " + " ".join(f"d{bit}" for bit in range(8)) + " we address_reset SRAM_clock ra0 ra1 ra2 ra3 refresh test fail_out vdd vss eistor",
    ]
    for bit in range(8):
        lines += [f"cd{bit} d{bit} 0 50f", f"xl{bit} d{bit} vss vss vhost vhost dl{bit} sky130_fd_sc_hd__inv_1"]
    lines += ["cfo fail_out 0 50f", "xlfo fail_out vss vss vhost vhost fail_load sky130_fd_sc_hd__inv_1"]
    return lines


def section(title):
    return ["", "* ----------------------------------------------------------------------------", f"* {title}",
            "* ----------------------------------------------------------------------------"]


# Settings of the sine's cross-check outside the sign-off: no device bypass, a tenth of the relative
# tolerance's step and a 0.1 ns step limit everywhere.
TIGHT_OPTIONS = ".options klu bypass=0 reltol=1e-3"


def sine(values, tight=False):
    host = Host()
    edge = [START + PERIOD * k for k in range(64)]
    # A read of byte 0 before the writes turns the bus around at the rule's limit: we rises 10 ns
    # before the first write edge, and the host drives d from 5 ns after we rises.
    host.cycle(START - PERIOD)
    host.reset += [(START - 40e-9, 1), (START - 20e-9, 0), (edge[31] + 60e-9, 1), (edge[31] + 80e-9, 0)]
    host.write += [(edge[0] - 10e-9, 1), (edge[31] + HOLD, 0)]
    host.released = 1
    host.release += [(edge[0] - 5e-9, 0), (edge[31] + HOLD - 1e-9, 1)]
    for k in range(32):
        host.cycle(edge[k], values[k])
    for k in range(32, 64):
        host.cycle(edge[k])
    for cycle, row in SINE_REFRESH:
        host.refresh_edge(edge[cycle] + PERIOD / 2, row)

    title = "sine readback, whole macro: 32 port writes, address_reset, 32 port reads"
    lines = header(title + (", tight settings" if tight else ""))
    lines += section("host") + host.lines() + time_points(host.edges()) + macro()
    lines += section("readback, each bit sampled 1 ns before the next rising edge")
    lines += [TIGHT_OPTIONS if tight else OPTIONS, f".tran {'0.1n' if tight else '1n'} {(edge[63] + PERIOD) * 1e9:.0f}n 0 {'0.1n' if tight else '5n'}",
              ".save " + " ".join(f"v(d{bit})" for bit in range(8)) + " v(vdd)"]
    errors = []
    for k in range(32):
        at = edge[32 + k] + PERIOD - 1e-9
        terms = []
        for bit in range(8):
            lines.append(f".meas tran r{k}_{bit} find v(d{bit}) at={at * 1e9:.6g}n")
            wrong = "0 : 1" if (values[k] >> bit) & 1 else "1 : 0"
            terms.append(f"(r{k}_{bit} > vdd/2 ? {wrong})")
        lines.append(f".meas tran e{k} param='{' + '.join(terms)}'")
        errors.append(f"e{k}")
    lines += [f".meas tran bit_errors param='{' + '.join(errors)}'",
              f".meas tran supply_level find v(vdd) at={edge[63] * 1e9:.6g}n", ".end"]
    return lines


def access():
    """Write 00 to byte 0 and FF to byte 1, read byte 0, wait, then read byte 1 50 us after it was written."""
    host = Host()
    hold = 50e-6
    write0, write1, read0 = START, START + PERIOD, START + 3 * PERIOD
    read1 = write1 + hold
    host.reset += [(250e-9, 1), (280e-9, 0), (write1 + 60e-9, 1), (write1 + 80e-9, 0)]
    host.write += [(write0 - PERIOD + HOLD, 1), (write1 + HOLD, 0)]
    host.release.append((write1 + HOLD - 1e-9, 1))
    host.cycle(write0, 0x00)
    host.cycle(write1, 0xFF)
    host.cycle(read0)
    host.cycle(read1)
    # a refresh of a row that was never written, so its strobe comes from the time-out
    host.refresh_edge(read1 - 40e-9, 5)

    lines = header("access time, whole macro: a one read 50 us after it was written, 40 ns after a refresh edge")
    lines += section("host") + host.lines() + time_points(host.edges()) + macro()
    lines += section("clock at vdd/2 to the slowest bit at 90% of its swing")
    lines += [OPTIONS + " gmin=1e-15", f".tran 1n {(read1 + PERIOD) * 1e9:.0f}n 0 50n",
              ".save v(SRAM_clock) " + " ".join(f"v(d{bit})" for bit in range(8))]
    for bit in range(8):
        lines.append(f".meas tran t{bit} trig v(SRAM_clock) val={{vdd/2}} td={(read1 - 1e-9) * 1e9:.6g}n rise=1 "
                     f"targ v(d{bit}) val={{0.9*vdd}} td={(read1 - 1e-9) * 1e9:.6g}n rise=1")
    slowest = "t0"
    for bit in range(1, 8):
        slowest = f"max({slowest}, t{bit})"
    lines += [f".meas tran access_ns param='1e9*{slowest}'", ".end"]
    return lines


def power(values):
    """No port access, shift off, one refresh pulse (both phases of a row) every 3.125 us for 50 us,
    with the sinusoid stored. Data must be stored, because an empty array discharges no bitline and
    its replicas time the strobe out. It is preset by .ic to the levels a write leaves, not written
    through the port, because 32 port writes cost about 24 CPU minutes of whole-macro transient.
    Each row is refreshed once in the window, so a timing replica left empty would time out the
    strobe of every phase-0 refresh, half of the phases, which a running macro never does."""
    host = Host()
    interval = 3.125e-6
    first = 1e-6
    host.reset += [(250e-9, 1), (280e-9, 0)]
    host.release.append((1e-9, 1))
    for row in range(16):
        time = first + interval * row
        host.refresh_edge(time, row)
        host.refresh_edge(time + PERIOD, row)
    window = (first - 0.5e-6, first - 0.5e-6 + 16 * interval)

    lines = header("average supply power, whole macro: no access, one row refreshed every 3.125 us")
    lines += section("host") + host.lines() + time_points(host.edges()) + macro()
    lines += section("sinusoid stored, at the levels a write leaves at tt")
    lines += stored(values)
    lines += section("average power over 16 refresh intervals, after the ramp")
    lines += [OPTIONS, f".tran 1n {(window[1] + 0.2e-6) * 1e9:.0f}n 0 50n", ".save i(vdd)",
              f".meas tran supply avg i(vdd) from={window[0] * 1e9:.6g}n to={window[1] * 1e9:.6g}n"]
    lines += preset_guard()
    lines += [".meas tran power_uw param='-1e6*vdd*supply + 0*timing_preset'", ".end"]
    return lines


def energy(values):
    """Idle, then eight port reads at 100 ns; the energy of a read is the excess over idle. The
    sinusoid is stored, so the reads discharge the bitlines of its ones."""
    host = Host()
    reads = 8
    idle = (START - 100e-9, START + 400e-9)
    first = START + 500e-9
    host.reset += [(250e-9, 1), (280e-9, 0)]
    host.release.append((1e-9, 1))
    for k in range(reads):
        host.cycle(first + PERIOD * k)
    busy = (first - 1e-9, first - 1e-9 + reads * PERIOD)

    lines = header("read energy, whole macro: eight port reads less the idle energy")
    lines += section("host") + host.lines() + time_points(host.edges()) + macro()
    lines += section("sinusoid stored, at the levels a write leaves at tt")
    lines += stored(values)
    lines += section("energy per byte read")
    lines += [OPTIONS, f".tran 1n {(busy[1] + 50e-9) * 1e9:.0f}n 0 5n", ".save i(vdd)",
              f".meas tran idle avg i(vdd) from={idle[0] * 1e9:.6g}n to={idle[1] * 1e9:.6g}n",
              f".meas tran busy avg i(vdd) from={busy[0] * 1e9:.6g}n to={busy[1] * 1e9:.6g}n"]
    lines += preset_guard()
    lines += [f".meas tran read_energy_pj param='-1e12*vdd*(busy-idle)*{(busy[1] - busy[0]) / reads:.6g} + 0*timing_preset'", ".end"]
    return lines


# Levels a port write leaves on a storage node at tt (margin bench, fresh one about 1.0 V; a zero
# recovers from its wordline kick to about 0 V within microseconds). The names are those of the
# extracted array, which every sign-off bench simulates.
STORED_ONE = 1.0
STORED_ZERO = 0.0

# The timing replica's storage nets carry no label in the drawn array, so the extraction names
# them by position: the two replica columns at x 58.38 and 61.78 um, and each row's store at the
# y below (um, row 0 first).
TIMING_REPLICA_X = ("58_38", "61_78")
TIMING_REPLICA_Y = ("4_66", "9_45", "11_86", "16_65", "19_06", "23_85", "26_26", "31_05",
                    "33_46", "38_25", "40_66", "45_45", "47_86", "52_65", "55_06", "59_85")


def timing_replica_nodes():
    return [f"xdut.xarray.net_{x}_{y}" for y in TIMING_REPLICA_Y for x in TIMING_REPLICA_X]


def preset_guard():
    """A measure of every timing replica node just after the preset. ngspice drops an .ic on a node
    that does not exist without a word, so a renamed net must fail the figure that depends on it."""
    lines = [f".meas tran tp{k} find v({node}) at=2n" for k, node in enumerate(timing_replica_nodes())]
    terms = " + ".join(f"tp{k}" for k in range(len(TIMING_REPLICA_X) * len(TIMING_REPLICA_Y)))
    return lines + [f".meas tran timing_preset param='{terms}'"]


def stored(values):
    """.ic lines that hold the sinusoid in the array and a written one in every reference and timing
    replica."""
    levels = {}
    for byte, value in enumerate(values):
        row, phase = byte >> 1, byte & 1
        for bit in range(8):
            one = (value >> bit) & 1
            levels[f"xdut.xarray.xcell_{row}_{2 * bit + phase}_store"] = STORED_ONE if one else STORED_ZERO
    for row in range(16):
        levels[f"xdut.xarray.xref_{row}_store"] = STORED_ONE
    for node in timing_replica_nodes():
        levels[node] = STORED_ONE
    names = sorted(levels)
    return [".ic " + " ".join(f"v({name})={levels[name]:g}" for name in names[start:start + 6])
            for start in range(0, len(names), 6)]


def powerup():
    """After power-up, a read of byte 0, a write of byte 1 only, then byte 1 read back."""
    host = Host()
    value = 0xA5
    read0, write1, again0, again1 = START, START + PERIOD, START + 3 * PERIOD, START + 4 * PERIOD
    host.reset += [(250e-9, 1), (280e-9, 0), (write1 + 60e-9, 1), (write1 + 80e-9, 0)]
    host.write += [(write1 - 10e-9, 1), (write1 + HOLD, 0)]
    host.released = 1
    host.release += [(write1 - 5e-9, 0), (write1 + HOLD - 1e-9, 1)]
    host.cycle(read0)
    host.cycle(write1, value)
    host.cycle(again0)
    host.cycle(again1)

    lines = header("power-up, whole macro: byte 1 written alone and read back")
    lines += section("host") + host.lines() + time_points(host.edges()) + macro()
    lines += section("byte 1 sampled 1 ns before the next rising edge")
    lines += [OPTIONS, f".tran 1n {(again1 + PERIOD) * 1e9:.0f}n 0 5n",
              ".save " + " ".join(f"v(d{bit})" for bit in range(8))]
    terms = []
    for bit in range(8):
        lines.append(f".meas tran b{bit} find v(d{bit}) at={(again1 + PERIOD - 1e-9) * 1e9:.6g}n")
        wrong = "0 : 1" if (value >> bit) & 1 else "1 : 0"
        terms.append(f"(b{bit} > vdd/2 ? {wrong})")
    lines += [f".meas tran bit_errors param='{' + '.join(terms)}'", ".end"]
    return lines


# The self-test on transistors: a wait count of 2, and one refresh edge pair during round 0's wait,
# which the inhibit must drop.
SELFTEST_COUNT = 2
SELFTEST_REFRESH_ROW = 9


def selftest():
    """The whole retention self-test with a short count, clocked as the tester's loader would.
    The fail map is sampled 1 ns before each report edge, and fail_out must stay low outside it."""
    host = Host()
    count = SELFTEST_COUNT
    report = 2 + 4 * (96 + count)
    edge = [START + PERIOD * k for k in range(report + 20)]
    # The logic's RTL stand-in gets the pins' first levels without an edge, so the self-test
    # registers, which a low test clears, stay unknown until a clock edge or a falling test edge
    # reaches them. One port read with test low clears them, as the flip-flops' level clear would
    # at power-up, and a second address_reset returns the pointer to byte 0.
    host.reset += [(250e-9, 1), (280e-9, 0), (320e-9, 1), (350e-9, 0)]
    host.clock += [(285e-9, 1), (315e-9, 0)]
    # test and we rise 10 ns after the falling edge before the first test edge, and the host
    # drives the count's high byte 5 ns later; we falls 5 ns after the second edge. test falls 10 ns
    # after the falling edge two clocks past the report, and two port reads follow.
    host.test += [(START - 40e-9, 1), (edge[report + 17] + 60e-9, 0)]
    host.write += [(START - 40e-9, 1), (edge[1] + HOLD, 0)]
    host.released = 1
    host.release += [(START - 35e-9, 0), (edge[1] + HOLD - 1e-9, 1)]
    host.cycle(edge[0], count >> 8)
    host.cycle(edge[1], count & 0xFF)
    for k in range(2, len(edge)):
        host.cycle(edge[k])
    # one refresh edge pair on falling edges inside round 0's wait; both must be dropped
    wait = 2 + 32
    host.refresh_edge(edge[wait] + PERIOD / 2, SELFTEST_REFRESH_ROW)
    host.refresh_edge(edge[wait + 1] + PERIOD / 2, SELFTEST_REFRESH_ROW)

    lines = header(f"retention self-test, whole macro: wait count {count}, {len(edge)} clocks")
    lines += section("host") + host.lines() + time_points(host.edges()) + macro()
    lines += section("fail map, bit of row 15 - k sampled 1 ns before report edge k")
    stop = edge[-1] + PERIOD / 2 + 20e-9
    replica = f"xdut.wwr{SELFTEST_REFRESH_ROW}"
    lines += [OPTIONS, f".tran 1n {stop * 1e9:.0f}n 0 5n",
              f".save v(fail_out) v(test) v(SRAM_clock) v({replica}) " + " ".join(f"v(d{bit})" for bit in range(8))]
    bits = []
    for k in range(16):
        at = edge[report + k] - 1e-9
        lines.append(f".meas tran map{15 - k} find v(fail_out) at={at * 1e9:.6g}n")
        bits.append(f"(map{15 - k} > vdd/2 ? {1 << (15 - k)} : 0)")
    lines += [f".meas tran fail_map param='{' + '.join(bits)}'",
              f".meas tran early_fail_v max v(fail_out) from={START * 1e9:.6g}n to={(edge[report - 1] + PERIOD / 2) * 1e9:.6g}n",
              f".meas tran late_fail_v find v(fail_out) at={(edge[report + 17] - 1e-9) * 1e9:.6g}n",
              f".meas tran supply_level find v(vdd) at={edge[report] * 1e9:.6g}n"]
    # The pointer is not reset when the test starts, so rising edge k reaches byte k mod 32, and the
    # test's first write is byte 2. Every write of a row pulses its replica wordline. The row of
    # the dropped refresh is written by the test at the two edges of its bytes in each round and at
    # no other time: not from the refresh edges to round 1, nor from the report on, where a held
    # refresh would run when the inhibit ends or when test falls.
    row = SELFTEST_REFRESH_ROW
    first_write = next(k for k in range(2, 34) if k % 32 == 2 * row)
    written = (edge[first_write] - 1e-9, edge[first_write + 2] - 1e-9)
    after_wait = (edge[wait] + PERIOD / 2 - 1e-9, edge[2 + 96 + count] - 1e-9)
    after_test = (edge[report] - 1e-9, stop)
    for name, (start, end) in (("replica_written", written), ("replica_after_wait", after_wait),
                               ("replica_after_test", after_test)):
        lines.append(f".meas tran {name}_v max v({replica}) from={start * 1e9:.6g}n to={end * 1e9:.6g}n")
    # the byte on the pad at each self-test read, 1 ns before the falling edge where the logic
    # compares it, for the record of which cells failed
    for round_ in range(4):
        base = 2 + round_ * (96 + count)
        for shift, first in (("dn", base + 32 + count), ("up", base + 64 + count)):
            for k in range(first, first + 32):
                byte, at = k % 32, edge[k] + PERIOD / 2 - 1e-9
                for bit in range(8):
                    lines.append(f".meas tran rd{round_}{shift}_{byte}_{bit} find v(d{bit}) at={at * 1e9:.6g}n")
    lines.append(".end")
    return lines


# Densest legal sequence of the cycle bench: 100 ns clock, refresh high and low for one clock period,
# alternating rows. Port cycles as (row, phase, write); refresh edges as (clock cycle, offset, row).
# Each refresh row's phase 0 comes before its timing replica was ever written, so its strobe comes
# from the time-out, and the edges at cycles 2 and 3 come 5 ns after a port write edge, so they wait.
CYCLE_START = 200e-9
SPLIT_BLOCKS = ("input", "arbiter", "read", "write")
CYCLE_PORT = [(0, 1, 1), (7, 0, 1), (2, 1, 1), (9, 0, 1), (0, 1, 0), (7, 0, 0)]
CYCLE_REFRESH = [(0, 50e-9, 5), (1, 50e-9, 5), (2, 5e-9, 10), (3, 5e-9, 10), (4, 50e-9, 3), (5, 50e-9, 3)]

# Wordline loads of the array that the bench leaves out: read gates of 16 data cells and the
# reference replica, write gates of 8 data cells or the reference replica, and the drawn wires.
ARRAY_RWL_FF = 31
ARRAY_WW_FF = 70
ARRAY_WWR_FF = 10


def cycle(split=False):
    """Timing control and row path under the densest legal pin sequence, with the timing replica
    column built from the gain cell and the rest of the array as its wordline loads. With split,
    the four leaf blocks of the timing control are placed one by one, each on its own supply."""
    edge = [CYCLE_START + PERIOD * k for k in range(len(CYCLE_PORT))]
    clock, write, rows, phases = [], [], [[] for _ in range(4)], []
    for k, (row, phase, we) in enumerate(CYCLE_PORT):
        clock += [(edge[k], 1), (edge[k] + PERIOD / 2, 0)]
        # row and phase move on the falling edge before their cycle, we 10 ns ahead of the edge
        moved = edge[k] - PERIOD / 2
        for bit in range(4):
            rows[bit].append((moved, (row >> bit) & 1))
        phases.append((moved, phase))
        write.append((edge[k] - 10e-9 if we else edge[k - 1] + HOLD, we))
    refresh, address, level = [], [[] for _ in range(4)], 0
    for j, (k, offset, row) in enumerate(CYCLE_REFRESH):
        time = edge[k] + offset
        level ^= 1
        refresh.append((time, level))
        moved = time - 20e-9 if j == 0 else edge[CYCLE_REFRESH[j - 1][0]] + CYCLE_REFRESH[j - 1][1] + HOLD
        for bit in range(4):
            address[bit].append((moved, (row >> bit) & 1))
    end = edge[-1] + 1.5 * PERIOD
    idle = "xarb.idle" if split else "xctrl.xarb.idle"

    lines = header("cycle bench: timing control and row path, densest legal pin sequence")
    lines[5] = ".include ../cells/timing_ctrl.spice\n.include ../cells/gc3t.spice"
    lines += section("host, through standard cells on their own supply")
    lines += ["vhost vhost 0 pwl 0 0 100n {vdd}"]

    def source(name, node, events):
        lines.extend([f"v{name} {node}_s 0 pwl {pwl(events)}",
                      f"xh{name} {node}_s vss vss vhost vhost {node} sky130_fd_sc_hd__buf_2"])

    source("clk", "clk", clock)
    source("we", "we", write)
    source("ref", "refr", refresh)
    for bit in range(4):
        source(f"ra{bit}", f"ra{bit}", address[bit])
        source(f"row{bit}", f"row{bit}", rows[bit])
    source("ph", "phl", phases)
    lines += ["xhlo vss vss vss vhost vhost lo sky130_fd_sc_hd__buf_2"]

    lines += section("timing control and row path, each on its own supply for the energy table")
    lines += ["vctl vctl 0 pwl 0 0 100n {vdd}", "vrow vrow 0 pwl 0 0 100n {vdd}"]
    if split:
        lines += [f"v{block} v{block} 0 pwl 0 0 100n {{vdd}}" for block in SPLIT_BLOCKS]
        lines += ["xinput clk we refr ra0 ra1 ra2 ra3 lo row0 row1 row2 row3 phl lo lo lo lo lo",
                  "+ pclk pref cap wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph inhc up dn web tsto tdo vinput vss ctrl_input",
                  "xarb pclk pref inhc sae wel rowl0 rowl1 rowl2 rowl3 phll ral0 ral1 ral2 ral3 rph",
                  "+ rdone wdone rrest wrest go ownp wr a0 a1 a2 a3 ph phb varbiter vss arbiter",
                  "xread go wr ownp tim rwenb pcb iso sae rd ld s1d rdone rrest vread vss read_timing",
                  "xwrite go wr ownp s1d ph phb wwenb0 wwenb1 wen0 wen1 rwbl sel selb wdone wrest vwrite vss write_timing",
                  "cw_go go vss 4.5f", "cw_wr wr vss 4.5f", "cw_ownp ownp vss 4.5f", "cw_s1d s1d vss 4.5f", "cw_saei sae vss 4.5f"]
    else:
        lines += ["xctrl clk we refr ra0 ra1 ra2 ra3 lo row0 row1 row2 row3 phl lo lo lo lo lo",
                  "+ tim a0 a1 a2 a3 ph phb rwenb wwenb0 wwenb1 pcb iso sae wen0 wen1 sel selb ld cap rwbl up dn rd web tsto tdo vctl vss timing_ctrl"]
    lines += [
              "xdec a0 a1 a2 a3 rwenb wwenb0 wwenb1 l0 l1 l2 l3 re0 re1 re2 re3 wa0 wa1 wa2 wa3 wb0 wb1 wb2 wb3 vrow vss row_decoder",
              "cw_rwenb rwenb vss 6f", "cw_wwenb0 wwenb0 vss 6f", "cw_wwenb1 wwenb1 vss 6f"]
    for r in range(16):
        group, low = r >> 2, r & 3
        lines += [f"xwl{r} l{low} re{group} wa{group} wb{group} rwl{r} wwa{r} wwb{r} wwr{r} vrow vss wl_driver",
                  f"cl_rwl{r} rwl{r} vss {ARRAY_RWL_FF}f", f"cl_wwa{r} wwa{r} vss {ARRAY_WW_FF}f",
                  f"cl_wwb{r} wwb{r} vss {ARRAY_WW_FF}f", f"cl_wwr{r} wwr{r} vss {ARRAY_WWR_FF}f"]

    lines += section("timing replica column, precharged like the array's")
    for r in range(16):
        for stack in range(2):
            lines.append(f"xtim{r}_{stack} rwbl wwr{r} tim rwl{r} vss gc3t")
    lines += ["xpretim tim pcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26",
              "xctim tim vss sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0",
              "cw_tim tim vss 24f", "cw_rwbl rwbl vss 38f"]
    lines += ["* eight amplifiers, port bits, write drivers and ladder, and the estimated control wires",
              "cl_sae sae vss 40f", "cl_iso iso vss 30f", "cl_pcb pcb vss 60f", "cl_ph ph vss 40f",
              "cl_wen0 wen0 vss 44f", "cl_wen1 wen1 vss 44f", "cl_sel sel vss 32f", "cl_selb selb vss 32f", "cl_ld ld vss 40f", "cl_cap cap vss 40f", "cl_tsto tsto vss 30f",
              "cl_tdo tdo vss 30f", "cl_web web vss 40f", "cl_rd rd vss 10f", "cl_up up vss 6f", "cl_dn dn vss 6f"]

    lines += section("one cycle per edge, each on its own row and phase, within 40 ns")
    # With the default truncation error, steps of 0.3 to 1 ns across the control's self-timed loops
    # let the start, request and strobe latches settle in a wrong state. The whole-macro decks run
    # with trtol held at 1 by their d_cosim logic, and so does this one. A step of up to 0.5 ns
    # across a delay detector's trip still let the lean control write a waiting refresh on the
    # port write's phase at ff_hot and 70 C, so the step stays under 0.1 ns throughout.
    lines += [OPTIONS + " trtol=1", f".tran 0.1n {end * 1e9:.0f}n 0 0.1n",
              ".save " + " ".join(["i(vctl)", "i(vrow)"] + ([f"i(v{block})" for block in SPLIT_BLOCKS] if split else []) + [f"v({idle})"]) + " " + " ".join(f"v(rwl{r}) v(wwa{r}) v(wwb{r}) v(wwr{r})" for r in range(16))]
    expected, wrong = {}, []

    # A wordline that never pulsed in its cycle's window is a lost cycle, and a write wordline
    # with more than 1.5 times the first port write's pulse ran twice.
    def expect(name, node, start, stop, least_ns):
        lines.append(f".meas tran {name} integ v({node}) from={start * 1e9:.6g}n to={stop * 1e9:.6g}n")
        wrong.append(f"({name} < {least_ns * 1e-9:.3g}*vdd ? 1 : 0)")
        if not node.startswith("rwl"):
            wrong.append(f"({name} > 1.5*port0_write ? 1 : 0)")
        expected.setdefault(node, []).append(name)

    for k, (row, phase, we) in enumerate(CYCLE_PORT):
        if we:
            expect(f"port{k}_write", f"ww{'ab'[phase]}{row}", edge[k], edge[k] + 48e-9, 8)
            expect(f"port{k}_replica", f"wwr{row}", edge[k], edge[k] + 48e-9, 8)
        else:
            expect(f"port{k}_read", f"rwl{row}", edge[k], edge[k] + 45e-9, 0.5)
    for j, (k, offset, row) in enumerate(CYCLE_REFRESH):
        start = edge[k] + offset
        expect(f"refresh{j}_read", f"rwl{row}", start, start + 95e-9, 0.5)
        expect(f"refresh{j}_write", f"ww{'ab'[j & 1]}{row}", start, start + 95e-9, 8)
        expect(f"refresh{j}_replica", f"wwr{row}", start, start + 95e-9, 8)
    lines.append(f".meas tran wrong_cycles param='{' + '.join(wrong)}'")

    window = (CYCLE_START - 50e-9, end)
    for kind, prefixes in (("write", ("wwa", "wwb", "wwr")), ("read", ("rwl",))):
        terms = []
        for prefix in prefixes:
            for r in range(16):
                node = f"{prefix}{r}"
                lines.append(f".meas tran all_{node} integ v({node}) from={window[0] * 1e9:.6g}n to={window[1] * 1e9:.6g}n")
                terms.append(f"all_{node}" + "".join(f" - {name}" for name in expected.get(node, [])))
        lines.append(f".meas tran stray_{kind}_ns param='abs(1e9*({' + '.join(terms)})/vdd)'")

    busy = []
    for i in range(1, len(CYCLE_PORT) + len(CYCLE_REFRESH) + 1):
        lines.append(f".meas tran busy{i} trig v({idle}) val={{vdd/2}} td={(CYCLE_START - 20e-9) * 1e9:.6g}n fall={i} "
                     f"targ v({idle}) val={{vdd/2}} td={(CYCLE_START - 20e-9) * 1e9:.6g}n rise={i}")
        busy.append(f"busy{i}")
    longest = busy[0]
    for name in busy[1:]:
        longest = f"max({longest}, {name})"
    lines.append(f".meas tran longest_cycle_ns param='1e9*{longest}'")

    # energy of one cycle of each kind, from the supply of each block
    refresh = edge[5] + 50e-9
    windows = {"refresh": (refresh - 2e-9, refresh + 45e-9), "write": (edge[1] - 2e-9, edge[1] + 45e-9),
               "read": (edge[4] - 2e-9, edge[4] + 45e-9), "idle": (CYCLE_START - 50e-9, CYCLE_START - 5e-9)}
    for kind, (start, stop) in windows.items():
        supplies = [(block, f"v{block}") for block in SPLIT_BLOCKS] if split else [("ctrl", "vctl")]
        for block, supply in supplies + [("row", "vrow")]:
            lines.append(f".meas tran q_{kind}_{block} integ i({supply}) from={start * 1e9:.6g}n to={stop * 1e9:.6g}n")
            if kind == "idle":
                lines.append(f".meas tran idle_{block}_na param='-1e9*q_{kind}_{block}/{stop - start:.6g}'")
            else:
                lines.append(f".meas tran energy_{kind}_{block}_pj param='-1e12*vdd*q_{kind}_{block}'")
    lines.append(".end")
    return lines

def main():
    decks = {"sine": sine(samples()), "sine_tight": sine(samples(), tight=True), "access": access(), "power": power(samples()), "energy": energy(samples()),
             "cycle": cycle(), "cycle_energy": cycle(split=True), "powerup": powerup(), "selftest": selftest()}
    for name, lines in decks.items():
        (ROOT / "benches" / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
