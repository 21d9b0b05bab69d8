#!/usr/bin/env python3
"""Sense margin of the victim column: each data's signal less its coupled noise, from one record."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from function_check import CheckError, read_record, value_at  # noqa: E402
from noise_measure import WINDOW_END, columns, coupled, crossings, pulse  # noqa: E402

DATA = (1, 0)
ROLES = ("signal", "aggressed", "reference")
GUARD = 50e-12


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


def measure(record, period, reads, names):
    """{figure: value}, in mV where the name says so."""
    columns(record, "time", names.supply, names.strobe, names.positive, names.negative, names.dout)
    times = record["time"]
    split = [plus - minus for plus, minus in zip(record[names.positive], record[names.negative])]

    def half(edge):
        return value_at(times, record[names.supply], edge) / 2

    def strobes(edge):
        return [time for time in crossings(times, record[names.strobe], half(edge), rising=False)
                if edge <= time < edge + period]

    figures, margins, right = {}, [], True
    for data in DATA:
        # the victim's latch must stay off through the reads that measure its noise
        windows = []
        for role in ("reference", "aggressed"):
            start, line_row = reads[data, role]
            if strobes(start):
                raise CheckError(f"{names.strobe} falls in the {role} read of a stored {data} at {start * 1e9:.3f} ns")
            line = names.word_line.format(row=line_row)
            columns(record, line)
            windows.append(pulse(times, record[line], half(start), line, start, start + period, WINDOW_END * 2 * half(start)))
        noise = coupled(times, split, *windows)

        edge, row = reads[data, "signal"]
        found = strobes(edge)
        if not found:
            raise CheckError(f"{names.strobe} does not fall in the signal read of a stored {data} at {edge * 1e9:.3f} ns")
        signal = (1 if data else -1) * value_at(times, split, found[0])

        level = names.level.format(row=row)
        columns(record, level)
        figures[f"level{data}_mv"] = 1000 * value_at(times, record[level], edge)
        right &= (value_at(times, record[names.dout], edge + period - GUARD) > half(edge)) == bool(data)
        figures[f"signal{data}_mv"], figures[f"noise{data}_mv"] = 1000 * signal, 1000 * noise
        margins.append(1000 * (signal - noise))
    figures["margin_mv"] = min(margins)
    figures["read_ok"] = int(right)
    order = ["signal1_mv", "signal0_mv", "noise1_mv", "noise0_mv", "margin_mv", "read_ok", "level1_mv", "level0_mv"]
    return {name: figures[name] for name in order}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=Path, help="wrdata file with time, the supply, the victim's strobe, bit lines, "
                                                  "DOUT, the read rows' word lines and storage nodes")
    parser.add_argument("reads", type=Path, help="reads file from scripts/core_stimulus.py")
    parser.add_argument("--positive", default="xarr.bt7")
    parser.add_argument("--negative", default="xarr.bb7")
    parser.add_argument("--strobe", default="vsaep_n", help="the victim's own saep_n")
    parser.add_argument("--dout", default="dout7")
    parser.add_argument("--supply", default="vdd")
    parser.add_argument("--word-line", default="wlt{row}")
    parser.add_argument("--level", default="xarr.xmt.xc{row}_7_sn", help="storage node of the read cell, as the extracted mat names it")
    options = parser.parse_args(argv)
    for name in ("positive", "negative", "strobe", "dout", "supply", "word_line", "level"):
        setattr(options, name, getattr(options, name).lower())
    try:
        period, reads = read_reads(options.reads)
        figures = measure(read_record(options.record), period, reads, options)
    except CheckError as error:
        print(f"margin_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "read_ok" else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
