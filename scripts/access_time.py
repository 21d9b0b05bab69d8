#!/usr/bin/env python3
"""Read access time of an access bench's record, CLK to the slowest DOUT bit's last 50% crossing, by mat and data."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from access_path import CORE, INSIDE, SEGMENTS, crossings, launch, read_path, word_line
from function_check import CheckError, read_expect, read_record, rising_edges, value_at

BITS = 16
ROWS = 16
CASES = {"top1": "top mat, physical 1", "top0": "top mat, physical 0",
         "bottom1": "bottom mat, physical 1", "bottom0": "bottom mat, physical 0"}
EDGES = {"rise": "rising", "fall": "falling"}


@dataclass(frozen=True)
class Crossing:
    delay: float
    cycle: int
    row: int
    bit: int
    go: str
    clock: float
    stop: float


def case_of(row, level):
    """The mat-and-data case of a DOUT level read from row. The bottom mat stores data inverted."""
    bottom = row >= ROWS // 2
    return f"{'bottom' if bottom else 'top'}{level ^ bottom}"


def supply(record):
    levels = record["vdd"]
    vdd = sum(levels) / len(levels)
    if vdd <= 0 or max(levels) - min(levels) > 0.01 * vdd:
        raise CheckError(f"v(vdd) is not a steady positive supply ({min(levels):.3f} to {max(levels):.3f} V)")
    return vdd


def read_row(cycle, row):
    try:
        number = int(row)
    except ValueError:
        raise CheckError(f"cycle {cycle}: row '{row}' is not a number") from None
    if not 0 <= number < ROWS:
        raise CheckError(f"cycle {cycle}: row {number} is not in the array")
    return number


def access_times(record, period, cycles):
    """({rise, fall: Crossing}, {(case, go edge): Crossing}) of the slowest DOUT bit over the reads that change it."""
    needed = ["time", "clk", "vdd", *(f"dout{bit}" for bit in range(BITS))]
    if missing := [name for name in needed if name not in record]:
        raise CheckError(f"the record has no column {', '.join(missing)}")
    times, half = record["time"], supply(record) / 2
    edges = rising_edges(times, record["clk"], half)
    if len(edges) >= 2:
        spacing = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[(len(edges) - 1) // 2]
        if abs(spacing - period) > 0.01 * period:
            raise CheckError(f"CLK period {spacing * 1e9:.3f} ns in the record, {period * 1e9:g} ns in the expect file")

    by_direction, by_case = {}, {}
    timed = {}
    held = None
    for cycle, operation, row, word in cycles:
        if operation != "read":
            continue
        row = read_row(cycle, row)
        if cycle + 1 >= len(edges):
            raise CheckError(f"the record ends before the end of cycle {cycle} ({len(edges)} CLK edges)")
        start, stop = edges[cycle], edges[cycle + 1]
        changed = [] if held is None else [bit for bit in range(BITS) if (held ^ word) >> bit & 1]
        go = launch(record, half, start, stop)[1] if changed else None
        for bit in changed:
            level = word >> bit & 1
            direction = "rise" if level else "fall"
            dout = record[f"dout{bit}"]
            found = crossings(times, dout, half, start, stop, bool(level))
            if not found:
                raise CheckError(f"DOUT[{bit}] does not {direction} in cycle {cycle} (read of row {row})")
            if (value_at(times, dout, stop) > half) != bool(level):
                raise CheckError(f"DOUT[{bit}] does not stay at its new level until the end of cycle {cycle}")
            crossing = Crossing(found[-1] - start, cycle, row, bit, go, start, stop)
            key = (case_of(row, level), go)
            timed.setdefault(key, set()).add(bit)
            for worst, name in ((by_direction, direction), (by_case, key)):
                if name not in worst or crossing.delay > worst[name].delay:
                    worst[name] = crossing
        held = word

    # every case on every edge of go that launches a timed read
    if never := [f"{case} ({CASES[case]})" for case in CASES if not any(key[0] == case for key in timed)]:
        raise CheckError(f"no read in the expect file turns DOUT over on {', '.join(never)}")
    for case in CASES:
        for go in [go for go in EDGES if any(key[1] == go for key in timed)]:
            bits = timed.get((case, go), set())
            where = f"{case} ({CASES[case]}) after a {EDGES[go]} edge of go"
            if not bits:
                raise CheckError(f"no read in the expect file times {where}")
            if untimed := sorted(set(range(BITS)) - bits):
                raise CheckError(f"no read in the expect file times {where} on DOUT {', '.join(map(str, untimed))}")
    return by_direction, by_case


def paths(record, by_case):
    """{key: {segment: seconds}} of the slowest read of each case and edge of go."""
    half = supply(record) / 2
    return {key: read_path(record, half, found.clock, found.stop, found.row, found.clock + found.delay, found.bit)
            for key, found in by_case.items()}


def path_table(by_case, path):
    names = SEGMENTS[:5] + INSIDE + SEGMENTS[5:]
    lines = ["read path, ns".ljust(44) + "".join(f"{label:>15}" for _, label in names) + f"{'sum':>9}"]
    for key in sorted(by_case, key=lambda key: (list(CASES).index(key[0]), list(EDGES).index(key[1]))):
        found = by_case[key]
        where = f"{key[0]}, go {key[1]}, cycle {found.cycle}, row {found.row}, DOUT[{found.bit}]"
        total = sum(path[key][name] for name, _ in SEGMENTS)
        lines.append(where.ljust(44) + "".join(f"{path[key][name] * 1e9:15.4f}" for name, _ in names)
                     + f"{total * 1e9:9.4f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file of the access bench")
    parser.add_argument("expect", type=Path, help="expect file from scripts/stimulus.py")
    options = parser.parse_args(argv)
    try:
        period, cycles = read_expect(options.expect)
        record = read_record(options.record)
        by_direction, by_case = access_times(record, period, cycles)
        path = paths(record, by_case)
    except CheckError as error:
        print(f"access_time: {error}", file=sys.stderr)
        return 1

    for direction, found in by_direction.items():
        print(f"slowest {direction}: DOUT[{found.bit}], cycle {found.cycle}, read of row {found.row}")
    print(f"t_rise_ns = {by_direction['rise'].delay * 1e9:.4f}")
    print(f"t_fall_ns = {by_direction['fall'].delay * 1e9:.4f}")
    for case in CASES:
        print(f"t_{case}_ns = {max(found.delay for key, found in by_case.items() if key[0] == case) * 1e9:.4f}")
    slowest = max(by_case, key=lambda key: by_case[key].delay)
    found = by_case[slowest]
    print(f"slowest case: {slowest[0]} ({CASES[slowest[0]]}), cycle {found.cycle}, read of row {found.row}"
          f" on {word_line(found.row).removeprefix(CORE)} after a {EDGES[found.go]} edge of go, DOUT[{found.bit}]")
    print(f"t_access_ns = {found.delay * 1e9:.4f}")

    for line in path_table(by_case, path):
        print(line)
    for name, _ in SEGMENTS + INSIDE:
        print(f"path_{name}_ns = {path[slowest][name] * 1e9:.4f}")
    print(f"path_sum_ns = {sum(path[slowest][name] for name, _ in SEGMENTS) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
