#!/usr/bin/env python3
"""Idle supply current of the idle bench: every supply's mean current 1 us after the read's cycle ends."""

import argparse
import sys

from cycle_energy import IDLE_AFTER, IDLE_SPAN, idle_current, supplies
from function_check import CheckError, read_record, rising_edges

CYCLE = 10e-9


def measure(record):
    if missing := [name for name in ("time", "go", "vdd") if name not in record]:
        raise CheckError(f"the record has no column {', '.join(missing)}")
    supply = max(record["vdd"])
    edges = rising_edges(record["time"], record["go"], supply / 2)
    if len(edges) != 1:
        raise CheckError(f"go rises {len(edges)} times in the record, not once")
    return idle_current(record, supplies(record), edges[0] + CYCLE)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata record with time, go, vdd and each supply's current")
    options = parser.parse_args(argv)
    try:
        current = measure(read_record(options.record))
    except CheckError as error:
        sys.exit(f"idle_current: {error}")
    print(f"idle_ua = {current * 1e6:.4f}")


if __name__ == "__main__":
    main()
