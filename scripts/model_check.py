"""The behavioural model's parameters measured from the blocks at one corner, the model run on them in Icarus, and
its read signal compared with transistor reads of written cells and of stored levels between the model's table
points, as a signoff command bench.

Prints err_mv, the largest |model - transistor| read signal, in mV, over a written 1 and a written 0 in column 7 and
over the check read's stored levels, which are not points of the model's table: two between the written 0 and vblp
and six between vblp and the written 1.
"""

import math
import os
import re
import resource
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core_stimulus  # noqa: E402
import stimulus  # noqa: E402
from retention import GMIN, MeasureError, complete, crossing, flat_names, read_table, subckt_ports, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "top" / "slice.spice"
COLUMN = ROOT / "top" / "column.spice"
OFFSET_DECK = ROOT / "benches" / "offset.sp"
CELL = ROOT / "cells" / "dram_cell.spice"
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "fringe_shield_model.sv"
CHECK_BENCH = ROOT / "model" / "model_check_tb.sv"

# two ngspice runs at once cost about a fifth more CPU time each on these machines
PARALLEL = 1
COLUMNS = 16
VICTIM = core_stimulus.VICTIM_COLUMN
LIVE = range(5, 13)

# macro cycle timing
STEP = "50p"
PERIOD_NS = 10.0
FIRST_EDGE_NS = 1.0
SENSE_STOP_NS = 3.3
ACCESS_STOP_NS = 5.5
# below the lowest supply of the specification's corners the timer is slower, so every window runs to the next edge
LOWEST_SUPPLY = 1.62

# table reads: stored level of each measured column of row 0. Between vblp and the written 1 the signal is not
# straight in the level (at ff_hot its slope falls from about 385 to 253 mV/V, check read of this bench in the CI run
# of commit da2e293), so points lie there on a fixed grid, GRID of the way from vblp to the written 1.
TABLE_LEVELS = ("written0", "zero", "low", "vblp", "third", "two_thirds", "written", "bumped")
TABLE_COLUMNS = {"written0": 5, "third": 6, "zero": 10, "low": 9, "vblp": 11, "two_thirds": 8, "written": VICTIM,
                 "bumped": 12}
GRID = {"third": 1 / 3, "two_thirds": 2 / 3}
LATCH_NODES = ("sp", "sn", "sr")

# check reads: one read of row 0 from a settled precharge, as the table read, each live column holding a level
# that is no table point; the model reads the same levels and the row's figure is its largest error over them.
# Between the written 0 and vblp, volts midway between the table's points at 0 V, LOW_LEVEL and vblp; between vblp
# and the written 1, fractions of the way from vblp to the written 1. Column 5 holds a 0 and column 7 a 1, as in
# the table read, whose DOUT latches start at the other level.
CHECK_ZERO = {5: 0.1, 6: 0.325}
CHECK_ONE = {7: 0.15, 8: 0.25, 9: 0.45, 10: 0.55, 11: 0.75, 12: 0.85}
MERGE = 0.02
LOW_LEVEL = 0.2
BUMP_FRACTION = 0.1

# compare deck: the margin sequence's writes and signal reads; the row that each data is written into
WRITTEN_ROWS = {1: 0, 0: 1}
WRITE_LEAD = 0.3e-9
WRITE_GRID = 25e-12
WRITE_TOLERANCE = 1e-3
WRITE_TAIL = 0.5e-9
WORD_LOW_FRACTION = 0.05

# hold and plate deck, a mat alone
HOLD = 1e-3
HOLD_POINTS = 500
SLOPE_WINDOW = 0.02
MIN_SLOPE_POINTS = 5
PLATE_STEP_AT = 5e-9
PLATE_SETTLE = 2e-9
LEAK_TOP_FRACTION = 0.8

# capacitance deck
CB_RAMP = (1.5e-9, 2e-9)
CB_SWING = 0.1
CC_SWING = 0.5
CS_START = 5e-9
CS_RAMP = 1e-9
CS_SETTLE = 1e-9
WORD_BOOST = 1.0
AGGRESSOR, NEIGHBOUR = 11, 10

# sense-amplifier bank
BANK_HALVES = 2
BANK_SIZE = 16 * BANK_HALVES
BANK_GO_NS = 0.2
BANK_RANGE = 0.032
BANK_STEPS = 4
BANK_RESOLUTION = 2 * BANK_RANGE / 2 ** BANK_STEPS
BANK_FIRST_STOP_NS = 4.5
BANK_STEP = "100p"
BANK_DECISION_DELAY = 1e-9


# records

def level_at_fall(times, node, word, vdd, start, stop):
    """Storage level at stop, once the word line has fallen below WORD_LOW_FRACTION of the supply after start."""
    fall = crossing(times, word, WORD_LOW_FRACTION * vdd, falling=True, after=start)
    if fall >= stop:
        raise MeasureError(f"the word line is still above {WORD_LOW_FRACTION:.0%} of the supply at {stop * 1e9:.3f} ns")
    return value_at(times, node, stop)


def sensing_signal(times, split, strobe, vdd, start, stop):
    """(time, BT - BB) where saep_n first falls through half the supply between start and stop."""
    edge = crossing(times, strobe, vdd / 2, falling=True, after=start)
    if edge >= stop:
        raise MeasureError(f"saep_n does not fall between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return edge, value_at(times, split, edge)


def leak_slope(times, node, start):
    """(level, slope in V/s) from start until the node has moved SLOPE_WINDOW or the record ends."""
    first = value_at(times, node, start)
    later = [(time, value) for time, value in zip(times, node) if time > start]
    if len(later) < MIN_SLOPE_POINTS:
        raise MeasureError(f"fewer than {MIN_SLOPE_POINTS} points after {start:.4g} s")
    end = later[-1]
    for point in later[MIN_SLOPE_POINTS - 1:]:
        if abs(point[1] - first) >= SLOPE_WINDOW:
            end = point
            break
    return (first + end[1]) / 2, (end[1] - first) / (end[0] - start)


def charge(times, current, start, stop):
    """Integral of current from start to stop, trapezoidal, with the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"{start:.4g} to {stop:.4g} s lies outside the record")
    points = [(start, value_at(times, current, start))]
    points += [(time, value) for time, value in zip(times, current) if start < time < stop]
    points.append((stop, value_at(times, current, stop)))
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


def interpolate(x, xs, ys, reach=0.0):
    """Linear through (xs, ys), xs ascending, and flat up to reach beyond the ends; further out it fails."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("need at least two points to interpolate")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise MeasureError("interpolation points do not ascend")
    if not xs[0] - reach <= x <= xs[-1] + reach:
        raise MeasureError(f"{x:.4g} lies outside {xs[0]:.4g} to {xs[-1]:.4g}")
    x = min(max(x, xs[0]), xs[-1])
    for index in range(1, len(xs)):
        if x <= xs[index]:
            fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + fraction * (ys[index] - ys[index - 1])
    return ys[-1]


def bank_offsets(log, size=BANK_SIZE, resolution=BANK_RESOLUTION):
    """Offsets in V from a bank log's 'bank_offset INSTANCE LOW HIGH' lines, one an instance."""
    found = {}
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "bank_offset":
            continue
        try:
            if len(words) != 4:
                raise ValueError
            instance, low, high = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"bank log line {number}: not 'bank_offset INSTANCE LOW HIGH': '{line.strip()}'") from None
        if instance in found:
            raise MeasureError(f"bank log line {number}: a second offset of instance {instance}")
        if not -BANK_RANGE < low < high < BANK_RANGE or not math.isclose(high - low, resolution, rel_tol=1e-3):
            raise MeasureError(f"bank log line {number}: instance {instance} did not close on a {resolution * 1e3:.2f} mV "
                               f"bracket inside +/-{BANK_RANGE * 1e3:.0f} mV ({low * 1e3:.3f} to {high * 1e3:.3f} mV)")
        found[instance] = (low + high) / 2
    if missing := sorted(set(range(size)) - set(found)):
        raise MeasureError(f"the bank log has no offset for instance {', '.join(map(str, missing))}")
    if extra := sorted(set(found) - set(range(size))):
        raise MeasureError(f"the bank log names instance {', '.join(map(str, extra))}, outside 0 to {size - 1}")
    return [found[instance] for instance in range(size)]


# parameter file

PARAMETER_ORDER = ("vdd", "vblp", "cb_cs", "vw1", "vw0", "sigma_vw1", "sigma_vw0", "k_plate1", "k_plate0", "cc_cb",
                   "mu_os", "sigma_os", "t_access")


def parameter_text(parameters, corner, temperature, mat="extracted"):
    lines = [f"# behavioural model parameters at {corner} ({parameters['vdd']:g} V, {temperature:g} C), written by "
             f"scripts/model_check.py from its ngspice runs of the {mat} mat and the schematic blocks"]
    lines += [f"{name} {parameters[name]:.6g}" for name in PARAMETER_ORDER[:9]]
    lines += [f"dv {level:.6g} {signal:.6g}" for level, signal in parameters["dv"]]
    lines += [f"leak {level:.6g} {slope:.6g}" for level, slope in parameters["leak"]]
    lines += [f"{name} {parameters[name]:.6g}" for name in PARAMETER_ORDER[9:]]
    return "\n".join(lines) + "\n"


# model runs

MODEL_LINE = re.compile(r"model_check data=([01]) level_v=(\S+) dv_mv=(\S+) ideal_mv=(\S+) dout=([01xz])")
LEVEL_LINE = re.compile(r"model_level column=(\d+) level_v=(\S+) dv_mv=(\S+)")
# the model's cell leaks for about a cycle between its placing and the read
LEVEL_TOLERANCE = 1e-4


def model_reads(text):
    """{data: (level V, dv V, ideal V, dout bit)} from the model bench's output, one line for each data."""
    reads = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("model_check "):
            continue
        found = MODEL_LINE.fullmatch(line.strip())
        if not found:
            raise MeasureError(f"model bench line {number}: garbled: '{line.strip()}'")
        data = int(found[1])
        if data in reads:
            raise MeasureError(f"model bench line {number}: a second read of a {data}")
        try:
            level, signal, ideal = float(found[2]), float(found[3]) / 1e3, float(found[4]) / 1e3
        except ValueError:
            raise MeasureError(f"model bench line {number}: not a number in '{line.strip()}'") from None
        reads[data] = (level, signal, ideal, found[5])
    if missing := [str(data) for data in (1, 0) if data not in reads]:
        raise MeasureError(f"the model bench printed no read of a {' or a '.join(missing)}")
    return reads


def level_reads(text, placed):
    """{column: dv V} of the model bench's reads of the levels placed ({column: V}), one line for each column."""
    reads = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("model_level "):
            continue
        found = LEVEL_LINE.fullmatch(line.strip())
        if not found:
            raise MeasureError(f"model bench line {number}: garbled: '{line.strip()}'")
        column = int(found[1])
        if column not in placed:
            raise MeasureError(f"model bench line {number}: column {column} holds no placed level")
        if column in reads:
            raise MeasureError(f"model bench line {number}: a second read of column {column}")
        try:
            level, signal = float(found[2]), float(found[3]) / 1e3
        except ValueError:
            raise MeasureError(f"model bench line {number}: not a number in '{line.strip()}'") from None
        if abs(level - placed[column]) > LEVEL_TOLERANCE:
            raise MeasureError(f"model bench line {number}: column {column} read {level:.6f} V, placed at "
                               f"{placed[column]:.6f} V")
        reads[column] = signal
    if missing := sorted(set(placed) - set(reads)):
        raise MeasureError(f"the model bench printed no read of column {', '.join(map(str, missing))}")
    return reads


def run_icarus(directory, name, bench, plusargs):
    image = directory / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(image), str(SEQUENCER), str(MODEL), str(bench)],
                              cwd=directory, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (directory / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise MeasureError(f"{name} did not compile: {(compiled.stdout + compiled.stderr).strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=directory, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    (directory / f"{name}.log").write_text(text)
    if fatal := [line for line in text.splitlines() if line.startswith(("FATAL", "ERROR"))]:
        raise MeasureError(f"{name} stopped: {fatal[0]}")
    if done.returncode != 0:
        raise MeasureError(f"{name}: vvp exited with {done.returncode}")
    return done.stdout


# decks

def bit_lines(prefix):
    return " ".join(f"{prefix}{row}" for row in range(7, -1, -1))


WORD_LINES = f"{bit_lines('wlt')} {bit_lines('wlb')}"
DATA = " ".join(f"d{bit}" for bit in range(15, -1, -1))
DATA_BUFFERED = " ".join(f"db{bit}" for bit in range(15, -1, -1))
OUTPUTS = " ".join(f"dout{column}" for column in reversed(LIVE))


def spice_time(seconds):
    return f"{seconds * 1e9:.6g}n"


def windows(vdd):
    """(sensing, access) windows after a read's CLK edge, in ns."""
    if vdd < LOWEST_SUPPLY - 1e-9:
        return PERIOD_NS - 0.5, PERIOD_NS - 0.5
    return SENSE_STOP_NS, ACCESS_STOP_NS


def edge(index):
    """CLK edge of operation `index`, counted from 1, in ns."""
    return FIRST_EDGE_NS + (index - 1) * PERIOD_NS


def pin_sources(cycle_list, vdd):
    """Sources of the core's register-side pins, each change launched LAUNCH_NS after its CLK edge."""
    states = core_stimulus.launches(cycle_list)
    lines = []
    for pin in core_stimulus.CORE_PINS:
        points = [(0.0, states[0][pin])]
        for index in range(1, len(states)):
            if states[index][pin] != states[index - 1][pin]:
                start = edge(index) + core_stimulus.LAUNCH_NS
                points += [(start, states[index - 1][pin]), (start + stimulus.EDGE_NS, states[index][pin])]
        lines.append(f"v{pin} {pin}_source 0 pwl(" + " ".join(f"{time:.4f}n {bit * vdd:.4f}" for time, bit in points) + ")")
        lines += [f"r{pin} {pin}_source {pin} {stimulus.SOURCE_OHMS}", f"c{pin} {pin} 0 {stimulus.PIN_LOAD}"]
    return lines


def deck_head(title, header, netlist, includes=(), after_header=(), latches=True):
    lines = [title, f".include {header}", *after_header, f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    if latches:
        lines += ["* direct iteration fails on the idle latches' floating nodes, so gmin stepping starts at once",
                  ".option noopiter"]
    return lines


def harness(title, header, netlist, cycle_list, vdd):
    """The core's control and a slice of its array (top/slice.spice) with every column on the main sense enables,
    driven at the register-side pins."""
    lines = deck_head(title, header, netlist, [SLICE])
    lines += ["", "* supplies", "vsup vdd 0 {vdd}", "vref vblp 0 {vblp}",
              "", "* register-side pins", *pin_sources(cycle_list, vdd),
              "", "* control and array",
              f"xctl go rd wr ra3 ra2 ra1 ra0 wm1 wm0 {DATA} {WORD_LINES} dwlt dwlb pre wlen saep_n saen sar_n wen1 wen0 "
              f"dlat {DATA_BUFFERED} vdd 0 dram_control",
              f"xarr {WORD_LINES} dwlt dwlb pre saep_n saen sar_n saep_n saen sar_n saep_n saen sar_n wen1 wen0 dlat "
              f"{DATA_BUFFERED} {OUTPUTS} vblp vdd 0 dram_slice",
              "", "* output pin loads", *[f"cdout{column} dout{column} 0 10f" for column in reversed(LIVE)]]
    return lines


def storage(row, column, flat, instance="xarr.xmt"):
    return f"{instance}.xc{row}_{column}_sn" if flat else f"{instance}.xc{row}_{column}.sn"


def control(probes, analysis, record):
    return ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
            analysis, f"wrdata {record} {' '.join(probes)}", "quit", ".endc", ".end"]


def compare_operations():
    return stimulus.victim_writes([0, 1]) + [stimulus.read(0), stimulus.read(1)]


def compare_deck(header, netlist, vdd, flat, reads=True):
    """Write a 1 into row 0 and a 0 into row 1 of column 7 at cycle timing, then read both (the margin sequence's
    first four operations); without reads the deck stops after the second write."""
    operations = compare_operations()
    if not reads:
        operations = operations[:2]
    cycle_list = stimulus.cycles(operations)
    stop = edge(4) + windows(vdd)[0] if reads else edge(3) + 0.1
    probes = ["v(vdd)", "v(saep_n)", "v(wlt0)", "v(wlt1)", f"v(xarr.bt{VICTIM})", f"v(xarr.bb{VICTIM})",
              f"v({storage(0, VICTIM, flat)})", f"v({storage(1, VICTIM, flat)})"]
    probes += [f"v({node})" for column in LIVE for node in latch_nodes(column)]
    lines = harness("* model compare: written cells of column 7 read at cycle timing, written by scripts/model_check.py",
                    header, netlist, cycle_list, vdd)
    lines += control(probes, f"tran {STEP} {spice_time(stop * 1e-9)} 0 {STEP}", "compare.dat")
    return "\n".join(lines) + "\n"


def latch_nodes(column):
    return [f"xarr.xc{column}.xrails.xsa.{node}" for node in LATCH_NODES]


def latch_state(table):
    """{node: V} of the live columns' floating latch nodes just before the compare deck's third CLK edge."""
    at = edge(3) * 1e-9
    return {node: value_at(table["time"], table[f"v({node})"], at) for column in LIVE for node in latch_nodes(column)}


def table_deck(header, netlist, vdd, vblp, stored, latches, flat, name="table"):
    """One read of row 0 from a settled precharge, each column of stored ({column: V}) holding its level, with the
    latches' floating nodes where the compare deck's cycles left them (latches). The table read and the check read
    are this deck with their own levels."""
    cycle_list = [stimulus.Cycle({}, "reset"), stimulus.Cycle({}, "read", 0), stimulus.Cycle({}, "idle")]
    zero, one = TABLE_COLUMNS["written0"], TABLE_COLUMNS["written"]
    if not stored.get(zero, vblp) < vblp < stored.get(one, vblp):
        raise MeasureError(f"{name} deck: column {zero} must hold a level below vblp and column {one} one above it")
    probes = ["v(vdd)", "v(saep_n)", "v(wlt0)", f"v(dout{zero})", f"v(dout{one})"]
    probes += [f"v(xarr.{line}{column})" for column in sorted(stored) for line in ("bt", "bb")]
    lines = harness(f"* model {name}: reads of stored levels from a settled precharge, written by scripts/model_check.py",
                    header, netlist, cycle_list, vdd)
    lines += ["", "* stored levels", "* the columns between hold vblp, so they give no signal",
              *[f".ic v({storage(0, column, flat)})={stored.get(column, vblp):.6f}" for column in range(COLUMNS)],
              "", "* latches", "* the operating point leaves the common sources of the pmos pair, the nmos latch and the "
              "restore latch", "* floating where no later read finds them, so they start as the compare deck's writes "
              "left them",
              *[f".ic v({node})={latches[node]:.6f}" for column in LIVE for node in latch_nodes(column)],
              "", "* output latches", "* each DOUT starts at the other level, so both reads switch it",
              f".ic v(xarr.xc{zero}.xrails.xio.x)=0 v(dout{zero})={{vdd}}",
              f".ic v(xarr.xc{one}.xrails.xio.x)={{vdd}} v(dout{one})=0"]
    lines += control(probes, f"tran {STEP} {spice_time((edge(1) + windows(vdd)[1]) * 1e-9)} 0 {STEP}", f"{name}.dat")
    return "\n".join(lines) + "\n"


def check_levels(vblp, vw1):
    """{column: stored level} of the check read."""
    return {**CHECK_ZERO, **{column: vblp + fraction * (vw1 - vblp) for column, fraction in CHECK_ONE.items()}}


def leak_levels(vdd):
    top = LEAK_TOP_FRACTION * vdd
    return [top * column / (COLUMNS - 1) for column in range(COLUMNS)]


def hold_deck(header, netlist, vdd, flat):
    """Row 0 of a mat holding a level a column, word lines low and bit lines at vblp: a plate step of a tenth of the
    supply, then the hold."""
    step = BUMP_FRACTION * vdd
    rise, back = PLATE_STEP_AT, PLATE_STEP_AT + 1e-9 + PLATE_SETTLE
    plate = (f"vplate plate 0 pwl(0 {{vdd}} {spice_time(rise)} {{vdd}} {spice_time(rise + 1e-9)} {{vdd+{step:.6g}}} "
             f"{spice_time(back)} {{vdd+{step:.6g}}} {spice_time(back + 1e-9)} {{vdd}})")
    probes = ["v(plate)"] + [f"v({storage(0, column, flat, 'xtop')})" for column in range(COLUMNS)]
    lines = deck_head("* model hold: leakage and plate coupling of stored levels, written by scripts/model_check.py",
                      header, netlist, latches=False)
    lines += [f".option gmin={GMIN:g}",
              "", "* supplies", "vgnd vss 0 0", "vref vblp 0 {vblp}", "vpre pre 0 {vdd}", plate,
              "", "* mat", "* every bit line at vblp, as precharge holds them between operations",
              "xtop " + " ".join(["vblp"] * COLUMNS) + " " + " ".join(["vss"] * 8) + " vss pre vblp plate vss mat",
              "", "* stored levels",
              *[f".ic v({storage(0, column, flat, 'xtop')})={level:.6f}" for column, level in enumerate(leak_levels(vdd))]]
    lines += control(probes, f"tran {spice_time(HOLD / HOLD_POINTS)} {HOLD:.4g} 0 {spice_time(HOLD / HOLD_POINTS)}", "hold.dat")
    return "\n".join(lines) + "\n"


def capacitance_deck(header, netlist, vdd, vblp, steps, flat):
    """Column 7's bit lines driven by sources: a small ramp at vblp for Cb, then with a word line of the top mat
    raised, a staircase through the levels of steps that charges its cell, for Cs. Column 11's top line ramps while
    column 10's is held, for Cc."""
    ramp_start, ramp_stop = CB_RAMP
    low, high = vblp - CB_SWING / 2, vblp + CB_SWING / 2
    rise, drop = ramp_stop + 0.75e-9, ramp_stop + 1.5e-9
    points = [(0, vblp), (ramp_start - 1e-9, vblp), (ramp_start - 0.5e-9, low), (ramp_start, low), (ramp_stop, high),
              (drop, high), (drop + 0.5e-9, steps[0])]
    time = CS_START
    for level in steps[1:]:
        points += [(time, points[-1][1]), (time + CS_RAMP, level)]
        time += CS_RAMP + CS_SETTLE
    stop = time + 0.1e-9
    line = "pwl(" + " ".join(f"{spice_time(at)} {value:.6g}" for at, value in points) + ")"
    aggressor = (f"pwl(0 {vblp:.6g} {spice_time(ramp_start)} {vblp:.6g} {spice_time(ramp_stop)} {vblp + CC_SWING:.6g})")
    word = f"pwl(0 0 {spice_time(rise)} 0 {spice_time(rise + 0.5e-9)} {{vdd+{WORD_BOOST:g}}})"
    controls = {"pre": "pwl(0 {vdd} 0.3n {vdd} 0.4n 0)", "saep_n": "{vdd}", "saen": "0", "sar_n": "{vdd}", "wen1": "0",
                "wen0": "0", "dlat": "0"}
    lines = deck_head("* model capacitance: bit-line, storage and coupling capacitance, written by scripts/model_check.py",
                      header, netlist, [SLICE])
    lines += ["", "* supplies", "vsup vdd 0 {vdd}", "vref vblp 0 {vblp}",
              "", "* array idle, precharge off from 0.3 ns",
              *[f"v{name} {name} 0 {value}" for name, value in controls.items()],
              *[f"v{name} {name} 0 0" for name in [*WORD_LINES.split(), "dwlt", "dwlb", *DATA_BUFFERED.split()] if name != "wlt2"],
              "* only this deck lifts a word line above the supply, so the access device passes the whole staircase",
              f"vwlt2 wlt2 0 {word}",
              f"xarr {WORD_LINES} dwlt dwlb pre saep_n saen sar_n saep_n saen sar_n saep_n saen sar_n wen1 wen0 dlat "
              f"{DATA_BUFFERED} {OUTPUTS} vblp vdd 0 dram_slice",
              *[f"cdout{column} dout{column} 0 10f" for column in reversed(LIVE)],
              "", "* measuring sources on the array's own bit lines",
              f"vbt xarr.bt{VICTIM} 0 {line}", f"vbb xarr.bb{VICTIM} 0 {line}",
              f"vagg xarr.bt{AGGRESSOR} 0 {aggressor}", f"vnbr xarr.bt{NEIGHBOUR} 0 {vblp:.6g}"]
    probes = ["v(wlt2)", f"v(xarr.bt{VICTIM})", f"v(xarr.bt{AGGRESSOR})", "i(vbt)", "i(vbb)", "i(vnbr)",
              f"v({storage(2, VICTIM, flat)})"]
    lines += control(probes, f"tran 20p {spice_time(stop)} 0 100p", "capacitance.dat")
    return "\n".join(lines) + "\n"


def pwl_lines(name, node, points):
    """A PWL source folded into SPICE continuation lines."""
    lines, text = [], f"{name} {node} 0 pwl("
    for word in (f"{spice_time(time)} {value:.6g}" for time, value in points):
        if len(text) + len(word) > 100:
            lines.append(text.rstrip())
            text = "+ "
        text += word + " "
    return lines + [text.rstrip() + ")"]


def polyline(points, tolerance=WRITE_TOLERANCE):
    """The points that keep every dropped one within tolerance of the straight line between those kept."""
    kept = [points[0]]
    for index in range(1, len(points) - 1):
        start, end = kept[-1], points[index + 1]
        between = [point for point in points if start[0] < point[0] <= points[index][0]]
        slope = (end[1] - start[1]) / (end[0] - start[0])
        if any(abs(start[1] + slope * (time - start[0]) - value) > tolerance for time, value in between):
            kept.append(points[index])
    return kept + [points[-1]]


def write_waveforms(table, flat):
    """{data: (line points, word-line points, level before the write)} of the compare deck's two writes, each from
    WRITE_LEAD before its word line rises until WRITE_TAIL after it has fallen, with time counted from that start."""
    times = table["time"]
    low = WORD_LOW_FRACTION * table["v(vdd)"][0]
    waves = {}
    for data, row in WRITTEN_ROWS.items():
        word_line = table[f"v(wlt{row})"]
        start = crossing(times, word_line, low, falling=False, after=edge(row + 1) * 1e-9) - WRITE_LEAD
        fall = crossing(times, word_line, low, falling=True, after=start)
        stop = min(fall + WRITE_TAIL, edge(row + 2) * 1e-9)
        count = round((stop - start) / WRITE_GRID)
        grid = [start + index * WRITE_GRID for index in range(count + 1)]
        line = polyline([(time - start, value_at(times, table[f"v(xarr.bt{VICTIM})"], time)) for time in grid])
        word = polyline([(time - start, value_at(times, table[f"v(wlt{row})"], time)) for time in grid])
        waves[data] = (line, word, value_at(times, table[f"v({storage(row, VICTIM, flat)})"], start))
    return waves


def written_deck(header, netlist, waves, flat):
    """Every cell of one mat written with the compare deck's write of a 1, every cell of another with its write of a
    0, their bit lines and word lines replaying column 7's and the written rows' waveforms, with mismatch."""
    stop = max(points[-1][0] for line, points, level in waves.values())
    lines = deck_head("* model written levels: their spread over two mats, written by scripts/model_check.py", header,
                      netlist,
                      after_header=["* the header turns mismatch off at a corner; this deck needs it, and the later "
                                    "value holds", ".param MC_MM_SWITCH=1"], latches=False)
    lines += ["", "* supplies", "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref vblp 0 {vblp}"]
    probes = []
    for data, (line, word, level) in sorted(waves.items(), reverse=True):
        instance = f"xw{data}"
        lines += ["", f"* cells written {data}", *pwl_lines(f"vbl{data}", f"bl{data}", line),
                  *pwl_lines(f"vwl{data}", f"wl{data}", word),
                  f"{instance} " + " ".join([f"bl{data}"] * COLUMNS) + " " + " ".join([f"wl{data}"] * 8)
                  + " vss vdd vblp vdd vss mat",
                  *[f".ic v({storage(row, column, flat, instance)})={level:.6f}"
                    for row in range(8) for column in range(COLUMNS)]]
        probes += [f"v(wl{data})"] + [f"v({storage(row, column, flat, instance)})" for row in range(8)
                                      for column in range(COLUMNS)]
    lines += control(probes, f"tran 50p {spice_time(stop)} 0 50p", "written.dat")
    return "\n".join(lines) + "\n"


def written_spread(table, vdd, flat):
    """{data: (mean, sigma)} of the levels that the written deck's cells keep after their word lines fall."""
    times = table["time"]
    spread = {}
    for data in (1, 0):
        levels = [level_at_fall(times, table[f"v({storage(row, column, flat, f'xw{data}')})"], table[f"v(wl{data})"],
                                vdd, times[0], times[-1]) for row in range(8) for column in range(COLUMNS)]
        spread[data] = (statistics.mean(levels), statistics.stdev(levels))
    return spread


def offset_subcircuits():
    """The bit-line loads of benches/offset.sp, taken from that deck."""
    text = OFFSET_DECK.read_text()
    blocks = re.findall(r"^\.subckt offset_(?:dummy_)?line .*?^\.ends\s*$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(blocks) != 2:
        raise MeasureError(f"{OFFSET_DECK}: expected the subcircuits offset_line and offset_dummy_line")
    return [line for block in blocks for line in block.splitlines()]


def bank_deck(header, netlist):
    """BANK_SIZE sense amplifiers, each in its column and loaded as in benches/offset.sp, in halves of sixteen on a
    timer each, with mismatch; every instance's offset is found by bisection, all of them in the same runs."""
    text = Path(netlist).read_text()
    includes = [COLUMN] + ([CELL] if subckt_ports(text, "dram_cell") is None else [])
    per_half = BANK_SIZE // BANK_HALVES
    lines = deck_head("* model bank: sense-amplifier offsets with mismatch, written by scripts/model_check.py", header,
                      netlist, includes,
                      ["* the header turns mismatch off at a corner; this deck needs it, and the later value holds",
                       ".param MC_MM_SWITCH=1"])
    lines += ["", "* supplies", "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref blp 0 {vblp}", "vwl wl 0 {vdd}",
              "", "* a read", f"vgo go_source 0 pwl(0 0 {BANK_GO_NS}n 0 {BANK_GO_NS + stimulus.EDGE_NS}n {{vdd}})",
              f"rgo go_source go {stimulus.SOURCE_OHMS}", "vrd rd 0 {vdd}"]
    for half in range(BANK_HALVES):
        lines += ["", f"* half {half}",
                  f"xtim{half} go rd vss vss vss pre{half} wlen{half} dwlen{half} saep_n{half} saen{half} sar_n{half} "
                  f"wen1_{half} wen0_{half} dlat{half} vdd vss timer",
                  "* the gates of sixteen precharges and 32 dummy resets: the columns' own precharge stays off, because "
                  "its equalizer would short the split.",
                  "* DOUT is left unclocked: its strobe comes after the decision, and a latch that the operating point "
                  "can leave either way would need an initial condition in every run",
                  f"xlpr{half} vss pre{half} vss vss sky130_fd_pr__nfet_01v8 w=33.6 l=0.15"]
        for instance in range(half * per_half, (half + 1) * per_half):
            lines += [f"vit{instance} pt{instance} blp dc 0", f"vib{instance} blp pb{instance} dc 0",
                      f"xpt{instance} bt{instance} pre{half} pt{instance} vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                      "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                      f"xpb{instance} bb{instance} pre{half} pb{instance} vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                      "ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
                      f"xcol{instance} bt{instance} bb{instance} vss blp saep_n{half} saen{half} sar_n{half} vss vss "
                      f"vss dout{instance} vdd vss column",
                      f"cdout{instance} dout{instance} 0 10f",
                      f"xtop{instance} bt{instance} wl vdd vss offset_line",
                      f"xbot{instance} bb{instance} wl vdd vss offset_dummy_line"]
    lines += ["", *offset_subcircuits(), "", ".csparam vhalf={vdd/2}",
              "* at ss and -40 C no stepping finds the operating point of this many idle latches, whose common sources",
              "* float; a teraohm on every node settles them and moves nothing by a picoampere within the run",
              ".option rshunt=1e12"]

    def inputs(vector):
        result = []
        for instance in range(BANK_SIZE):
            result += [f"  let half = {vector}[{instance}] / 2", f"  alter vit{instance} dc = $&half",
                       f"  alter vib{instance} dc = $&half"]
        return result

    probes = [f"v(sar_n{half})" for half in range(BANK_HALVES)]
    probes += [f"v({line}{instance})" for instance in range(BANK_SIZE) for line in ("bt", "bb")]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
              f"let low = unitvec({BANK_SIZE}) * -{BANK_RANGE:g}", f"let high = unitvec({BANK_SIZE}) * {BANK_RANGE:g}",
              f"let split = unitvec({BANK_SIZE})", f"let stop = {BANK_FIRST_STOP_NS:g}n", "let step = 0",
              "", "* bisection: every instance's split halves its bracket in each run",
              "* the decision is bt - bb 1 ns after the later half's restore latch fires, as in benches/offset.sp,",
              "* whose own check shows that alter keeps the draw",
              f"while step < {BANK_STEPS}", "  let middle = (low + high) / 2", *inputs("middle"),
              f"  tran 10p $&stop 0 {BANK_STEP}"]
    for half in range(BANK_HALVES):
        lines += [f"  let restore{half} = -1", f"  meas tran restore{half} when v(sar_n{half})=$&vhalf fall=1",
                  f"  if restore{half} lt 0", f"    echo bank: the restore latch of half {half} never fired", "    quit 1",
                  "  end"]
    lines.append("  let at = restore0")
    for half in range(1, BANK_HALVES):
        lines += [f"  if restore{half} gt at", f"    let at = restore{half}", "  end"]
    lines.append(f"  let at = at + {BANK_DECISION_DELAY * 1e9:g}n")
    for instance in range(BANK_SIZE):
        lines += [f"  let d{instance} = v(bt{instance}) - v(bb{instance})", f"  meas tran s{instance} find d{instance} at=$&at"]
    lines += ["  set run = $curplot", "  setplot const", "  let stop = {$run}.at + 0.1n"]
    lines += [f"  let split[{instance}] = {{$run}}.s{instance}" for instance in range(BANK_SIZE)]
    lines += ["  destroy all", "  let up = split gt 0", "  let high = up * middle + (1 - up) * high",
              "  let low = up * low + (1 - up) * middle", "  let step = step + 1", "end"]
    for instance in range(BANK_SIZE):
        lines += [f"let lo = low[{instance}]", f"let hi = high[{instance}]", f"echo bank_offset {instance} $&lo $&hi"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def spice_init(directory):
    # signoff's own decks run in ngspice's HSPICE compatibility mode; here it also cuts the expansion of the kit's
    # device subcircuits from about 50 s to 5 s a deck
    (directory / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def run_deck(directory, name, deck, records=()):
    directory = Path(directory).resolve()
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    for record in records:
        (directory / record).unlink(missing_ok=True)
    deck_path.write_text(deck)
    process = subprocess.Popen(["ngspice", "-b", "-o", str(log_path), str(deck_path)], cwd=directory,
                               stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    _, status, usage = os.wait4(process.pid, 0)
    print(f"model_check: {name} deck, ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line.lower()
              or line.startswith("bank: ")]
    code = os.waitstatus_to_exitcode(status)
    if code != 0 or errors:
        detail = errors[0] if errors else f"exit status {code}"
        raise MeasureError(f"{name}: ngspice failed ({detail}); see {log_path}")
    return log, {record: read_table(directory / record) for record in records}


# measurements

def written_levels(table, vdd, flat):
    """(vw1, vw0) of column 7 after each write and its word line's fall, at the next operation's CLK edge."""
    complete("compare", table, edge(3) * 1e-9)
    times = table["time"]
    levels = {}
    for data, row in WRITTEN_ROWS.items():
        index = row + 1
        levels[data] = level_at_fall(times, table[f"v({storage(row, VICTIM, flat)})"], table[f"v(wlt{row})"], vdd,
                                     edge(index) * 1e-9, edge(index + 1) * 1e-9)
    return levels[1], levels[0]


def transistor_reads(table, vdd):
    """{data: BT - BB at the sensing instant} of the compare deck's reads."""
    sense = windows(vdd)[0]
    complete("compare", table, (edge(4) + sense) * 1e-9)
    times = table["time"]
    split = [top - bottom for top, bottom in zip(table[f"v(xarr.bt{VICTIM})"], table[f"v(xarr.bb{VICTIM})"])]
    reads = {}
    for data, index in ((1, 3), (0, 4)):
        reads[data] = sensing_signal(times, split, table["v(saep_n)"], vdd, edge(index) * 1e-9,
                                     (edge(index) + sense) * 1e-9)[1]
    return reads


def hold_figures(table, vdd, flat):
    """([(level, k)], [(level, slope)]) of row 0's columns: the plate's step and the leakage after it."""
    complete("hold", table, HOLD)
    times, plate = table["time"], table["v(plate)"]
    before, after = PLATE_STEP_AT, PLATE_STEP_AT + 1e-9 + PLATE_SETTLE / 2
    step = value_at(times, plate, after) - value_at(times, plate, before)
    if step < 0.5 * BUMP_FRACTION * vdd:
        raise MeasureError(f"the plate moved {step * 1e3:.1f} mV, not a tenth of the supply")
    start = PLATE_STEP_AT + 2e-9 + PLATE_SETTLE + 0.5e-9
    gains, slopes = [], []
    for column in range(COLUMNS):
        node = table[f"v({storage(0, column, flat, 'xtop')})"]
        level = value_at(times, node, before)
        gains.append((level, (value_at(times, node, after) - level) / step))
        slopes.append(leak_slope(times, node, start))
    return gains, slopes


def ascending(pairs, what):
    pairs = sorted(pairs)
    if any(later[0] <= earlier[0] for earlier, later in zip(pairs, pairs[1:])):
        raise MeasureError(f"two {what} levels coincide")
    return pairs


def capacitances(table, vdd, steps):
    """(Cb, Cc, [(level, charge)]) in F and C: the top line at vblp, the coupling to one neighbour, and the charge
    that the cell took along the staircase."""
    times = table["time"]
    ramp_start, ramp_stop = CB_RAMP
    window, quiet = (ramp_start, ramp_stop + 0.5e-9), (ramp_start - 0.3e-9, ramp_start)
    line = -moved(times, table["i(vbt)"], window, quiet) / CB_SWING
    coupling = moved(times, table["i(vnbr)"], window, quiet) / CC_SWING
    if line <= 0 or coupling <= 0:
        raise MeasureError(f"a capacitance came out negative: bit line {line * 1e15:.2f} fF, neighbour coupling "
                           f"{coupling * 1e18:.2f} aF")
    if value_at(times, table["v(wlt2)"], CS_START) < vdd + WORD_BOOST / 2:
        raise MeasureError("the word line is not raised for the staircase")
    held = [CS_START + step * (CS_RAMP + CS_SETTLE) for step in range(len(steps))]
    difference = [bottom - top for top, bottom in zip(table["i(vbt)"], table["i(vbb)"])]
    stored = [0.0] + [charge(times, difference, CS_START, end) for end in held[1:]]
    return line, coupling, list(zip(steps, stored))


def moved(times, current, window, quiet):
    """Charge through a source over window, less its steady current over quiet (junction leakage at 85 C is a few
    percent of the coupling's charge)."""
    steady = charge(times, current, *quiet) / (quiet[1] - quiet[0])
    return charge(times, current, *window) - steady * (window[1] - window[0])


def chord(charges):
    """Capacitance in F between the first and last (level, charge) of a staircase."""
    (first, start), (last, end) = charges[0], charges[-1]
    if last <= first or end <= start:
        raise MeasureError(f"the cell's charge does not rise from {first:.3f} V to {last:.3f} V")
    return (end - start) / (last - first)


def vector(table, name, deck):
    if name not in table:
        raise MeasureError(f"{deck}: the record has no {name}")
    return table[name]


def column_signals(table, vdd, columns, deck):
    """{column: BT - BB at the sensing instant} of a read from the table deck."""
    sense, access = windows(vdd)
    complete(deck, table, (edge(1) + access) * 1e-9)
    times, strobe = table["time"], vector(table, "v(saep_n)", deck)
    start, stop = edge(1) * 1e-9, (edge(1) + sense) * 1e-9
    signals = {}
    for column in columns:
        split = [top - bottom for top, bottom in zip(vector(table, f"v(xarr.bt{column})", deck),
                                                     vector(table, f"v(xarr.bb{column})", deck))]
        signals[column] = sensing_signal(times, split, strobe, vdd, start, stop)[1]
    return signals


def table_figures(table, vdd, names=TABLE_LEVELS):
    """({name: BT - BB at the sensing instant}, CLK to DOUT in s, the slower data's) of the table read."""
    by_column = column_signals(table, vdd, [TABLE_COLUMNS[name] for name in names], "table")
    signals = {name: by_column[TABLE_COLUMNS[name]] for name in names}
    times, start = table["time"], edge(1) * 1e-9
    rise = crossing(times, table[f"v(dout{TABLE_COLUMNS['written']})"], vdd / 2, falling=False, after=start)
    fall = crossing(times, table[f"v(dout{TABLE_COLUMNS['written0']})"], vdd / 2, falling=True, after=start)
    return signals, max(rise, fall) - start


def offset_sigma(offsets, resolution=BANK_RESOLUTION):
    """Sigma of the offsets with Sheppard's correction for brackets of the given width."""
    return math.sqrt(max(statistics.variance(offsets) - resolution ** 2 / 12, 0.0))


def signal_table(levels, signals):
    """(level, signal) pairs, ascending; the 0 V point goes when the written 0 lies within MERGE of it."""
    names = [name for name in TABLE_LEVELS if not (name == "zero" and abs(levels["written0"]) < MERGE)]
    return ascending([(levels[name], signals[name]) for name in names], "table")


def parameters_from_blocks(directory, header, netlist, vdd, vblp, compare=True):
    """(parameters, reads) from the decks of this bench at one corner; reads is ({data: transistor BT - BB} of the
    written cells, {column: (stored level, transistor BT - BB)} of the check read), or None without compare."""
    flat = flat_names(netlist)
    spice_init(directory)
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        writes = pool.submit(run_deck, directory, "compare", compare_deck(header, netlist, vdd, flat, compare),
                             ["compare.dat"])
        hold = pool.submit(run_deck, directory, "hold", hold_deck(header, netlist, vdd, flat), ["hold.dat"])
        bank = pool.submit(run_deck, directory, "bank", bank_deck(header, netlist))

        gains, slopes = hold_figures(hold.result()[1]["hold.dat"], vdd, flat)
        record = writes.result()[1]["compare.dat"]
        vw1, vw0 = written_levels(record, vdd, flat)
        if not vw0 < vblp < vw1:
            raise MeasureError(f"written levels {vw0:.3f} V and {vw1:.3f} V do not lie either side of vblp")
        gain_levels, gain_values = zip(*ascending(gains, "plate"))
        k_plate1 = interpolate(vw1, gain_levels, gain_values)
        k_plate0 = interpolate(vw0, gain_levels, gain_values, reach=0.05)
        levels = {"written0": vw0, "zero": 0.0, "low": LOW_LEVEL, "vblp": vblp, "written": vw1,
                  "bumped": vw1 + k_plate1 * BUMP_FRACTION * vdd,
                  **{name: vblp + fraction * (vw1 - vblp) for name, fraction in GRID.items()}}
        steps = [vw0, vblp, vw1]
        stored = {TABLE_COLUMNS[name]: levels[name] for name in TABLE_LEVELS}
        table = pool.submit(run_deck, directory, "table",
                            table_deck(header, netlist, vdd, vblp, stored, latch_state(record), flat), ["table.dat"])
        if compare:
            check_stored = check_levels(vblp, vw1)
            check = pool.submit(run_deck, directory, "check",
                                table_deck(header, netlist, vdd, vblp, check_stored, latch_state(record), flat, "check"),
                                ["check.dat"])
        written = pool.submit(run_deck, directory, "written", written_deck(header, netlist, write_waveforms(record, flat),
                                                                            flat), ["written.dat"])
        capacitance = pool.submit(run_deck, directory, "capacitance",
                                  capacitance_deck(header, netlist, vdd, vblp, steps, flat), ["capacitance.dat"])

        offsets = bank_offsets(bank.result()[0])
        spread = written_spread(written.result()[1]["written.dat"], vdd, flat)
        line, coupling, charges = capacitances(capacitance.result()[1]["capacitance.dat"], vdd, steps)
        signals, access = table_figures(table.result()[1]["table.dat"], vdd)
        reads = None
        if compare:
            signals_at = column_signals(check.result()[1]["check.dat"], vdd, sorted(check_stored), "check")
            reads = (transistor_reads(record, vdd),
                     {column: (check_stored[column], signals_at[column]) for column in sorted(check_stored)})

    cell = chord(charges)
    report = [f"written 1 {vw1:.4f} V, written 0 {vw0:.4f} V (compare deck); with mismatch "
              f"{spread[1][0]:.4f} and {spread[0][0]:.4f} V, sigma {spread[1][1] * 1e3:.2f} and "
              f"{spread[0][1] * 1e3:.2f} mV over {8 * COLUMNS} cells each (written deck)",
              f"bit line {line * 1e15:.2f} fF; cell {chord(charges[:2]) * 1e15:.2f} fF from the written 0 to vblp, "
              f"{chord(charges[1:]) * 1e15:.2f} fF from vblp to the written 1, {cell * 1e15:.2f} fF over both; "
              f"neighbour coupling {coupling * 1e18:.1f} aF",
              "plate coupling k at " + ", ".join(f"{level:.2f} V {gain:.3f}" for level, gain in gains),
              "bank offsets (mV): " + " ".join(f"{offset * 1e3:.2f}" for offset in offsets),
              f"bank: {len(offsets)} instances from {min(offsets) * 1e3:.2f} to {max(offsets) * 1e3:.2f} mV, mean "
              f"{statistics.mean(offsets) * 1e3:.3f} mV, sigma {statistics.stdev(offsets) * 1e3:.3f} mV, "
              f"{offset_sigma(offsets) * 1e3:.3f} mV less the {BANK_RESOLUTION * 1e3:g} mV brackets' own spread",
              "table: " + ", ".join(f"{levels[name]:.4f} V {signals[name] * 1e3:.2f} mV" for name in TABLE_LEVELS),
              f"clock to DOUT {access * 1e9:.3f} ns (table read)"]
    for line_text in report:
        print(f"model_check: {line_text}", file=sys.stderr)

    parameters = {"vdd": vdd, "vblp": vblp, "cb_cs": line / cell, "vw1": vw1, "vw0": vw0, "sigma_vw1": spread[1][1],
                  "sigma_vw0": spread[0][1], "k_plate1": k_plate1, "k_plate0": k_plate0, "cc_cb": coupling / line,
                  "mu_os": statistics.mean(offsets), "sigma_os": offset_sigma(offsets), "t_access": access,
                  "dv": signal_table(levels, signals),
                  "leak": ascending(slopes, "leakage")}
    return parameters, reads


def mat_source(netlist):
    return "extracted" if flat_names(netlist) else "schematic"


def compare_model(directory, parameter_file, vdd, placed=None):
    """({data: (level, dv, ideal, dout)} of the model bench's reads of its written cells, {column: dv} of its reads
    of the levels placed in row 2 ({column: V}))."""
    placed = placed or {}
    text = run_icarus(directory, "model_check_tb", CHECK_BENCH,
                      [f"+model_parameters={parameter_file}", f"+vdd={vdd:g}",
                       *[f"+level{column}={level:.6f}" for column, level in sorted(placed.items())]])
    return model_reads(text), level_reads(text, {column: round(level, 6) for column, level in placed.items()})


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VBLP"]), os.environ["SIGNOFF_CORNER"],
                float(os.environ["SIGNOFF_TEMP"]))
    except (KeyError, ValueError) as error:
        sys.exit("model_check: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VBLP, "
                 f"SIGNOFF_CORNER and SIGNOFF_TEMP ({error})")


def spice_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    directory, header, netlist, vdd, vblp, corner, temperature = environment()
    parameter_file = directory / "model_parameters.txt"
    try:
        try:
            parameters, transistor = parameters_from_blocks(directory, header, netlist, vdd, vblp)
        finally:
            print(f"model_check: ngspice cpu {spice_cpu():.1f} s", file=sys.stderr)
        parameter_file.write_text(parameter_text(parameters, corner, temperature, mat_source(netlist)))
        written, checked = transistor
        model, model_levels = compare_model(directory, parameter_file, vdd,
                                            {column: level for column, (level, _) in checked.items()})
    except MeasureError as error:
        sys.exit(f"model_check: {error}")

    errors = []
    for data in (1, 0):
        level, signal, ideal, dout = model[data]
        if dout != str(data):
            sys.exit(f"model_check: the model read a stored {data} as {dout}")
        print(f"model{data}_mv = {signal * 1e3:.3f}")
        print(f"transistor{data}_mv = {written[data] * 1e3:.3f}")
        print(f"ideal{data}_mv = {ideal * 1e3:.3f}")
        errors.append(abs(signal - written[data]))
    level_errors = []
    for column, (level, signal) in checked.items():
        error = model_levels[column] - signal
        print(f"model_check: check read, column {column} at {level:.4f} V: model {model_levels[column] * 1e3:.2f} mV, "
              f"transistors {signal * 1e3:.2f} mV, model - transistors {error * 1e3:+.2f} mV", file=sys.stderr)
        level_errors.append(abs(error))
    print(f"written_err_mv = {max(errors) * 1e3:.3f}")
    print(f"level_err_mv = {max(level_errors) * 1e3:.3f}")
    print(f"err_mv = {max(errors + level_errors) * 1e3:.3f}")


if __name__ == "__main__":
    main()
