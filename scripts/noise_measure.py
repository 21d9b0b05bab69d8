#!/usr/bin/env python3
"""Coupled noise on the victim's differential: an aggressed read less a reference read, aligned by word-line rise."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from function_check import CheckError, read_record, supply, value_at  # noqa: E402


def crossings(times, values, threshold, rising):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def pulse(times, values, threshold, name):
    """(rise, fall) of the last pulse of a word line: a write of the same row comes earlier in the record."""
    rises = crossings(times, values, threshold, rising=True)
    if not rises:
        raise CheckError(f"{name} never rises through {threshold:.3f} V")
    falls = [time for time in crossings(times, values, threshold, rising=False) if time > rises[-1]]
    if not falls:
        raise CheckError(f"{name} rises at {rises[-1] * 1e9:.3f} ns and does not fall before the record ends")
    return rises[-1], falls[0]


def noise(record, reference, aggressed, positive, negative, vdd):
    """Largest |change of the aggressed read's differential less the reference read's|, V, over the shorter window."""
    for name in ("time", reference, aggressed, positive, negative):
        if name not in record:
            raise CheckError(f"the record has no column {name}")
    times = record["time"]
    split = [plus - minus for plus, minus in zip(record[positive], record[negative])]
    windows = [pulse(times, record[name], vdd / 2, name) for name in (reference, aggressed)]
    length = min(fall - rise for rise, fall in windows)
    offsets = sorted({time - rise for rise, _ in windows for time in times if rise <= time <= rise + length} | {0.0, length})

    def change(rise, offset):
        return value_at(times, split, rise + offset) - value_at(times, split, rise)

    (reference_rise, _), (aggressed_rise, _) = windows
    return max(abs(change(aggressed_rise, offset) - change(reference_rise, offset)) for offset in offsets)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, the word lines and the victim's bit lines")
    parser.add_argument("--pair", nargs=3, action="append", required=True, metavar=("NAME", "REFERENCE", "AGGRESSED"),
                        help="figure name and the word lines of the reference and the aggressed read")
    parser.add_argument("--positive", default="xarr.bt7")
    parser.add_argument("--negative", default="xarr.bb7")
    parser.add_argument("--vdd", type=float, help="supply, V, when SIGNOFF_VDD is not set")
    options = parser.parse_args(argv)
    try:
        vdd = supply(options.vdd)
        record = read_record(options.record)
        figures = {name: 1000 * noise(record, reference.lower(), aggressed.lower(), options.positive.lower(),
                                      options.negative.lower(), vdd)
                   for name, reference, aggressed in options.pair}
    except CheckError as error:
        print(f"noise_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name}_mv = {value:.3f}")
    print(f"noise_mv = {max(figures.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
