#!/usr/bin/env python3
"""Bench stimulus for the sequencer pins: SPICE sources and the expected result of each cycle."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROWS = 16
OWED_LIMIT = 31
EDGE_NS = 0.05
SOURCE_OHMS = 50
PIN_LOAD = "5f"
COMMAND_PINS = (["rst_n", "cs", "we", "ref"] + [f"a{bit}" for bit in range(3, -1, -1)]
                + ["be1", "be0"] + [f"din{bit}" for bit in range(15, -1, -1)])


@dataclass(frozen=True)
class Operation:
    kind: str
    row: int = 0
    data: int = 0
    be: int = 0b11
    ref: bool = False
    hold: bool = False


def write(row, data, be=0b11, ref=False):
    if not 0 <= row < ROWS or not 0 <= data <= 0xFFFF or not 0 <= be <= 0b11:
        raise ValueError(f"write({row}, {data:#x}, be={be:#b}) is out of range")
    return Operation("write", row, data, be, ref)


def read(row, ref=False, hold=False):
    """hold keeps the sense latches of a bench's held group off for this read."""
    if not 0 <= row < ROWS:
        raise ValueError(f"read({row}) is out of range")
    return Operation("read", row, ref=ref, hold=bool(hold))


def idle(ref=False):
    return Operation("idle", ref=ref)


def checkerboard(row):
    """Logical word whose stored levels form a checkerboard. The bottom mat (A[3] set) stores data inverted."""
    physical = sum(1 << bit for bit in range(16) if (bit + row) % 2 == 0)
    return physical ^ 0xFFFF if row >= 8 else physical


# sequences

def alternating_writes():
    return [row for pair in zip(range(8), range(8, 16)) for row in pair]


def alternating_reads():
    return [row for pair in zip(range(8, 16), (row ^ 1 for row in range(8))) for row in pair]


def function_sequence():
    operations = [write(row, checkerboard(row)) for row in alternating_writes()]
    operations += [read(row) for row in alternating_reads()]

    # read after an idle cycle
    operations += [idle(), read(2)]

    # byte write, high byte kept
    operations += [write(5, checkerboard(5) ^ 0xFFFF, be=0b01), read(5)]

    # owed refresh from a read and from a write
    operations += [read(12, ref=True), idle()]
    operations += [write(5, checkerboard(5), ref=True), idle()]

    # DOUT held across a write and a refresh
    operations += [read(13), write(6, checkerboard(6)), idle(ref=True), read(5)]

    # inverse pattern
    operations += [write(row, checkerboard(row) ^ 0xFFFF) for row in alternating_writes()]
    operations += [read(row) for row in alternating_reads()]
    return operations


def access_sequence():
    """Every mat-and-data case turning all of DOUT over after a read of the other mat, once on each edge of GO.

    GO toggles once an operation, and its two edges take different paths through the timer. The first read only
    sets DOUT, the 4th and 10th leave it as it is and the 7th follows a read of its own mat; each of the other
    eight follows the other mat and times one case on one edge.
    """
    top1, bottom1, top0, bottom0 = 3, 12, 4, 11
    writes = [write(top1, 0xFFFF), write(bottom1, 0x0000), write(bottom0, 0xFFFF), write(top0, 0x0000)]
    reads = [bottom1, top1, bottom1, top0, bottom0, top0, top1, bottom1, top1, bottom0, top0, bottom0]
    return writes + [read(row) for row in reads]


def energy_sequence():
    # write every row first, because a refresh restores only what its cells hold, and an unwritten cell
    # starts at its operating-point level, which can sit near the precharge and sense slowly
    operations = [write(row, checkerboard(row)) for row in range(ROWS)]

    # the counter starts at row 0, so 17 refreshes give all 16 steps, each after its predecessor
    operations += [idle(ref=True)] * (ROWS + 1)

    # rows 0 and 1 hold complementary words, so DOUT turns over on every bit in the second read
    return operations + [read(0), read(1)]


def short_sequence():
    return [write(5, 0x3C5A), write(9, 0xA5C3, be=0b10), read(5, ref=True), idle(ref=True), idle(), idle()]


def victim_one(row):
    """Top-mat word that stores 1 in column 7 (and in every odd column) on even rows, 0 in the even columns."""
    if not 0 <= row < ROWS // 2:
        raise ValueError(f"victim_one({row}): the victim is in the top mat")
    return checkerboard(row) ^ 0xFFFF


def victim_writes(rows=range(4)):
    return [write(row, victim_one(row)) for row in rows]


def victim_reads():
    # the signal reads restore the cells, so the held reads take cells that an active read has just restored (a
    # written 1 depends on the level it overwrites), and every read of one data falls on the same edge of GO
    return [read(0), read(1), read(0, hold=True), read(1, hold=True)]


def margin_sequence():
    return victim_writes([0, 1]) + victim_reads()


BUMP_IDLE_CYCLES = 10


def bump_sequence():
    # the supply ramps over the idle cycles after the writes, 100 ns at 10 ns
    return victim_writes([0, 1]) + [idle()] * BUMP_IDLE_CYCLES + victim_reads()


SEQUENCES = {"function": function_sequence, "access": access_sequence, "short": short_sequence,
             "energy": energy_sequence, "margin": margin_sequence, "bump": bump_sequence}


# cycles

@dataclass
class Cycle:
    levels: dict
    kind: str
    row: object = None
    word: object = None
    hold: bool = False


def cycles(operations):
    """The reset cycle, one cycle an operation and one closing idle cycle, as pin levels and expected results."""
    levels = {pin: 0 for pin in COMMAND_PINS}
    memory = [[None, None] for _ in range(ROWS)]
    owed, refresh_row = 0, 0
    result = [Cycle(dict(levels), "reset")]
    levels["rst_n"] = 1

    for operation in [*operations, idle()]:
        levels.update(cs=int(operation.kind != "idle"), we=int(operation.kind == "write"), ref=int(operation.ref))
        if operation.kind != "idle":
            levels.update({f"a{bit}": operation.row >> bit & 1 for bit in range(4)})
        if operation.kind == "write":
            levels.update(be1=operation.be >> 1 & 1, be0=operation.be & 1)
            levels.update({f"din{bit}": operation.data >> bit & 1 for bit in range(16)})

        if operation.kind == "idle":
            if operation.ref or owed:
                if not operation.ref:
                    owed -= 1
                result.append(Cycle(dict(levels), "refresh", refresh_row))
                refresh_row = (refresh_row + 1) % ROWS
            else:
                result.append(Cycle(dict(levels), "idle"))
            continue

        owed = min(owed + operation.ref, OWED_LIMIT)
        stored = memory[operation.row]
        if operation.kind == "write":
            for byte in range(2):
                if operation.be >> byte & 1:
                    stored[byte] = operation.data >> 8 * byte & 0xFF
            word = None if None in stored else stored[1] << 8 | stored[0]
        else:
            if None in stored:
                raise ValueError(f"read of row {operation.row} before both its bytes were written")
            word = stored[1] << 8 | stored[0]
        result.append(Cycle(dict(levels), operation.kind, operation.row, word, operation.hold))
    return result


# files

def nanoseconds(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "n"


def pwl_points(values, period_ns):
    """PWL points of one pin: each change ramps over EDGE_NS from the start of its cycle, where CLK falls."""
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            start = index * period_ns
            points += [(start, values[index - 1]), (start + EDGE_NS, values[index])]
    return points + [(len(values) * period_ns, values[-1])]


def level(bit):
    return "{vdd}" if bit else "0"


def include_text(name, cycle_list, period_ns):
    half = period_ns / 2
    stop = half + len(cycle_list) * period_ns
    lines = [f"* generated by scripts/stimulus.py: sequence {name}, period {period_ns:g} ns, {len(cycle_list)} cycles",
             f".param stim_period={nanoseconds(period_ns)} stim_stop={nanoseconds(stop)}",
             f"vclk clk_source 0 pulse(0 {{vdd}} {nanoseconds(half)} {nanoseconds(EDGE_NS)} {nanoseconds(EDGE_NS)}"
             f" {nanoseconds(half - EDGE_NS)} {nanoseconds(period_ns)})",
             f"rclk clk_source clk {SOURCE_OHMS}",
             f"cclk clk 0 {PIN_LOAD}"]
    for pin in COMMAND_PINS:
        lines += source_lines(pin, pwl_points([cycle.levels[pin] for cycle in cycle_list], period_ns))
        lines.append(f"c{pin} {pin} 0 {PIN_LOAD}")
    return "\n".join(lines) + "\n"


def source_lines(pin, points):
    """A PWL source through the source resistance onto the pin, folded into SPICE continuation lines."""
    lines, text = [], f"v{pin} {pin}_source 0 pwl("
    for word in (f"{nanoseconds(time)} {level(bit)}" for time, bit in points):
        if len(text) + len(word) > 96:
            lines.append(text.rstrip())
            text = "+ "
        text += word + " "
    return lines + [text.rstrip() + ")", f"r{pin} {pin}_source {pin} {SOURCE_OHMS}"]


def expect_text(name, cycle_list, period_ns):
    lines = [f"# generated by scripts/stimulus.py: sequence {name}",
             f"period_ns {period_ns:g}",
             f"cycles {len(cycle_list)}",
             "# cycle operation row word"]
    for index, cycle in enumerate(cycle_list):
        row = "-" if cycle.row is None else str(cycle.row)
        word = "-" if cycle.word is None else f"{cycle.word:04x}"
        lines.append(f"{index} {cycle.kind} {row} {word}")
    return "\n".join(lines) + "\n"


def generate(name, folder, period_ns):
    cycle_list = cycles(SEQUENCES[name]())
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.inc").write_text(include_text(name, cycle_list, period_ns))
    (folder / f"{name}.expect").write_text(expect_text(name, cycle_list, period_ns))
    return cycle_list


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", default=list(SEQUENCES), help=f"sequences, of {', '.join(SEQUENCES)}")
    parser.add_argument("--period-ns", type=float, default=10.0)
    parser.add_argument("--out", type=Path, default=Path("benches/stim"))
    options = parser.parse_args(argv)
    if unknown := [name for name in options.names if name not in SEQUENCES]:
        parser.error(f"no sequence {', '.join(unknown)}")
    if options.period_ns <= 4 * EDGE_NS:
        parser.error("the period must be longer than four edges")
    for name in options.names:
        count = len(generate(name, options.out, options.period_ns))
        print(f"{options.out / name}.inc, .expect: {count} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
