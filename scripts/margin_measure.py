#!/usr/bin/env python3
"""Sense margin of the victim column: each data's signal less its coupled noise, from one record."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from function_check import CheckError, read_record, value_at  # noqa: E402
from noise_measure import DATA, add_arguments, columns, differential, falls, held_noise, lowered, read_reads  # noqa: E402

GUARD = 50e-12


def measure(record, period, reads, names):
    """{figure: value}, in mV where the name says so."""
    noise = held_noise(record, period, reads, names)
    columns(record, names.dout)
    times = record["time"]
    split = differential(record, *names.victim)

    figures, margins, right = {}, [], True
    for data in DATA:
        edge, row = reads[data, "signal"]
        half = value_at(times, record[names.supply], edge) / 2
        found = falls(times, record[names.strobe], half, edge, edge + period)
        if not found:
            raise CheckError(f"{names.strobe} does not fall in the signal read of a stored {data} at {edge * 1e9:.3f} ns")
        signal = (1 if data else -1) * value_at(times, split, found[0])

        level = names.level.format(row=row)
        columns(record, level)
        figures[f"level{data}_mv"] = 1000 * value_at(times, record[level], edge)
        right &= (value_at(times, record[names.dout], edge + period - GUARD) > half) == bool(data)
        figures[f"signal{data}_mv"], figures[f"noise{data}_mv"] = 1000 * signal, 1000 * noise[data]
        margins.append(1000 * (signal - noise[data]))
    figures["margin_mv"] = min(margins)
    figures["read_ok"] = int(right)
    order = ["signal1_mv", "signal0_mv", "noise1_mv", "noise0_mv", "margin_mv", "read_ok", "level1_mv", "level0_mv"]
    return {name: figures[name] for name in order}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    add_arguments(parser, "the record that noise_measure.py reads, with DOUT and the read cells' storage nodes as well")
    parser.add_argument("--dout", default="dout7")
    parser.add_argument("--level", default="xarr.xmt.xc{row}_7_sn", help="storage node of the read cell, as the extracted mat names it")
    options = lowered(parser.parse_args(argv), "dout", "level")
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
