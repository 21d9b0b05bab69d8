#!/usr/bin/env python3
"""Supply energy of an energy bench's refresh steps and of a read cycle, from CLK rise to CLK rise."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from function_check import CheckError, read_expect, read_record, rising_edges

# ngspice gives a source's current positive into its + terminal, so a supply that delivers reads negative
IDLE_AFTER = 1e-6
IDLE_SPAN = 100e-9
ROWS = 16
BITS = 16
LOAD_SOURCE = re.compile(r"vdout_load(\d+)")


def source_name(column):
    """The source behind a current column (i(vname) or vname#branch), else None."""
    if column.startswith("i(") and column.endswith(")"):
        return column[2:-1]
    if column.endswith("#branch"):
        return column[:-len("#branch")]
    return None


def supplies(record):
    """{source: current column}: VBLP and one or more VDD sources, one for each block the bench feeds apart."""
    found = {source_name(name): name for name in record if source_name(name)}
    if "vblp" not in found:
        raise CheckError("the record has no column i(vblp)")
    if len(found) < 2:
        raise CheckError("the record has no VDD source current such as i(vdd)")
    return found


def window(times, values, start, stop):
    """Points of a piecewise-linear wave from start to stop, the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise CheckError(f"the record does not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")

    def at(time):
        for index in range(1, len(times)):
            if times[index] >= time:
                fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
                return values[index - 1] + fraction * (values[index] - values[index - 1])
        return values[-1]

    inside = [(time, value) for time, value in zip(times, values) if start < time < stop]
    return [(start, at(start)), *inside, (stop, at(stop))]


def integral(points, positive_only=False):
    """Trapezoidal integral; with positive_only, of max(value, 0) taken exactly on each linear piece."""
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if not positive_only or (v0 >= 0 and v1 >= 0):
            total += (v0 + v1) / 2 * (t1 - t0)
        elif v0 > 0 or v1 > 0:
            high = max(v0, v1)
            total += high / 2 * (t1 - t0) * high / (abs(v0) + abs(v1))
    return total


def cycle_energy(record, sources, start, stop):
    """({VDD source: energy}, VBLP energy sourced, VBLP energy sunk) in joules; VBLP counts at VDD, as a regulator from VDD."""
    times, vdd = record["time"], record["vdd"]
    parts = {}
    for source, name in sources.items():
        if source == "vblp":
            continue
        delivered = [-volts * amps for volts, amps in zip(vdd, record[name])]
        parts[source] = integral(window(times, delivered, start, stop))
    sourced = [-volts * amps for volts, amps in zip(vdd, record[sources["vblp"]])]
    sunk = [volts * amps for volts, amps in zip(vdd, record[sources["vblp"]])]
    return (parts, integral(window(times, sourced, start, stop), positive_only=True),
            integral(window(times, sunk, start, stop), positive_only=True))


def idle_current(record, sources, start):
    """Mean current drawn from every supply over IDLE_SPAN, IDLE_AFTER after start; VBLP counts only where it sources."""
    stop = start + IDLE_AFTER + IDLE_SPAN
    if record["time"][-1] < stop:
        raise CheckError(f"the record ends at {record['time'][-1] * 1e9:.1f} ns, before the idle window ends at "
                         f"{stop * 1e9:.1f} ns")
    total = 0.0
    for source, name in sources.items():
        points = window(record["time"], [-amps for amps in record[name]], stop - IDLE_SPAN, stop)
        total += integral(points, positive_only=source == "vblp")
    return total / IDLE_SPAN


@dataclass
class Measured:
    cycle: int
    row: int
    previous: int
    parts: dict
    sourced: float
    sunk: float
    load: float = 0.0

    @property
    def total(self):
        return sum(self.parts.values()) + self.sourced

    @property
    def flips(self):
        return bin(self.row ^ self.previous).count("1")


def load_columns(record):
    """{bit: current column} of the sources in series with the DOUT pin loads, vdout_load0 to vdout_load15."""
    found = {}
    for name in record:
        match = LOAD_SOURCE.fullmatch(source_name(name) or "")
        if match and int(match.group(1)) < BITS:
            found[int(match.group(1))] = name
    if missing := [bit for bit in range(BITS) if bit not in found]:
        raise CheckError(f"the record has no DOUT load current i(vdout_loadN) for bit {', '.join(map(str, missing))}")
    return found


def refresh_row(row, cycle):
    if not row.isdigit() or int(row) >= ROWS:
        raise CheckError(f"cycle {cycle}: refresh row '{row}' is not a row of 0 to {ROWS - 1}")
    return int(row)


def refresh_steps(cycles):
    """[(cycle, row, previous row)] of the refresh counter's 16 steps, each a refresh right after a refresh."""
    steps = {}
    for (_, earlier, previous, _), (cycle, operation, row, _) in zip(cycles, cycles[1:]):
        if earlier == operation == "refresh":
            previous, row = refresh_row(previous, cycle - 1), refresh_row(row, cycle)
            if row != (previous + 1) % ROWS:
                raise CheckError(f"cycle {cycle}: a refresh of row {row} follows row {previous}, not a counter step")
            steps[row] = (cycle, row, previous)
    if missing := [row for row in range(ROWS) if row not in steps]:
        raise CheckError(f"the expect file has {len(steps)} of the refresh counter's {ROWS} steps, none into row "
                         f"{', '.join(map(str, missing))}")
    return sorted(steps.values())


def turning_read(cycles):
    """(cycle, row, previous row) of the last read whose word is the complement of the read before it."""
    reads = [(cycle, row, word) for cycle, operation, row, word in cycles if operation == "read"]
    turning = [(cycle, row, previous) for (_, previous, before), (cycle, row, word) in zip(reads, reads[1:])
               if before ^ word == 0xFFFF]
    if not turning:
        raise CheckError("the expect file has no read that turns DOUT over on all 16 bits")
    return turning[-1]


def energies(record, period, cycles, idle=False):
    """{'steps': [Measured], 'costliest': Measured, 'read': Measured, 'idle': amperes with idle}."""
    if missing := [name for name in ("time", "clk", "vdd") if name not in record]:
        raise CheckError(f"the record has no column {', '.join(missing)}")
    levels = record["vdd"]
    supply = sum(levels) / len(levels)
    if supply <= 0 or max(levels) - min(levels) > 0.01 * supply:
        raise CheckError(f"v(vdd) is not a steady positive supply ({min(levels):.3f} to {max(levels):.3f} V)")
    edges = rising_edges(record["time"], record["clk"], supply / 2)
    if len(edges) >= 2:
        spacing = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[(len(edges) - 1) // 2]
        if abs(spacing - period) > 0.01 * period:
            raise CheckError(f"CLK period {spacing * 1e9:.3f} ns in the record, {period * 1e9:g} ns in the expect file")

    loads = load_columns(record)
    sources = supplies({name: column for name, column in record.items() if name not in loads.values()})
    steps = refresh_steps(cycles)
    read = turning_read(cycles)

    def measure(cycle, row, previous):
        if cycle + 1 >= len(edges):
            raise CheckError(f"the record ends before the end of cycle {cycle} ({len(edges)} CLK edges)")
        parts, sourced, sunk = cycle_energy(record, sources, edges[cycle], edges[cycle + 1])
        if sum(parts.values()) <= 0:
            raise CheckError(f"VDD takes back {-sum(parts.values()) * 1e12:.3f} pJ in cycle {cycle}: check the sign of i(vdd)")
        return Measured(cycle, row, previous, parts, sourced, sunk)

    found = {"steps": [measure(*step) for step in steps]}

    # rows 7 to 8 and 15 to 0 both flip every address bit, so the dearer of the steps with the most flips is taken
    most = max(step.flips for step in found["steps"])
    found["costliest"] = max((step for step in found["steps"] if step.flips == most), key=lambda step: step.total)

    # e_read_noload_pj is e_read_pj less VDD times the charge delivered into the DOUT pin loads in the cycle. A
    # falling pin gives its charge to ground, not back to VDD, so each pin's current counts only where positive.
    cycle, row, previous = read
    found["read"] = measure(cycle, int(row), int(previous))
    start, stop = edges[cycle], edges[cycle + 1]
    for name in loads.values():
        delivered = [volts * amps for volts, amps in zip(record["vdd"], record[name])]
        found["read"].load += integral(window(record["time"], delivered, start, stop), positive_only=True)

    last = max(cycle for cycle, operation, row, word in cycles if operation in ("read", "write", "refresh"))
    if last + 1 >= len(edges):
        raise CheckError(f"the record ends before the end of cycle {last}")
    if idle:
        found["idle"] = idle_current(record, sources, edges[last + 1])
    return found


def split_text(measured):
    parts = ", ".join(f"{source} {energy * 1e12:.4f} pJ" for source, energy in measured.parts.items())
    return f"{parts}, VBLP sourced {measured.sourced * 1e12:.4f} pJ, sunk {measured.sunk * 1e12:.4f} pJ (not credited)"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, v(clk), v(vdd), the supplies' currents and "
                                                  "the DOUT loads' currents i(vdout_load0) to i(vdout_load15)")
    parser.add_argument("expect", type=Path, help="expect file from scripts/stimulus.py")
    parser.add_argument("--idle", action="store_true", help=f"also the idle current, {IDLE_AFTER * 1e6:g} us after the last operation")
    options = parser.parse_args(argv)
    try:
        period, cycles = read_expect(options.expect)
        found = energies(read_record(options.record), period, cycles, options.idle)
    except CheckError as error:
        print(f"cycle_energy: {error}", file=sys.stderr)
        return 1

    for step in found["steps"]:
        flips = "1 address bit flips" if step.flips == 1 else f"{step.flips} address bits flip"
        print(f"refresh of row {step.row} after row {step.previous}, cycle {step.cycle}, {flips}: {step.total * 1e12:.4f} pJ")
    costliest, read = found["costliest"], found["read"]
    print(f"costliest refresh: row {costliest.row} after row {costliest.previous}, cycle {costliest.cycle}:"
          f" {split_text(costliest)}")
    print(f"read of row {read.row} after row {read.previous}, cycle {read.cycle}: {split_text(read)},"
          f" DOUT pin loads {read.load * 1e12:.4f} pJ")

    if len(costliest.parts) > 1:
        for source, energy in costliest.parts.items():
            print(f"e_{source.removeprefix('v')}_pj = {energy * 1e12:.4f}")
        print(f"e_vblp_pj = {costliest.sourced * 1e12:.4f}")
    print(f"e_cycle_pj = {costliest.total * 1e12:.4f}")
    mean = sum(step.total for step in found["steps"]) / len(found["steps"])
    print(f"e_refresh_mean_pj = {mean * 1e12:.4f}")
    print(f"e_read_pj = {read.total * 1e12:.4f}")
    print(f"e_read_noload_pj = {(read.total - read.load) * 1e12:.4f}")
    if options.idle:
        print(f"idle_ua = {found['idle'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
