#!/usr/bin/env python3
"""The sequencer through the kit's stock OpenROAD flow on sky130hd, then timing, checks and power of the routed
result, one corner loaded at a time."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_n40C_1v95", "typical": "tt_025C_1v80"}
RESULTS = "results/sky130hd/sequencer/base"
ROUTE_LOG = "logs/sky130hd/sequencer/base/5_2_route.log"
TOOLS = ("make", "openroad", "yosys", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results", "design")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PATH_LINE = re.compile(rf"\s*(?:({NUMBER})\s+)?({NUMBER})\s+({NUMBER})\s+([v^])\s+(\S+)\s+\((\S+)\)\s*")
EDGE_LINE = re.compile(rf"\s*({NUMBER})\s+({NUMBER})\s+clock \S+ \((?:rise|fall) edge\)\s*")
ARRIVAL_LINE = re.compile(rf"\s*({NUMBER})\s+data arrival time\s*")


class FlowError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: {text!r} is not a number")
    return float(text)


def last_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.M)
    if not found:
        raise FlowError(f"no {what} in the report")
    return found[-1]


# reports

def worst_slacks(text):
    """{"setup": ns, "hold": ns} from report_worst_slack -max and -min."""
    slacks = {}
    for kind, check in (("max", "setup"), ("min", "hold")):
        slacks[check] = number(last_match(rf"^worst slack {kind} (\S+)\s*$", text, f"worst {check} slack"),
                               f"worst {check} slack")
    return slacks


def output_path(text):
    """The worst path to an output from report_checks -format full_clock_expanded: CLK pin to output pin, the
    clock-tree latency at the launching register, and the cells at both ends."""
    start = last_match(r"^Startpoint: (\S+) \(.*flip-flop.*\)\s*$", text, "startpoint register")
    port = last_match(r"^Endpoint: (\S+) \(output port.*\)\s*$", text, "output endpoint")
    section = text[text.rfind("Startpoint:"):]
    lines = section.splitlines()
    try:
        begin = next(index for index, line in enumerate(lines) if EDGE_LINE.fullmatch(line))
        end = next(index for index, line in enumerate(lines) if ARRIVAL_LINE.fullmatch(line))
    except StopIteration:
        raise FlowError("the output path has no launch edge or no data arrival time") from None
    launch = number(EDGE_LINE.fullmatch(lines[begin]).group(2), "launch edge")
    arrival = number(ARRIVAL_LINE.fullmatch(lines[end]).group(1), "data arrival time")
    pins = []
    for line in lines[begin + 1:end]:
        match = PATH_LINE.fullmatch(line)
        if match:
            load = number(match.group(1), "load") if match.group(1) else None
            pins.append((number(match.group(3), "path time"), match.group(5), match.group(6), load))
        elif not re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+clock (source latency|network delay \(\w+\))\s*", line):
            raise FlowError(f"unread line in the output path: {line.strip()!r}")
    clock_pins = [entry for entry in pins if entry[1].rsplit("/", 1)[0] == start]
    if not clock_pins or pins[-1][1] != port or pins[-1][2] != "out" or len(pins) < 2:
        raise FlowError(f"the output path does not run from register {start} to port {port}")
    if not pins[0][0] <= pins[-1][0] <= arrival + 1e-9:
        raise FlowError("the output path's times do not rise to its arrival")
    return {"port": port, "register": start, "register_cell": clock_pins[0][2],
            "latency_ns": clock_pins[0][0] - launch, "output_cell": pins[-2][2], "output_load_pf": pins[-2][3],
            "clk_to_out_ns": arrival - launch}


def electrical_violations(text):
    """Violating pins of report_check_types -violators, between the markers that the Tcl prints."""
    match = re.search(r"^electrical checks begin\s*$(.*?)^electrical checks end\s*$", text, flags=re.M | re.S)
    if not match:
        raise FlowError("the slew, capacitance and fanout report is missing or cut short")
    count, section = 0, None
    for line in match.group(1).splitlines():
        line = line.strip()
        if line in ("max slew", "max capacitance", "max fanout"):
            section = line
            continue
        if not line or set(line) == {"-"}:
            continue
        if line.startswith("Pin ") and "Limit" in line:
            continue
        row = re.fullmatch(rf"(\S+)\s+{NUMBER}\s+({NUMBER})\s+{NUMBER} \(VIOLATED\)", line)
        if not row or section is None:
            raise FlowError(f"unread line in the slew, capacitance and fanout report: {line!r}")
        count += 1
    return count


def clock_pin(text):
    """{"pin_pf", "wire_pf", "total_pf", "loads"} of the CLK port's net from report_net, the larger of
    each rise and fall figure."""
    match = re.search(r"^clock pin begin\s*$(.*?)^clock pin end\s*$", text, flags=re.M | re.S)
    if not match:
        raise FlowError("the CLK pin's net report is missing or cut short")
    section = match.group(1)
    found = {}
    for key, label in (("pin_pf", "Pin"), ("wire_pf", "Wire"), ("total_pf", "Total")):
        values = last_match(rf"^\s*{label} capacitance: (\S+)\s*$", section, f"{label.lower()} capacitance")
        parts = re.fullmatch(rf"({NUMBER})(?:-({NUMBER}))?", values)
        if not parts:
            raise FlowError(f"{label.lower()} capacitance: {values!r} is not a number or a range")
        found[key] = max(float(value) for value in parts.groups() if value is not None)
    found["loads"] = int(last_match(r"^\s*Number of loads: (\d+)\s*$", section, "load count"))
    if not found["pin_pf"] <= found["total_pf"] + 1e-9 or not found["wire_pf"] <= found["total_pf"] + 1e-9:
        raise FlowError("the CLK pin's capacitance is less than its parts")
    return found


def route_violations(text):
    """Detailed routing's violations after its last iteration."""
    return int(last_match(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, "routing violation count"))


def antenna_violations(text):
    return int(last_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna net violation count"))


def unrouted_nets(text):
    return int(last_match(r"^unrouted net count (\d+)\s*$", text, "unrouted net count"))


def clock_period_ns(text):
    period = number(last_match(r"^clock period (\S+)\s*$", text, "clock period"), "clock period")
    if period <= 0:
        raise FlowError(f"clock period {period} ns")
    return period


def total_power_w(text):
    """Total power of report_power, W."""
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, flags=re.M):
        raise FlowError("the power report has no Internal Switching Leakage Total header")
    columns = last_match(r"^Total\s+(.*)$", text, "power total").split()
    if len(columns) < 4:
        raise FlowError(f"the power total has {len(columns)} columns, not 4")
    internal, switching, leakage, total = (number(value, "power") for value in columns[:4])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"the power total {total} W is not the sum of its parts")
    return total


def worst_slack(slacks):
    """The least slack of {corner: {"setup": ns, "hold": ns}}."""
    return min(value for found in slacks.values() for value in found.values())


def energy_pj(power_w, period_ns):
    return power_w * period_ns * 1e3


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# runs

def run(command, log, cwd, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}")


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def prepare(work):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    design = work / "design"
    design.mkdir(parents=True)
    for source in [*sorted((ROOT / "flow").iterdir()), ROOT / "rtl/sequencer.sv"]:
        shutil.copy2(source, design / source.name)
    return design


def environment_checked():
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name) or not Path(environment[name]).is_dir():
            raise FlowError(f"${name} is not set to a folder")
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise FlowError(f"not on PATH: {' '.join(missing)}")
    return environment


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work folder (default $SIGNOFF_DIR, else build/flow)")
    options = parser.parse_args(argv)
    work = (options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow")).resolve()
    try:
        environment = environment_checked()
        work.mkdir(parents=True, exist_ok=True)
        design = prepare(work)

        started, cpu_before = time.monotonic(), children_cpu_s()
        run(["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={design}/config.mk",
             f"WORK_HOME={work}"], work / "flow.log", work, environment)
        wall, cpu = time.monotonic() - started, children_cpu_s() - cpu_before
        print(f"flow: {wall:.0f} s wall, {cpu:.0f} CPU-s, results in {work / RESULTS}")

        reports = {}
        for corner, library in CORNERS.items():
            log = work / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-threads", "1", "-exit", str(design / "final_sta.tcl")], log, work,
                {**environment, "FLOW_CORNER": corner, "FLOW_LIBERTY": f"{environment['PDK_ROOT']}/"
                 + LIBERTY.format(library), "FLOW_RESULTS": str(work / RESULTS),
                 "FLOW_SDC": str(design / "sequencer.sdc")})
            reports[corner] = read_report(log)

        slacks = {corner: worst_slacks(reports[corner]) for corner in ("slow", "fast")}
        path = output_path(reports["slow"])
        electrical = {corner: electrical_violations(reports[corner]) for corner in ("slow", "fast")}
        counts = {"routing DRC": route_violations(read_report(work / ROUTE_LOG)),
                  "antenna": antenna_violations(reports["slow"]),
                  "unrouted nets": unrouted_nets(reports["slow"]),
                  "slew/cap/fanout at slow": electrical["slow"],
                  "slew/cap/fanout at fast": electrical["fast"]}
        clock = {corner: clock_pin(reports[corner]) for corner in ("slow", "fast")}
        power = total_power_w(reports["typical"])
        period = clock_period_ns(reports["typical"])
        total_cpu = children_cpu_s() - cpu_before
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1

    for corner, found in slacks.items():
        print(f"{corner} {CORNERS[corner]}: worst setup slack {found['setup']:.4f} ns, "
              f"worst hold slack {found['hold']:.4f} ns")
    load = f" into {path['output_load_pf'] * 1e3:.1f} fF" if path["output_load_pf"] is not None else ""
    print(f"worst CLK to output at {CORNERS['slow']}, derated: {path['port']} {path['clk_to_out_ns']:.4f} ns, "
          f"launched by {path['register']} ({path['register_cell']}) after {path['latency_ns']:.4f} ns of clock net, "
          f"driven out by {path['output_cell']}{load}")
    for corner, found in clock.items():
        print(f"CLK pin at {CORNERS[corner]}: {found['total_pf'] * 1e3:.1f} fF ({found['pin_pf'] * 1e3:.1f} fF of "
              f"{found['loads']} clock pins, {found['wire_pf'] * 1e3:.1f} fF of wire)")
    print("violations: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    print(f"power at {CORNERS['typical']}: {power * 1e3:.4f} mW at a {period:g} ns cycle")
    print(f"flow and timing: {total_cpu:.0f} CPU-s")
    print(f"slack_ns = {worst_slack(slacks):.4f}")
    print(f"violations = {sum(counts.values())}")
    print(f"clk_to_out_ns = {path['clk_to_out_ns']:.4f}")
    print(f"energy_pj = {energy_pj(power, period):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
