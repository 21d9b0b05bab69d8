#!/usr/bin/env python3
"""Coupled noise on the victim's differential: its change less a reference column's change in the same held read.
Also the charge sharing of a stored 1 on the held victim."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from function_check import CheckError, read_record, value_at  # noqa: E402

DATA = (1, 0)
ROLES = ("signal", "held")
WINDOW_END = 0.9
# the settled split is read as the word line leaves 98 % of the supply, above its ringing and ahead of the feedthrough
# of its fall
SETTLE_START = 0.98
SETTLE_SPAN = 1e-9
CURVE = [step * 1e-10 for step in range(3, 16)]


def read_reads(path):
    """(period in seconds, {(data, role): (CLK edge in seconds, row)}) of a reads file from scripts/core_stimulus.py."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CheckError(f"cannot read the reads file: {error}") from None
    period, reads = None, {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}:{number}: '{line.strip()}'"
        try:
            if words[0] == "period_ns" and len(words) == 2:
                period = float(words[1]) * 1e-9
                continue
            if len(words) != 4:
                raise ValueError
            edge, row, data, role = float(words[0]) * 1e-9, int(words[1]), int(words[2]), words[3]
        except ValueError:
            raise CheckError(f"{where}: not 'edge_ns row data role'") from None
        if data not in DATA or role not in ROLES:
            raise CheckError(f"{where}: data is 1 or 0 and role one of {', '.join(ROLES)}")
        if (data, role) in reads:
            raise CheckError(f"{where}: a second {role} read of a stored {data}")
        reads[data, role] = (edge, row)
    if not period or period <= 0:
        raise CheckError(f"{path}: no period_ns")
    if missing := [f"{role} read of a stored {data}" for data in DATA for role in ROLES if (data, role) not in reads]:
        raise CheckError(f"{path}: no {', no '.join(missing)}")
    return period, reads


def crossings(times, values, threshold, rising):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def falls(times, values, threshold, start, stop):
    return [time for time in crossings(times, values, threshold, rising=False) if start <= time < stop]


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
    later = [time for time in crossings(times, values, level, rising=False) if time > rises[-1]]
    if not later:
        raise CheckError(f"{name} rises at {rises[-1] * 1e9:.3f} ns and does not fall below {level:.3f} V before the record ends")
    return rises[-1], later[0]


def paired_change(times, victim, reference, window):
    """Largest |change of victim less change of reference| over window (rise, end), both changes from the rise."""
    rise, end = window
    instants = [rise, *(time for time in times if rise < time < end), end]
    victim_start, reference_start = value_at(times, victim, rise), value_at(times, reference, rise)
    return max(abs(value_at(times, victim, time) - victim_start - value_at(times, reference, time) + reference_start)
               for time in instants)


def columns(record, *names):
    for name in names:
        if name not in record:
            raise CheckError(f"the record has no column {name}")


def differential(record, positive, negative):
    columns(record, positive, negative)
    return [plus - minus for plus, minus in zip(record[positive], record[negative])]


def held_noise(record, period, reads, names):
    """{data: V} over each data's held read, in the window from the word line's rise through half the supply to
    where it first falls below WINDOW_END of the supply."""
    columns(record, "time", names.supply, names.strobe, names.reference_strobe)
    times = record["time"]
    victim, reference = differential(record, *names.victim), differential(record, *names.reference)
    result = {}
    for data in DATA:
        edge, row = reads[data, "held"]
        vdd = value_at(times, record[names.supply], edge)

        # both columns' lines must float
        for strobe in dict.fromkeys((names.strobe, names.reference_strobe)):
            if low := [time for time, value in zip(times, record[strobe]) if edge <= time < edge + period and value < vdd / 2]:
                raise CheckError(f"{strobe} goes low in the held read of a stored {data} at {low[0] * 1e9:.3f} ns")

        # sensing window, from the word line's rise to the start of its fall
        line = names.word_line.format(row=row)
        columns(record, line)
        window = pulse(times, record[line], vdd / 2, line, edge, edge + period, WINDOW_END * vdd)
        result[data] = paired_change(times, victim, reference, window)
    return result


def sharing(record, period, reads, names):
    """{figure: value} of the victim's split in the held read of a stored 1, in mV where the name says so. The curve
    and the sensing instant, the live strobe's fall, are timed from the word line's rise through half the supply.
    Settled is the split where the word line begins to fall, at its last crossing of SETTLE_START of the supply before
    it falls through half; drift is the split's change over the SETTLE_SPAN before that."""
    columns(record, "time", names.supply, names.strobe, names.live_strobe)
    times = record["time"]
    split = differential(record, *names.victim)
    edge, row = reads[1, "held"]
    stop = edge + period
    vdd = value_at(times, record[names.supply], edge)
    if low := [time for time, value in zip(times, record[names.strobe]) if edge <= time < stop and value < vdd / 2]:
        raise CheckError(f"{names.strobe} goes low in the held read of a stored 1 at {low[0] * 1e9:.3f} ns")

    # word line edges
    line = names.word_line.format(row=row)
    columns(record, line)
    rises = [time for time in crossings(times, record[line], vdd / 2, rising=True) if edge <= time < stop]
    if len(rises) != 1:
        raise CheckError(f"{line} rises {len(rises)} times in the held read of a stored 1 at {edge * 1e9:.3f} ns, "
                         "not once")
    rise = rises[0]
    fall = next((time for time in crossings(times, record[line], vdd / 2, rising=False) if time > rise), None)
    if fall is None:
        raise CheckError(f"{line} rises at {rise * 1e9:.3f} ns and does not fall before the record ends")
    starts = [time for time in crossings(times, record[line], SETTLE_START * vdd, rising=False) if rise < time <= fall]
    if not starts:
        raise CheckError(f"{line} never reaches {SETTLE_START * vdd:.3f} V between {rise * 1e9:.3f} and "
                         f"{fall * 1e9:.3f} ns")
    settled_at = starts[-1]

    # sensing instant
    sensed = falls(times, record[names.live_strobe], vdd / 2, edge, stop)
    if len(sensed) != 1:
        raise CheckError(f"{names.live_strobe} falls {len(sensed)} times in the held read of a stored 1, not once")
    sense = sensed[0]
    if not rise < sense < settled_at:
        raise CheckError(f"{names.live_strobe} falls at {sense * 1e9:.3f} ns, outside the word line's pulse from "
                         f"{rise * 1e9:.3f} to {settled_at * 1e9:.3f} ns")
    if rise + max(CURVE[-1], SETTLE_SPAN) > settled_at:
        raise CheckError(f"{line} begins to fall {(settled_at - rise) * 1e9:.3f} ns after its rise, "
                         "before the curve ends")

    settled = value_at(times, split, settled_at)
    if settled <= 0:
        raise CheckError(f"the split of a stored 1 settles at {1000 * settled:.3f} mV: a stored 1 must split positive")
    share = value_at(times, split, sense)
    negative = record[names.victim[1]]
    figures = {
        "share1_mv": 1000 * share,
        "share1_settled_mv": 1000 * settled,
        "share1_fraction": share / settled,
        "share1_sense_ns": 1e9 * (sense - rise),
        "share1_drift_mv": 1000 * (settled - value_at(times, split, settled_at - SETTLE_SPAN)),
        "share1_negative_line_mv": 1000 * (value_at(times, negative, sense) - value_at(times, negative, settled_at)),
    }
    for delay in CURVE:
        figures[f"share1_{round(delay * 1e12)}ps_mv"] = 1000 * value_at(times, split, rise + delay)
    return figures


RECORD = "wrdata file with time, the supply, the held group's strobe, the read rows' word lines and both columns' bit lines"


def add_arguments(parser, record=RECORD):
    parser.add_argument("record", type=Path, help=record)
    parser.add_argument("reads", type=Path, help="reads file from scripts/core_stimulus.py")
    parser.add_argument("--victim", nargs=2, default=["xarr.bt7", "xarr.bb7"], metavar=("POSITIVE", "NEGATIVE"))
    parser.add_argument("--reference", nargs=2, default=["xarr.bt11", "xarr.bb11"], metavar=("POSITIVE", "NEGATIVE"),
                        help="bit lines of a held column with the victim's data whose neighbours are held too")
    parser.add_argument("--strobe", default="vsaep_n", help="the victim's own saep_n")
    parser.add_argument("--reference-strobe", default="vsaep_n", help="the reference column's own saep_n")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--word-line", default="wlt{row}")


def lowered(options, *names):
    for name in ("victim", "reference"):
        setattr(options, name, [node.lower() for node in getattr(options, name)])
    for name in ("strobe", "reference_strobe", "supply", "word_line", *names):
        setattr(options, name, getattr(options, name).lower())
    return options


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_arguments(parser, RECORD + " and the live columns' strobe")
    parser.add_argument("--live-strobe", default="saep_n", help="the timer's saep_n, which the live columns take")
    options = lowered(parser.parse_args(argv), "live_strobe")
    try:
        period, reads = read_reads(options.reads)
        record = read_record(options.record)
        noise = held_noise(record, period, reads, options)
        shared = sharing(record, period, reads, options)
    except CheckError as error:
        print(f"noise_measure: {error}", file=sys.stderr)
        return 1
    for data in DATA:
        print(f"noise{data}_mv = {1000 * noise[data]:.3f}")
    print(f"noise_mv = {1000 * max(noise.values()):.3f}")
    for name, value in shared.items():
        print(f"{name} = {value:.4f}" if name.endswith(("_fraction", "_ns")) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
