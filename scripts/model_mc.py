"""The behavioural model's Monte Carlo reads at one corner, on parameters measured from the blocks there, as a
signoff command bench.

Prints read_failures, the words read back wrong in MC_DRAWS reads, each a draw of the latch offsets and the written
levels, read after the datasheet's longest time between refreshes of a row with every neighbour holding the other data.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import model_check  # noqa: E402
from retention import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "model" / "model_mc_tb.sv"
MC_DRAWS = 1000
SHOWN = 10


def count(text, name):
    """The value of the single 'name = N' line of the bench's output."""
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(name):
            continue
        found = re.fullmatch(rf"{name} = (\d+)", line.strip())
        if not found:
            raise MeasureError(f"model bench line {number}: garbled: '{line.strip()}'")
        values.append(int(found[1]))
    if len(values) != 1:
        raise MeasureError(f"the model bench printed {len(values)} lines of {name}")
    return values[0]


def main():
    directory, header, netlist, vdd, vblp, corner, temperature = model_check.environment()
    parameter_file = directory / "model_parameters.txt"
    try:
        try:
            parameters, _ = model_check.parameters_from_blocks(directory, header, netlist, vdd, vblp, compare=False)
        finally:
            print(f"model_mc: ngspice cpu {model_check.spice_cpu():.1f} s", file=sys.stderr)
        parameter_file.write_text(model_check.parameter_text(parameters, corner, temperature,
                                                             model_check.mat_source(netlist)))
        output = model_check.run_icarus(directory, "model_mc_tb", BENCH, [f"+model_parameters={parameter_file}",
                                                                           f"+vdd={vdd:g}", f"+draws={MC_DRAWS}"])
        failures, bits = count(output, "read_failures"), count(output, "failed_bits")
    except MeasureError as error:
        sys.exit(f"model_mc: {error}")
    for line in [line for line in output.splitlines() if line.startswith("FAIL")][:SHOWN]:
        print(f"model_mc: {line}", file=sys.stderr)
    print(f"model_mc: {bits} bits wrong in {failures} of {MC_DRAWS} words", file=sys.stderr)
    print(f"read_failures = {failures}")


if __name__ == "__main__":
    main()
