#!/usr/bin/env python3
"""Coupled noise on the victim's differential: an aggressed read less a reference read, aligned by word-line rise."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from function_check import CheckError, read_record, supply, value_at  # noqa: E402


WINDOW_END = 0.9


def crossings(times, values, threshold, rising):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def pulse(times, values, threshold, name, start=None, stop=None, end=None):
    """(rise, fall) of the last pulse of a word line that rises between start and stop, by default anywhere in the
    record: a write of the same row comes earlier in the record. The rise is taken at threshold, the fall where the
    line first drops below end (threshold if not given)."""
    rises = [time for time in crossings(times, values, threshold, rising=True)
             if (start is None or time >= start) and (stop is None or time < stop)]
    if not rises:
        where = "" if start is None and stop is None else f" between {(start or 0) * 1e9:.3f} and {(stop or times[-1]) * 1e9:.3f} ns"
        raise CheckError(f"{name} never rises through {threshold:.3f} V{where}")
    level = threshold if end is None else end
    falls = [time for time in crossings(times, values, level, rising=False) if time > rises[-1]]
    if not falls:
        raise CheckError(f"{name} rises at {rises[-1] * 1e9:.3f} ns and does not fall below {level:.3f} V before the record ends")
    return rises[-1], falls[0]


def coupled(times, split, reference, aggressed):
    """Largest |change of split in the aggressed window less that in the reference window|, each window a (rise,
    fall) pair; both changes are taken from their own rise, over the shorter window."""
    length = min(fall - rise for rise, fall in (reference, aggressed))
    offsets = sorted({time - rise for rise, _ in (reference, aggressed) for time in times if rise <= time <= rise + length}
                     | {0.0, length})

    def change(rise, offset):
        return value_at(times, split, rise + offset) - value_at(times, split, rise)

    return max(abs(change(aggressed[0], offset) - change(reference[0], offset)) for offset in offsets)


def columns(record, *names):
    for name in names:
        if name not in record:
            raise CheckError(f"the record has no column {name}")


def noise(record, reference, aggressed, positive, negative, vdd):
    """Largest |change of the aggressed read's differential less the reference read's|, V, over the shorter window."""
    columns(record, "time", reference, aggressed, positive, negative)
    times = record["time"]
    split = [plus - minus for plus, minus in zip(record[positive], record[negative])]
    # the window closes where the earlier word line starts to fall: the two reads' falls differ by some tens of
    # picoseconds, and the fall's feedthrough would read as noise in one of them only
    windows = [pulse(times, record[name], vdd / 2, name, end=WINDOW_END * vdd) for name in (reference, aggressed)]
    return coupled(times, split, *windows)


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
