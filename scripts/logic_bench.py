import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEQUENCER = ROOT / "rtl" / "sequencer.sv"
MODEL = ROOT / "model" / "fringe_shield_model.sv"
PARAMETERS = ROOT / "model" / "parameters_tt.txt"
BENCH_DIR = ROOT / "benches" / "logic"

# bench module and the count it prints last
BENCHES = (("sequencer_tb", "failures"), ("reset_tb", "unknown_outputs"))

SHOWN = 20


class BenchError(Exception):
    pass


# output

def parse_count(text, name):
    """The value of the single `name = N` line in a bench's output."""
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith(name):
            continue
        found = re.fullmatch(rf"{name} = (\d+)", line.rstrip())
        if not found:
            raise BenchError(f"line {number}: garbled count: {line!r}")
        values.append(int(found[1]))
    if not values:
        raise BenchError(f"no {name} count")
    if len(values) > 1:
        raise BenchError(f"{len(values)} lines giving {name}")
    return values[0]


def fatal_lines(text):
    return [line for line in text.splitlines() if line.startswith("FATAL")]


def assertion_lines(text):
    """Lines that Icarus prints for $error and for an immediate assertion without its own action."""
    return [line for line in text.splitlines() if line.startswith("ERROR:")]


def finding_lines(text):
    return [line for line in text.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]


# runs

def run(command, directory, log):
    done = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    return done


def bench(module, count, sources, parameters, directory):
    image = directory / f"{module}.vvp"
    compiled = run(["iverilog", "-g2012", "-s", module, "-o", str(image), *map(str, sources)],
                   directory, directory / f"{module}.compile.log")
    if compiled.returncode != 0:
        raise BenchError(f"{module} did not compile:\n{compiled.stdout}{compiled.stderr}")

    done = run(["vvp", "-n", str(image), f"+model_parameters={parameters}"],
               directory, directory / f"{module}.log")
    text = done.stdout + done.stderr
    fatal = fatal_lines(text)
    if fatal:
        raise BenchError(f"{module} stopped: {fatal[0]}")
    if done.returncode != 0:
        raise BenchError(f"{module}: vvp exited with {done.returncode}")
    return parse_count(done.stdout, count), assertion_lines(text), finding_lines(done.stdout)


def measure(sequencer, model, parameters, directory):
    for path in (sequencer, model, parameters):
        if not path.is_file():
            raise BenchError(f"{path}: no such file")
    directory.mkdir(parents=True, exist_ok=True)
    directory = directory.resolve()

    figures = {}
    assertions = []
    for module, count in BENCHES:
        sources = [sequencer, model, BENCH_DIR / f"{module}.sv"]
        value, fired, found = bench(module, count, sources, parameters.resolve(), directory)
        figures[count] = value
        assertions += fired
        for line in found[:SHOWN]:
            print(f"{module}: {line}", file=sys.stderr)
        if len(found) > SHOWN:
            print(f"{module}: {len(found) - SHOWN} more in {directory / (module + '.log')}", file=sys.stderr)

    # an assertion that fired in the model or the sequencer is a failure too
    for line in assertions:
        print(f"assertion: {line}", file=sys.stderr)
    figures["failures"] += len(assertions)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of the sequencer around the behavioural model")
    parser.add_argument("--sequencer", type=Path, default=SEQUENCER)
    parser.add_argument("--model", type=Path, default=MODEL)
    parser.add_argument("--parameters", type=Path, default=PARAMETERS)
    parser.add_argument("--work", type=Path)
    options = parser.parse_args(argv)

    directory = options.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        figures = measure(options.sequencer, options.model, options.parameters, directory)
    except BenchError as error:
        sys.exit(f"logic: {error}")
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"logic: iverilog and vvp cpu {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    main()
