#!/usr/bin/env python3
"""Count wrong words read and DOUT changes across writes and refreshes in a function bench's record."""

import argparse
import bisect
import os
import re
import sys
from pathlib import Path

BITS = 16
UNDECIDED = 0.1
OPERATIONS = {"reset", "idle", "read", "write", "refresh"}


class CheckError(Exception):
    pass


def read_expect(path):
    """(period in seconds, [(cycle, operation, row, word or None)])."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the expect file: {error}") from None
    settings, cycles = {}, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}: '{line.strip()}'"
        if words[0] in ("period_ns", "cycles") and len(words) == 2:
            try:
                settings[words[0]] = float(words[1])
            except ValueError:
                raise CheckError(f"{where}: not a number") from None
            continue
        if len(words) != 4 or not words[0].isdigit() or words[1] not in OPERATIONS:
            raise CheckError(f"{where}: not 'cycle operation row word'")
        if int(words[0]) != len(cycles):
            raise CheckError(f"{where}: cycle {len(cycles)} was due")
        word = None
        if words[3] != "-":
            if not re.fullmatch(r"[0-9a-fA-F]{4}", words[3]):
                raise CheckError(f"{where}: the word is not 4 hex digits")
            word = int(words[3], 16)
        if words[1] == "read" and word is None:
            raise CheckError(f"{where}: a read without its word")
        cycles.append((len(cycles), words[1], words[2], word))
    if "period_ns" not in settings or settings["period_ns"] <= 0:
        raise CheckError(f"{path}: no period_ns")
    if settings.get("cycles") != len(cycles):
        raise CheckError(f"{path}: {len(cycles)} cycles listed, cycles says {settings.get('cycles')}")
    return settings["period_ns"] * 1e-9, cycles


def read_record(path):
    """{name: [values]} of a wrdata file written with wr_vecnames, with or without wr_singlescale."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the record: {error}") from None
    lines = [(number, line) for number, line in enumerate(lines, 1) if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise CheckError(f"{path} is empty")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0][1].split()]
    if not names or names[0] != "time":
        raise CheckError(f"{path}: the first line is not a header starting with 'time' (set wr_vecnames)")
    columns = [[] for _ in names]
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise CheckError(f"{path}:{number}: {len(words)} columns, the header has {len(names)}")
        try:
            for column, word in zip(columns, words):
                column.append(float(word))
        except ValueError:
            raise CheckError(f"{path}:{number}: not a number in '{line.strip()[:80]}'") from None
    if len(columns[0]) < 2:
        raise CheckError(f"{path}: fewer than two time points")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise CheckError(f"{path}: time does not increase")
    record = {}
    for name, column in zip(names, columns):
        record.setdefault(name, column)
    return record


def supply(given):
    """The corner's supply, V: SIGNOFF_VDD, else the value given on the command line."""
    text = os.environ.get("SIGNOFF_VDD") or given
    if text is None:
        raise CheckError("no supply: set SIGNOFF_VDD or give --vdd")
    try:
        vdd = float(text)
    except ValueError:
        raise CheckError(f"supply '{text}' is not a number") from None
    if vdd <= 0:
        raise CheckError(f"supply {vdd} V is not positive")
    return vdd


def value_at(times, values, time):
    index = bisect.bisect_right(times, time)
    if index == 0 or index == len(times):
        raise CheckError(f"the record has no point around {time * 1e9:.3f} ns")
    earlier, later = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)


def rising_edges(times, clock, threshold):
    edges = []
    for index in range(1, len(times)):
        if clock[index - 1] < threshold <= clock[index]:
            fraction = (threshold - clock[index - 1]) / (clock[index] - clock[index - 1])
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def check(record, period, cycles, vdd, guard=50e-12):
    """(errors, [messages]). DOUT of cycle k is taken guard before the rising edge that ends it."""
    needed = ["time", "clk", *(f"dout{bit}" for bit in range(BITS))]
    if missing := [name for name in needed if name not in record]:
        raise CheckError(f"the record has no column {', '.join(missing)}")
    times, half = record["time"], vdd / 2
    edges = rising_edges(times, record["clk"], half)
    if len(edges) >= 2:
        spacing = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[(len(edges) - 1) // 2]
        if abs(spacing - period) > 0.01 * period:
            raise CheckError(f"CLK period {spacing * 1e9:.3f} ns in the record, {period * 1e9:g} ns in the expect file")

    def word(cycle):
        if cycle + 1 >= len(edges):
            raise CheckError(f"the record ends before the end of cycle {cycle} ({len(edges)} CLK edges)")
        time = edges[cycle + 1] - guard
        value = 0
        for bit in range(BITS):
            level = value_at(times, record[f"dout{bit}"], time)
            if abs(level - half) < UNDECIDED * half:
                raise CheckError(f"DOUT[{bit}] is {level:.3f} V at the end of cycle {cycle}, undecided against {half:.3f} V")
            value |= (level > half) << bit
        return value

    errors, messages, read_yet = 0, [], False
    for cycle, operation, row, expected in cycles:
        if operation == "read":
            read_yet, found = True, word(cycle)
            if found != expected:
                errors += 1
                messages.append(f"cycle {cycle}: read of row {row} gave {found:04x}, {expected:04x} expected")
        elif operation in ("write", "refresh") and read_yet:
            before, after = word(cycle - 1), word(cycle)
            if after != before:
                errors += 1
                messages.append(f"cycle {cycle}: DOUT went from {before:04x} to {after:04x} across a {operation}")
    return errors, messages


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, v(clk) and v(dout15) to v(dout0)")
    parser.add_argument("expect", type=Path, help="expect file from scripts/stimulus.py")
    parser.add_argument("--vdd", type=float, help="supply, V, when SIGNOFF_VDD is not set")
    options = parser.parse_args(argv)
    try:
        vdd = supply(options.vdd)
        period, cycles = read_expect(options.expect)
        errors, messages = check(read_record(options.record), period, cycles, vdd)
    except CheckError as error:
        print(f"function_check: {error}", file=sys.stderr)
        return 1
    for message in messages:
        print(message)
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
