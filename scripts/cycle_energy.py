#!/usr/bin/env python3
"""Supply energy of an energy bench's last refresh cycle and last read cycle, from CLK rise to CLK rise."""

import argparse
import sys
from pathlib import Path

from function_check import CheckError, read_expect, read_record, rising_edges

# ngspice gives a source's current positive into its + terminal, so a supply that delivers reads negative
IDLE_AFTER = 1e-6
IDLE_SPAN = 100e-9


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


def energies(record, period, cycles, idle=False):
    """{'refresh' or 'read': (cycle, row, vdd, vblp sourced, vblp sunk)} of the last cycle of each kind."""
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

    sources = supplies(record)
    found = {}
    for kind in ("refresh", "read"):
        chosen = [(cycle, row) for cycle, operation, row, word in cycles if operation == kind]
        if not chosen:
            raise CheckError(f"the expect file has no {kind} cycle")
        cycle, row = chosen[-1]
        if cycle + 1 >= len(edges):
            raise CheckError(f"the record ends before the end of cycle {cycle} ({len(edges)} CLK edges)")
        parts = cycle_energy(record, sources, edges[cycle], edges[cycle + 1])
        if sum(parts[0].values()) <= 0:
            raise CheckError(f"VDD takes back {-sum(parts[0].values()) * 1e12:.3f} pJ in cycle {cycle}: check the sign of i(vdd)")
        found[kind] = (cycle, row, *parts)
    last = max(cycle for cycle, operation, row, word in cycles if operation in ("read", "write", "refresh"))
    if last + 1 >= len(edges):
        raise CheckError(f"the record ends before the end of cycle {last}")
    if idle:
        found["idle"] = idle_current(record, sources, edges[last + 1])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, v(clk), v(vdd) and the supplies' currents")
    parser.add_argument("expect", type=Path, help="expect file from scripts/stimulus.py")
    parser.add_argument("--idle", action="store_true", help=f"also the idle current, {IDLE_AFTER * 1e6:g} us after the last operation")
    options = parser.parse_args(argv)
    try:
        period, cycles = read_expect(options.expect)
        found = energies(read_record(options.record), period, cycles, options.idle)
    except CheckError as error:
        print(f"cycle_energy: {error}", file=sys.stderr)
        return 1
    for kind in ("refresh", "read"):
        cycle, row, parts, sourced, sunk = found[kind]
        split = ", ".join(f"{source} {energy * 1e12:.4f} pJ" for source, energy in parts.items())
        print(f"{kind} of row {row}, cycle {cycle}: {split}, VBLP sourced {sourced * 1e12:.4f} pJ,"
              f" sunk {sunk * 1e12:.4f} pJ (not credited)")
    cycle, row, parts, sourced, sunk = found["refresh"]
    if len(parts) > 1:
        for source, energy in parts.items():
            print(f"e_{source.removeprefix('v')}_pj = {energy * 1e12:.4f}")
        print(f"e_vblp_pj = {sourced * 1e12:.4f}")
    print(f"e_cycle_pj = {(sum(parts.values()) + sourced) * 1e12:.4f}")
    cycle, row, parts, sourced, sunk = found["read"]
    print(f"e_read_pj = {(sum(parts.values()) + sourced) * 1e12:.4f}")
    if options.idle:
        print(f"idle_ua = {found['idle'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
