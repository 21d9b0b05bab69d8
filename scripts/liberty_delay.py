#!/usr/bin/env python3
"""Clock-to-output delay of a standard cell from its Liberty tables, interpolated at one slew and load."""

import argparse
import bisect
import re
import sys
from pathlib import Path


class LibertyError(Exception):
    pass


TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise LibertyError(f"cannot read the Liberty text near {text[position:position + 40]!r}")
            return
        position = match.end()
        if match.group(0).strip():
            yield match.group(1) or match.group(2) or match.group(3)


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


def parse_group(stream, kind="", name=""):
    """One group as {"kind", "name", "attributes", "groups"}; the stream stands after its '{'."""
    group = {"kind": kind, "name": name, "attributes": {}, "groups": []}
    while True:
        word = next(stream, None)
        if word is None or word == "}":
            if word is None and kind:
                raise LibertyError(f"group {kind} ({name}) is not closed")
            return group
        following = next(stream, None)
        if following == ":":
            value = next(stream, None)
            if value is None:
                raise LibertyError(f"attribute {word} has no value")
            group["attributes"][word] = unquote(value)
            if next(stream, None) != ";":
                raise LibertyError(f"attribute {word} is not ended by ';'")
        elif following == "(":
            arguments = []
            for part in stream:
                if part == ")":
                    break
                if part != ",":
                    arguments.append(unquote(part))
            else:
                raise LibertyError(f"{word} ( is not closed")
            after = next(stream, None)
            if after == "{":
                group["groups"].append(parse_group(stream, word, arguments[0] if arguments else ""))
            elif after == ";":
                group["attributes"][word] = arguments
            else:
                raise LibertyError(f"{word} (...) is followed by {after!r}, not ';' or '{{'")
        else:
            raise LibertyError(f"unexpected {following!r} after {word}")


def block(text, kind, name):
    """The text of the first group 'kind ("name") { ... }', braces included, without reading the rest of the file."""
    match = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not match:
        raise LibertyError(f"no {kind} {name} in the Liberty file")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[match.start():position + 1]
    raise LibertyError(f"{kind} {name} is not closed")


def parse_block(text):
    stream = iter(tokens(text))
    kind, opening = next(stream), next(stream)
    arguments = []
    for part in stream:
        if part == ")":
            break
        if part != ",":
            arguments.append(unquote(part))
    if opening != "(" or next(stream) != "{":
        raise LibertyError(f"{kind} is not a group")
    return parse_group(stream, kind, arguments[0] if arguments else "")


def numbers(arguments, what):
    try:
        return [[float(value) for value in row.split(",")] for row in arguments]
    except ValueError:
        raise LibertyError(f"{what} holds something other than numbers") from None


def table(group, template):
    """(slews, loads, values[slew][load]) of a two-variable table, oriented by its template."""
    attributes = {**template["attributes"], **group["attributes"]}
    for key in ("index_1", "index_2", "values", "variable_1", "variable_2"):
        if key not in attributes:
            raise LibertyError(f"table {group['kind']} ({group['name']}) has no {key}")
    first, second = numbers(attributes["index_1"], "index_1")[0], numbers(attributes["index_2"], "index_2")[0]
    values = numbers(attributes["values"], "values")
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise LibertyError(f"table {group['kind']} has {len(values)} rows for {len(first)} x {len(second)} indices")
    variables = (attributes["variable_1"], attributes["variable_2"])
    if variables == ("input_net_transition", "total_output_net_capacitance"):
        return first, second, values
    if variables == ("total_output_net_capacitance", "input_net_transition"):
        return second, first, [list(column) for column in zip(*values)]
    raise LibertyError(f"table variables {variables} are not slew and load")


def _bracket(axis, point):
    index = min(max(bisect.bisect_right(axis, point) - 1, 0), len(axis) - 2)
    return index, (point - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(slews, loads, values, slew, load):
    """Bilinear in slew and load; linear extrapolation past the table's edges."""
    row, along_slew = _bracket(slews, slew)
    column, along_load = _bracket(loads, load)
    low = values[row][column] + along_load * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + along_load * (values[row + 1][column + 1] - values[row + 1][column])
    return low + along_slew * (high - low)


def library_header(text):
    return text[:text.find("cell (")] if "cell (" in text else text


def arc_tables(text, cell, pin, related, kinds):
    """{kind: (slews, loads, values)} of the arc related -> pin of cell."""
    library = library_header(text)
    arc = None
    for candidate in parse_block(block(block(text, "cell", cell), "pin", pin))["groups"]:
        if candidate["kind"] == "timing" and candidate["attributes"].get("related_pin") == related:
            if candidate["attributes"].get("timing_type", "combinational") in ("rising_edge", "falling_edge", "combinational"):
                arc = candidate
                break
    if arc is None:
        raise LibertyError(f"{cell} has no timing arc {related} -> {pin}")
    tables = {}
    for kind in kinds:
        found = [group for group in arc["groups"] if group["kind"] == kind]
        if not found:
            raise LibertyError(f"the arc {related} -> {pin} of {cell} has no {kind}")
        template = parse_block(block(library, "lu_table_template", found[0]["name"]))
        tables[kind] = table(found[0], template)
    return tables


def clock_to_output(text, cell, pin, related, slew, load):
    """{"cell_rise": ns, "cell_fall": ns} of the arc related -> pin of cell."""
    tables = arc_tables(text, cell, pin, related, ("cell_rise", "cell_fall"))
    return {kind: interpolate(*tables[kind], slew, load) for kind in tables}


def load_slope(slews, loads, values, slew, load):
    """Derivative along load of the bilinear interpolation, at (slew, load)."""
    row, along_slew = _bracket(slews, slew)
    column, _ = _bracket(loads, load)
    low = values[row][column + 1] - values[row][column]
    high = values[row + 1][column + 1] - values[row + 1][column]
    return (low + along_slew * (high - low)) / (loads[column + 1] - loads[column])


def slew_share(text, edge):
    """Share of the swing between the library's slew thresholds for a rising or falling edge."""
    header = library_header(text)
    shares = []
    for end in ("lower", "upper"):
        match = re.search(rf"\bslew_{end}_threshold_pct_{edge}\s*:\s*([\d.]+)", header)
        if not match:
            raise LibertyError(f"the library gives no slew_{end}_threshold_pct_{edge}")
        shares.append(float(match[1]) / 100)
    if not 0 <= shares[0] < shares[1] <= 1:
        raise LibertyError(f"slew thresholds {shares} of a {edge} edge are not a rising pair of shares")
    return shares[1] - shares[0]


def units(text):
    header = library_header(text)
    time = re.search(r'\btime_unit\s*:\s*"?1ns"?\s*;', header)
    load = re.search(r"\bcapacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*\"?pf\"?\s*\)", header, flags=re.I)
    if not time or not load:
        raise LibertyError("the library's units are not 1 ns and 1 pF")


def output_drive(text, cell, pin, related, slew, load):
    """An output as a ramp behind a resistance, at one input slew and load.

    rise_ns and fall_ns are full-swing ramps with the library's transition between its slew thresholds;
    rise_ohm and fall_ohm are the slope of the cell delay with load, the delay that a ramp much slower than
    the RC adds per unit of load; launch_ns is the later of the two delays less half its ramp, so a ramp
    started then crosses half swing at the library's delay."""
    units(text)
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    tables = arc_tables(text, cell, pin, related, kinds)
    result = {}
    for edge in ("rise", "fall"):
        delay = interpolate(*tables[f"cell_{edge}"], slew, load)
        result[f"{edge}_ns"] = interpolate(*tables[f"{edge}_transition"], slew, load) / slew_share(text, edge)
        result[f"{edge}_ohm"] = 1000 * load_slope(*tables[f"cell_{edge}"], slew, load)
        result[f"{edge}_launch_ns"] = delay - result[f"{edge}_ns"] / 2
    result["launch_ns"] = max(result.pop("rise_launch_ns"), result.pop("fall_launch_ns"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("liberty", type=Path)
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    parser.add_argument("--pin", default="Q")
    parser.add_argument("--related", default="CLK")
    parser.add_argument("--slew", type=float, required=True, help="input transition, ns (the Liberty's own slew thresholds)")
    parser.add_argument("--load", type=float, required=True, help="output load, pF")
    parser.add_argument("--drive", action="store_true", help="print the output's ramps, resistance and launch instead")
    options = parser.parse_args(argv)
    try:
        text = options.liberty.read_text()
        if options.drive:
            figures = output_drive(text, options.cell, options.pin, options.related, options.slew, options.load)
        else:
            figures = clock_to_output(text, options.cell, options.pin, options.related, options.slew, options.load)
            figures = {f"{kind}_ns": value for kind, value in figures.items()}
            figures["delay_ns"] = max(figures.values())
    except (OSError, LibertyError) as error:
        print(f"liberty_delay: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if name.endswith("_ns") else f"{name} = {value:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
