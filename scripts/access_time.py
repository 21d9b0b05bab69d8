#!/usr/bin/env python3
"""Read access time of an access bench's record: CLK rise to the last 50% crossing of the slowest DOUT bit."""

import argparse
import sys
from pathlib import Path

from function_check import CheckError, read_expect, read_record, rising_edges, value_at

BITS = 16


def crossings(times, values, threshold, start, stop, rising):
    """Times in (start, stop) at which values cross threshold upwards (rising) or downwards."""
    found = []
    for index in range(1, len(times)):
        earlier, later = values[index - 1], values[index]
        crossed = earlier < threshold <= later if rising else earlier > threshold >= later
        if not crossed:
            continue
        time = times[index - 1] + (threshold - earlier) / (later - earlier) * (times[index] - times[index - 1])
        if start < time < stop:
            found.append(time)
    return found


def supply(record):
    levels = record["vdd"]
    vdd = sum(levels) / len(levels)
    if vdd <= 0 or max(levels) - min(levels) > 0.01 * vdd:
        raise CheckError(f"v(vdd) is not a steady positive supply ({min(levels):.3f} to {max(levels):.3f} V)")
    return vdd


def access_times(record, period, cycles):
    """{'rise' or 'fall': (seconds, cycle, row, bit)} of the slowest DOUT bit over the reads that change it."""
    needed = ["time", "clk", "vdd", *(f"dout{bit}" for bit in range(BITS))]
    if missing := [name for name in needed if name not in record]:
        raise CheckError(f"the record has no column {', '.join(missing)}")
    times, half = record["time"], supply(record) / 2
    edges = rising_edges(times, record["clk"], half)
    if len(edges) >= 2:
        spacing = sorted(later - earlier for earlier, later in zip(edges, edges[1:]))[(len(edges) - 1) // 2]
        if abs(spacing - period) > 0.01 * period:
            raise CheckError(f"CLK period {spacing * 1e9:.3f} ns in the record, {period * 1e9:g} ns in the expect file")

    worst, held = {}, None
    for cycle, operation, row, word in cycles:
        if operation != "read":
            continue
        if cycle + 1 >= len(edges):
            raise CheckError(f"the record ends before the end of cycle {cycle} ({len(edges)} CLK edges)")
        start, stop = edges[cycle], edges[cycle + 1]
        changed = [] if held is None else [bit for bit in range(BITS) if (held ^ word) >> bit & 1]
        for bit in changed:
            rising = bool(word >> bit & 1)
            direction = "rise" if rising else "fall"
            dout = record[f"dout{bit}"]
            found = crossings(times, dout, half, start, stop, rising)
            if not found:
                raise CheckError(f"DOUT[{bit}] does not {direction} in cycle {cycle} (read of row {row})")
            if (value_at(times, dout, stop) > half) != rising:
                raise CheckError(f"DOUT[{bit}] does not stay at its new level until the end of cycle {cycle}")
            delay = found[-1] - start
            if direction not in worst or delay > worst[direction][0]:
                worst[direction] = (delay, cycle, row, bit)
        held = word

    if missing := [direction for direction in ("rise", "fall") if direction not in worst]:
        raise CheckError(f"no read in the expect file makes DOUT {' or '.join(missing)}")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, v(clk), v(vdd) and v(dout15) to v(dout0)")
    parser.add_argument("expect", type=Path, help="expect file from scripts/stimulus.py")
    options = parser.parse_args(argv)
    try:
        period, cycles = read_expect(options.expect)
        worst = access_times(read_record(options.record), period, cycles)
    except CheckError as error:
        print(f"access_time: {error}", file=sys.stderr)
        return 1
    for direction, (delay, cycle, row, bit) in worst.items():
        print(f"slowest {direction}: DOUT[{bit}], cycle {cycle}, read of row {row}")
    print(f"t_rise_ns = {worst['rise'][0] * 1e9:.4f}")
    print(f"t_fall_ns = {worst['fall'][0] * 1e9:.4f}")
    print(f"t_access_ns = {max(worst['rise'][0], worst['fall'][0]) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
