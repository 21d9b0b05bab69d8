"""Retention of a stored 1 with its bit line held at 0 V, as a signoff command bench.

Prints t_ret_us, the time from the fall of the word line after a write until the storage node
reaches the level whose read margin is 30 mV. The margin is BT - BB after charge sharing, with
what the dummy row leaves in it; neighbour noise and latch offset are not deducted here.
"""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COLUMNS = 16
ROWS = 8
ROW = 0
HOLD_COLUMN = 7

MARGIN_V = 0.030
READ_DELAY = 1.0e-9
RESTORE = 4.0e-9
EDGE = 0.1e-9
PRE_FALL = 0.5e-9
WORD_RISE = 1.0e-9
READ_STOP = WORD_RISE + EDGE + READ_DELAY + 0.4e-9
HOLD = 50e-3
# a second, longer record where the node is still above the level at the end of the first (tt, 25 C)
LONG_HOLD = 2.0
HOLD_POINTS = 4000
MIN_POINTS = 20

# stored levels above vblp, one a column; the 30 mV level lies near vblp + 0.05 V
LEVEL_OFFSETS = (0.02, 0.04, 0.06, 0.08, 0.10, 0.13, 0.17)
LEVEL_COLUMNS = (1, 3, 5, 7, 9, 11, 13)

# ngspice puts gmin across every junction. Its default of 1 pS adds about 1.6 pA at the storage
# node (three junctions), a third of the modelled leakage at ff and 85 C and more than all of it
# at tt and 70 C, so it is lowered in the hold deck and the leakage is the model's own. The read
# deck keeps the default: it lasts 2.5 ns, and at ss and -40 C its operating point does not
# converge with 1 fS (the bit lines then drifted to 0.63 V whatever the stored level).
GMIN = 1e-15

# blocks on a column, with the ports that the read deck drives
LOADS = {
    "precharge": ("bt", "bb", "pre", "vblp", "vdd", "vss"),
    "sense_amp": ("bt", "bb", "saep_n", "saen", "sar_n", "vdd", "vss"),
    "column_io": ("bt", "bb", "din", "wen", "dlat", "dout", "vdd", "vss"),
}
COLUMN = ROOT / "top" / "column.spice"

PARALLEL = 2


class MeasureError(Exception):
    pass


class NoCrossing(MeasureError):
    pass


# records

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines starting with # are skipped (ngspice writes none; test records carry a title).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    rows = [line.split() for line in lines if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = rows[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first line is not a header starting with time")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values under {len(names)} names")
        try:
            values = [float(value) for value in row]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(row)}'") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossing(times, values, level, falling, after=None):
    """First time after `after` that values cross level in the given direction, interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("record too short, or time and value of unequal length")
    for index in range(1, len(times)):
        if after is not None and times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        if (before > level >= now) if falling else (before < level <= now):
            fraction = (before - level) / (before - now)
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    edge = "falls" if falling else "rises"
    raise MeasureError(f"the record never {edge} through {level:.6g} between {times[0]:.6g} s and {times[-1]:.6g} s")


def value_at(times, values, time):
    """Value of a record at a time inside it, interpolated."""
    if len(times) != len(values) or not times or not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time:.6g} s lies outside the record")
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            fraction = 0.0 if span == 0 else (time - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[0]


def level_for_margin(levels, margins, target):
    """Stored level at which the margin equals target, from margins that rise with the level."""
    if len(levels) != len(margins) or len(levels) < 2:
        raise MeasureError("need at least two levels, each with its margin")
    pairs = sorted(zip(levels, margins))
    for (low, low_margin), (high, high_margin) in zip(pairs, pairs[1:]):
        if high_margin <= low_margin:
            raise MeasureError(f"margin does not rise with the level between {low:.4g} V and {high:.4g} V")
    for (low, low_margin), (high, high_margin) in zip(pairs, pairs[1:]):
        if low_margin <= target <= high_margin:
            return low + (target - low_margin) / (high_margin - low_margin) * (high - low)
    raise MeasureError(f"margins of {pairs[0][1] * 1e3:.1f} to {pairs[-1][1] * 1e3:.1f} mV over "
                       f"{pairs[0][0]:.3f} to {pairs[-1][0]:.3f} V do not bracket {target * 1e3:.1f} mV")


def retention_time(times, node, word, vdd, threshold):
    """Time from the word line's fall until the storage node first falls to threshold."""
    start = crossing(times, word, vdd / 2, falling=True)
    written = value_at(times, node, min(start + 1e-9, times[-1]))
    if written <= threshold:
        raise MeasureError(f"the written 1 ({written:.3f} V) is already at or below the 30 mV level ({threshold:.3f} V)")
    try:
        end = crossing(times, node, threshold, falling=True, after=start)
    except MeasureError:
        raise NoCrossing(f"the storage node stays above {threshold:.3f} V over the whole hold record "
                           f"({times[-1] * 1e6:.0f} us, ending at {node[-1]:.3f} V)") from None
    points = sum(1 for time in times if start < time <= end)
    if points < MIN_POINTS:
        raise MeasureError(f"only {points} points of the hold record lie before the crossing; too coarse")
    return end - start, written


# decks

def subckt_ports(text, name):
    match = re.search(rf"^\s*\.subckt\s+{name}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    return tuple(match.group(1).lower().split()) if match else None


def column_blocks(netlist):
    """Blocks of the column that can be used, files to include for them, and those left out."""
    text = Path(netlist).read_text()
    usable, includes, missing = set(), [], {}
    for name, ports in LOADS.items():
        listed = subckt_ports(text, name)
        path = ROOT / "cells" / f"{name}.spice"
        if listed == ports:
            usable.add(name)
        elif listed is None and path.is_file() and subckt_ports(path.read_text(), name) == ports:
            usable.add(name)
            includes.append(path)
        else:
            where = "the netlist" if listed is not None else f"cells/{name}.spice"
            missing[name] = f"{where} has no subcircuit '{name} {' '.join(ports)}'"
    return usable, includes, missing


def flat_names(netlist):
    """True where the mat is an extracted, flat netlist, which names a storage node xc<r>_<c>_sn."""
    return re.search(rf"(?<![\w.])xc{ROW}_{HOLD_COLUMN}_sn(?!\w)", Path(netlist).read_text(), re.IGNORECASE) is not None


def storage_node(instance, row, column, flat=False):
    """The storage node of a cell: xc<r>_<c>.sn in the schematic, xc<r>_<c>_sn extracted."""
    return f"{instance}.xc{row}_{column}_sn" if flat else f"{instance}.xc{row}_{column}.sn"


def mat_instance(name, bit_line, word_line, dummy, pre):
    ports = [bit_line(c) for c in reversed(range(COLUMNS))] + [word_line(r) for r in reversed(range(ROWS))]
    return f"{name} {' '.join(ports)} {dummy} {pre} vblp vdd vss mat"


def deck_head(title, header, netlist, includes=(), gmin=None):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".option gmin={gmin:g}"] if gmin is not None else []
    lines += ["", "* supplies", "vsup vdd 0 {vdd}", "vgnd vss 0 0", "vref vblp 0 {vblp}"]
    return lines


def hold_deck(header, netlist, record, flat=False, hold=HOLD):
    """A 1 written over a 0 through the bit line, then held with word line and bit line at 0 V."""
    rise = 1e-9
    fall = rise + EDGE + RESTORE
    release = fall + EDGE + 1e-9
    node = f"v({storage_node('xtop', ROW, HOLD_COLUMN, flat)})"
    lines = deck_head("* retention hold, written by scripts/retention.py", header, netlist, gmin=GMIN)
    lines += [
        "", "* mat", "* the other bit lines rest at 0 V and the other word lines stay low",
        mat_instance("xtop", lambda c: "bls" if c == HOLD_COLUMN else "vss", lambda r: "wls" if r == ROW else "vss",
                     "vss", "vss"),
        "", "* word line", "* high from the start, so the operating point leaves a 0 in the cell",
        f"vwl wld 0 pwl(0 {{vdd}} {fall:.4g} {{vdd}} {fall + EDGE:.4g} 0)",
        "rwl wld wls 100",
        "", "* bit line", "* at vdd through the restore window, then held at 0 V",
        f"vbl bld 0 pwl(0 0 {rise:.4g} 0 {rise + EDGE:.4g} {{vdd}} {release:.4g} {{vdd}} {release + EDGE:.4g} 0)",
        "rbl bld bls 500",
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save v(wls) {node}",
        f"tran {hold / HOLD_POINTS:.4g} {hold:.4g} 0 {hold / HOLD_POINTS:.4g}",
        f"wrdata {record} v(wls) {node}",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def read_deck(header, netlist, usable, includes, levels, vblp, record, flat=False):
    """Charge sharing of stored levels onto precharged open bit-line pairs, one level a column."""
    stored = dict(zip(LEVEL_COLUMNS, levels))
    probes = "v(wlt) " + " ".join(f"v(bt{c}) v(bb{c})" for c in stored)
    lines = deck_head("* retention read, written by scripts/retention.py", header, netlist, includes)
    lines += [
        "", "* open bit lines", "* a row of the top mat against the dummy row of the bottom mat",
        mat_instance("xtop", lambda c: f"bt{c}", lambda r: "wlt" if r == ROW else "vss", "vss", "pre"),
        mat_instance("xbot", lambda c: f"bb{c}", lambda r: "vss", "dwlb", "pre"),
        "", "* precharge",
        *[f"xpre{c} bt{c} bb{c} pre vblp vdd vss precharge" for c in range(COLUMNS)],
    ]
    if {"sense_amp", "column_io"} <= usable:
        lines += ["", "* column slices with their sense-row wiring, latches off",
                  *[f"xcol{c} bt{c} bb{c} vss vblp vdd vss vdd vss vss vss dout{c} vdd vss column" for c in stored]]
    else:
        if "sense_amp" in usable:
            lines += ["", "* sense amplifiers, off", *[f"xsa{c} bt{c} bb{c} vdd vss vdd vdd vss sense_amp" for c in stored]]
        if "column_io" in usable:
            lines += ["", "* column i/o, off", *[f"xio{c} bt{c} bb{c} vss vss vss dout{c} vdd vss column_io" for c in stored]]
    lines += [
        "", "* precharge ends, then the word lines rise",
        f"vpre pred 0 pwl(0 {{vdd}} {PRE_FALL:.4g} {{vdd}} {PRE_FALL + EDGE:.4g} 0)",
        "rpre pred pre 100",
        f"vwl wld 0 pwl(0 0 {WORD_RISE:.4g} 0 {WORD_RISE + EDGE:.4g} {{vdd}})",
        "rwlt wld wlt 100",
        "rwlb wld dwlb 100",
        "", "* stored levels", "* columns between the measured ones store vblp, so they give no signal",
        *[f".ic v({storage_node('xtop', ROW, c, flat)})={stored.get(c, vblp):.6f}" for c in range(COLUMNS)],
        "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"save {probes}",
        f"tran 5p {READ_STOP:.4g}",
        f"wrdata {record} {probes}",
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# runs

def simulate(directory, name, deck):
    deck_path = directory / f"{name}.sp"
    log_path = directory / f"{name}.log"
    record = directory / f"{name}.dat"
    record.unlink(missing_ok=True)
    deck_path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", "-o", str(log_path), str(deck_path)],
                            cwd=directory, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "timestep too small" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({detail}); see {log_path}")
    return read_table(record)


def complete(name, table, stop):
    if table["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{name}: transient ended at {table['time'][-1]:.4g} s, before {stop:.4g} s")


def read_margins(table, vdd, columns):
    """BT - BB of each column at READ_DELAY after the word line's rise."""
    times = table["time"]
    sample = crossing(times, table["v(wlt)"], vdd / 2, falling=False) + READ_DELAY
    return [value_at(times, table[f"v(bt{c})"], sample) - value_at(times, table[f"v(bb{c})"], sample)
            for c in columns]


def measure(directory, header, netlist, vdd, vblp):
    usable, includes, missing = column_blocks(netlist)
    if {"sense_amp", "column_io"} <= usable:
        includes = [*includes, COLUMN]
    if "precharge" in missing:
        raise MeasureError(missing["precharge"])
    for name, reason in missing.items():
        print(f"retention: {name} left out of the column load: {reason}", file=sys.stderr)

    levels = [vblp + offset for offset in LEVEL_OFFSETS]
    flat = flat_names(netlist)
    jobs = {"hold": hold_deck(header, netlist, "hold.dat", flat),
            "read": read_deck(header, netlist, usable, includes, levels, vblp, "read.dat", flat)}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(simulate, directory, name, deck) for name, deck in jobs.items()}
        tables = {name: future.result() for name, future in futures.items()}

    complete("read", tables["read"], READ_STOP)
    margins = read_margins(tables["read"], vdd, LEVEL_COLUMNS)
    for level, margin in zip(levels, margins):
        print(f"retention: stored {level:.3f} V, margin {margin * 1e3:.1f} mV", file=sys.stderr)
    threshold = level_for_margin(levels, margins, MARGIN_V)

    hold = tables["hold"]
    complete("hold", hold, HOLD)
    node_name = f"v({storage_node('xtop', ROW, HOLD_COLUMN, flat)})"
    try:
        elapsed, written = retention_time(hold["time"], hold[node_name], hold["v(wls)"], vdd, threshold)
    except NoCrossing as error:
        print(f"retention: {error}; holding for {LONG_HOLD:g} s", file=sys.stderr)
        hold = simulate(directory, "hold_long", hold_deck(header, netlist, "hold_long.dat", flat, LONG_HOLD))
        complete("hold_long", hold, LONG_HOLD)
        elapsed, written = retention_time(hold["time"], hold[node_name], hold["v(wls)"], vdd, threshold)
    print(f"retention: written {written:.3f} V, 30 mV level {threshold:.3f} V", file=sys.stderr)
    return elapsed * 1e6


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vblp = float(os.environ["SIGNOFF_VBLP"])
    except (KeyError, ValueError) as error:
        sys.exit(f"retention: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_VBLP ({error})")
    try:
        t_ret = measure(directory, header, netlist, vdd, vblp)
    except MeasureError as error:
        sys.exit(f"retention: {error}")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"retention: ngspice cpu {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    print(f"t_ret_us = {t_ret:.4g}")


if __name__ == "__main__":
    main()
