#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of a signoff run of signoff/fringe_shield.toml."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100
MARGIN_LIMIT_MV = 30
RETENTION_LIMIT_US = 20
READ_CORNERS = ("ss_cold", "tt", "ff_hot")


class PlotError(Exception):
    pass


def table(path):
    """Columns of an ngspice wrdata file with a header line."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = rows[0]
    try:
        values = [[float(value) for value in row] for row in rows[1:]]
    except ValueError:
        raise PlotError(f"{path}: not a number in the record") from None
    return {name: [row[index] for row in values] for index, name in enumerate(names)}


def figure():
    plot, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.grid(True, linewidth=0.4, alpha=0.5)
    return plot, axes


# read signal against the stored level

def parameters(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, *values = line.split()
            found.setdefault(name, []).append([float(value) for value in values])
    return found


def read_signal(spec, out):
    folders = [spec / "model_check" / corner for corner in READ_CORNERS if (spec / "model_check" / corner).is_dir()]
    if not folders:
        raise PlotError(f"{spec / 'model_check'}: no run folder of {', '.join(READ_CORNERS)}")
    plot, axes = figure()
    for folder in folders:
        found = parameters(folder / "model_parameters.txt")
        log = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        written = re.search(r"written 1 (-?[\d.]+) V, written 0 (-?[\d.]+) V \(compare deck\)", log)
        reads = {data: re.search(rf"^transistor{data}_mv = (-?[\d.]+)$", log, flags=re.M) for data in (1, 0)}
        if not written or not all(reads.values()):
            raise PlotError(f"{folder / 'command.log'}: no written levels or transistor reads")
        levels = [level for level, _ in found["dv"]]
        line, = axes.plot(levels, [1e3 * value for _, value in found["dv"]], "o-", markersize=3.5, linewidth=1.2,
                          label=f"{folder.name}, block reads")
        vblp, ratio = found["vblp"][0][0], found["cb_cs"][0][0]
        axes.plot(levels, [1e3 * (level - vblp) / (1 + ratio) for level in levels], "--", linewidth=0.9,
                  color=line.get_color())
        axes.plot([float(written[1]), float(written[2])], [float(reads[1][1]), float(reads[0][1])], "x",
                  markersize=7, color=line.get_color())
    axes.axhline(0, color="black", linewidth=0.6)
    axes.set_xlabel("stored level (V)")
    axes.set_ylabel("BT - BB at saep_n (mV)")
    axes.set_title("read signal (dashed: ideal sharing; x: written cell read)", fontsize=9)
    axes.legend(fontsize=8)
    plot.savefig(out / "read_signal.png")
    plt.close(plot)


# margin draws

def margin_draws(spec, out):
    values = spec / "values.csv"
    if not values.is_file():
        raise PlotError(f"{values}: no such file")
    draws = {}
    for row in csv.DictReader(values.open()):
        if row["row"] != "margin":
            continue
        found = re.search(r"temp=(-?\d+) sample (\d+)", row["where"])
        if not found:
            raise PlotError(f"{values}: margin row without a temperature and sample: {row['where']}")
        draws.setdefault(int(found[1]), []).append((int(found[2]), float(row["value"])))
    if not draws:
        raise PlotError(f"{values}: no margin draws")

    plot, axes = figure()
    for temperature, points in sorted(draws.items()):
        points.sort()
        axes.plot([sample for sample, _ in points], [value for _, value in points], "o", markersize=3.5,
                  label=f"{temperature} °C")
    axes.axhline(MARGIN_LIMIT_MV, color="black", linewidth=1, linestyle="--", label="limit")
    axes.set_xlabel("mismatch draw")
    axes.set_ylabel("sense margin (mV)")
    axes.set_ylim(bottom=0)
    axes.set_title("sense margin, ss, 1.62 V, extracted mat", fontsize=9)
    axes.legend(fontsize=8)
    plot.savefig(out / "margin_draws.png")
    plt.close(plot)


# retention decay

def retention_decay(spec, out):
    plot, axes = figure()
    drawn = 0
    for folder in sorted((spec / "retention").glob("ff_hot_vdd_*")):
        record = table(folder / "hold.dat")
        node = [name for name in record if name.endswith("_sn)") or name.endswith(".sn)")]
        if len(node) != 1:
            raise PlotError(f"{folder / 'hold.dat'}: no single storage-node column")
        log = (folder / "command.log").read_text() if (folder / "command.log").is_file() else ""
        level = re.search(r"30 mV level ([\d.]+) V", log)
        if not level:
            raise PlotError(f"{folder / 'command.log'}: no 30 mV level")
        vdd = folder.name.removeprefix("ff_hot_vdd_")
        line, = axes.plot([time * 1e6 for time in record["time"]], record[node[0]], linewidth=1.2,
                          label=f"stored 1, {vdd} V")
        axes.axhline(float(level[1]), color=line.get_color(), linewidth=0.8, linestyle=":")
        drawn += 1
    if not drawn:
        raise PlotError(f"{spec / 'retention'}: no ff_hot run folder")
    axes.axvline(RETENTION_LIMIT_US, color="black", linewidth=1, linestyle="--", label="20 us limit")
    axes.set_xscale("log")
    axes.set_xlim(1, None)
    axes.set_xlabel("time after the write (us)")
    axes.set_ylabel("storage node (V)")
    axes.set_title("retention, ff, 85 °C, bit line at 0 V (dotted: 30 mV margin level)", fontsize=9)
    axes.legend(fontsize=8)
    plot.savefig(out / "retention_decay.png")
    plt.close(plot)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the run's spec folder, such as build/signoff/fringe_shield/spec")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    options = parser.parse_args(argv)
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        read_signal(options.spec, options.out)
        margin_draws(options.spec, options.out)
        retention_decay(options.spec, options.out)
    except PlotError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
