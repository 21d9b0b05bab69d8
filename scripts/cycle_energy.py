#!/usr/bin/env python3
"""Supply energy of an energy bench's last refresh cycle and last read cycle, from CLK rise to CLK rise."""

import argparse
import sys
from pathlib import Path

from function_check import CheckError, read_expect, read_record, rising_edges

# ngspice gives a source's current positive into its + terminal, so a supply that delivers reads negative
SOURCE_COLUMNS = {"vdd": ("i(vdd)", "vdd#branch"), "vblp": ("i(vblp)", "vblp#branch")}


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


def column(record, source):
    for name in SOURCE_COLUMNS[source]:
        if name in record:
            return record[name]
    raise CheckError(f"the record has no column {SOURCE_COLUMNS[source][0]}")


def cycle_energy(record, start, stop):
    """(VDD energy, VBLP energy sourced, VBLP energy sunk) in joules; VBLP counts at VDD, as a regulator from VDD."""
    times, vdd = record["time"], record["vdd"]
    vdd_current, vblp_current = column(record, "vdd"), column(record, "vblp")
    delivered = [-volts * amps for volts, amps in zip(vdd, vdd_current)]
    sourced = [-volts * amps for volts, amps in zip(vdd, vblp_current)]
    sunk = [volts * amps for volts, amps in zip(vdd, vblp_current)]
    return (integral(window(times, delivered, start, stop)),
            integral(window(times, sourced, start, stop), positive_only=True),
            integral(window(times, sunk, start, stop), positive_only=True))


def energies(record, period, cycles):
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

    found = {}
    for kind in ("refresh", "read"):
        chosen = [(cycle, row) for cycle, operation, row, word in cycles if operation == kind]
        if not chosen:
            raise CheckError(f"the expect file has no {kind} cycle")
        cycle, row = chosen[-1]
        if cycle + 1 >= len(edges):
            raise CheckError(f"the record ends before the end of cycle {cycle} ({len(edges)} CLK edges)")
        parts = cycle_energy(record, edges[cycle], edges[cycle + 1])
        if parts[0] <= 0:
            raise CheckError(f"VDD takes back {-parts[0] * 1e12:.3f} pJ in cycle {cycle}: check the sign of i(vdd)")
        found[kind] = (cycle, row, *parts)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, v(clk), v(vdd), i(vdd) and i(vblp)")
    parser.add_argument("expect", type=Path, help="expect file from scripts/stimulus.py")
    options = parser.parse_args(argv)
    try:
        period, cycles = read_expect(options.expect)
        found = energies(read_record(options.record), period, cycles)
    except CheckError as error:
        print(f"cycle_energy: {error}", file=sys.stderr)
        return 1
    for kind, (cycle, row, vdd, sourced, sunk) in found.items():
        print(f"{kind} of row {row}, cycle {cycle}: VDD {vdd * 1e12:.4f} pJ, VBLP sourced {sourced * 1e12:.4f} pJ,"
              f" sunk {sunk * 1e12:.4f} pJ (not credited)")
    refresh, read = found["refresh"], found["read"]
    print(f"e_cycle_pj = {(refresh[2] + refresh[3]) * 1e12:.4f}")
    print(f"e_read_pj = {(read[2] + read[3]) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
