#!/usr/bin/env python3
"""Idle supply current of the idle bench, 1 us after the read's cycle ends, and VBLP's sink and source current over
that read's cycle."""

import argparse
import sys

from cycle_energy import IDLE_AFTER, IDLE_SPAN, idle_current, supplies
from function_check import CheckError, read_record, rising_edges

CYCLE = 10e-9


def go_rise(record):
    if missing := [name for name in ("time", "go", "vdd") if name not in record]:
        raise CheckError(f"the record has no column {', '.join(missing)}")
    supply = max(record["vdd"])
    edges = rising_edges(record["time"], record["go"], supply / 2)
    if len(edges) != 1:
        raise CheckError(f"go rises {len(edges)} times in the record, not once")
    return edges[0]


def measure(record):
    return idle_current(record, supplies(record), go_rise(record) + CYCLE)


def clipped(times, values, start, stop):
    """Points of a piecewise-linear wave from start to stop, the ends interpolated."""
    if not times[0] <= start < stop <= times[-1]:
        raise CheckError(f"the record runs from {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns and does not cover "
                         f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    points = []
    for index in range(1, len(times)):
        earlier, later = times[index - 1], times[index]
        if later <= start or earlier >= stop:
            continue
        for time in (max(earlier, start), min(later, stop)):
            value = values[index - 1] + (values[index] - values[index - 1]) * (time - earlier) / (later - earlier)
            if not points or time > points[-1][0]:
                points.append((time, value))
    return points


def positive_charge(points):
    """Integral of max(value, 0), exact on each linear piece."""
    total = 0.0
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if v0 >= 0 and v1 >= 0:
            total += (v0 + v1) / 2 * (t1 - t0)
        elif v0 > 0 or v1 > 0:
            high = max(v0, v1)
            total += high / 2 * (t1 - t0) * high / (abs(v0) + abs(v1))
    return total


def vblp_currents(record):
    """(mean sink, mean source, peak sink, peak source) of VBLP in amperes over the read's cycle, CYCLE from go's rise.
    ngspice gives i(vblp) positive into the source's + terminal, that is where VBLP sinks."""
    start = go_rise(record)
    stop = start + CYCLE
    into = clipped(record["time"], record[supplies(record)["vblp"]], start, stop)
    out_of = [(time, -amps) for time, amps in into]
    return (positive_charge(into) / CYCLE, positive_charge(out_of) / CYCLE,
            max(0.0, *(amps for _, amps in into)), max(0.0, *(amps for _, amps in out_of)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata record with time, go, vdd and each supply's current")
    options = parser.parse_args(argv)
    try:
        record = read_record(options.record)
        current = measure(record)
        sink, source, peak_sink, peak_source = vblp_currents(record)
    except CheckError as error:
        sys.exit(f"idle_current: {error}")
    print(f"idle_ua = {current * 1e6:.4f}")
    print(f"vblp_sink_ua = {sink * 1e6:.4f}")
    print(f"vblp_source_ua = {source * 1e6:.4f}")
    print(f"vblp_peak_sink_ua = {peak_sink * 1e6:.2f}")
    print(f"vblp_peak_source_ua = {peak_source * 1e6:.2f}")


if __name__ == "__main__":
    main()
