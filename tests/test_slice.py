import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LINES = ("saep_n", "saen", "sar_n", "din", "wen", "dlat")


def subcircuit(path, name):
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"(?ms)^\.subckt {name} (.*?)$(.*?)^\.ends", text)
    assert match, f"no subcircuit {name} in {path}"
    return match[1].split(), [line.split() for line in match[2].splitlines() if line.strip() and line[0] in "xXcC"]


def gates(path, name):
    """{(port, model, length): summed width} of the kit devices whose gate sits on a port."""
    ports, devices = subcircuit(path, name)
    found = Counter()
    for words in devices:
        if not words[0].lower().startswith("x") or len(words) < 6 or not words[5].startswith("sky130_fd_pr__"):
            continue
        sizes = dict(word.split("=") for word in words[6:])
        if words[2] in ports:
            found[words[2], words[5], float(sizes["l"])] += float(sizes["w"])
    return found


def test_column_load_carries_the_gates_it_replaces():
    replaced = gates(ROOT / "cells/sense_amp.spice", "sense_amp") + gates(ROOT / "cells/column_io.spice", "column_io")
    replaced = Counter({key: width for key, width in replaced.items() if key[0] in LINES})
    load = gates(ROOT / "top/slice.spice", "column_load")
    assert {key: round(width, 6) for key, width in load.items()} == {key: round(width, 6) for key, width in replaced.items()}


def test_every_missing_column_is_precharged_and_loaded():
    ports, devices = subcircuit(ROOT / "top/slice.spice", "dram_slice")
    live = {int(words[1][2:]) for words in devices if words[-1] == "column"}
    precharged = {int(words[1][2:]) for words in devices if words[-1] == "precharge"}
    loaded = {int(words[5][2:]) for words in devices if words[-1] == "column_load"}
    assert live == set(range(5, 13))
    assert precharged == loaded == set(range(16)) - live
    assert sum(words[-1] == "mat" for words in devices) == 2


def test_every_live_column_has_its_dout():
    ports, devices = subcircuit(ROOT / "top/slice.spice", "dram_slice")
    douts = {words[0]: words[11] for words in devices if words[-1] == "column"}
    assert douts == {f"xc{column}": f"dout{column}" for column in range(5, 13)}
    assert set(douts.values()) <= set(ports)


def test_hold_groups():
    # the held group is the victim and the reference column 11 with its neighbours. The victim's neighbours fire
    # through an equal gate of their own, which gives them the held group's timing
    _, devices = subcircuit(ROOT / "top/slice.spice", "dram_slice")
    groups = {}
    for words in devices:
        if words[-1] == "column":
            groups.setdefault(tuple(words[5:8]), set()).add(int(words[0][2:]))
    assert groups == {("vsaep_n", "vsaen", "vsar_n"): {7, 10, 11, 12}, ("nsaep_n", "nsaen", "nsar_n"): {6, 8},
                      ("saep_n", "saen", "sar_n"): {5, 9}}


def gates_of(deck):
    text = re.sub(r"\n\+", " ", (ROOT / deck).read_text())
    return {words[0]: words for words in (line.split() for line in text.splitlines()) if words and words[-1] == "hold_gate"}


def test_benches_hold_only_the_held_group():
    for deck in ("benches/margin.sp", "benches/bump.sp"):
        gates = gates_of(deck)
        assert sorted(gates) == ["xgn", "xgv"], deck
        assert gates["xgv"][1:8] == ["saep_n", "saen", "sar_n", "hold", "vsaep_n", "vsaen", "vsar_n"], deck
        assert gates["xgn"][1:8] == ["saep_n", "saen", "sar_n", "0", "nsaep_n", "nsaen", "nsar_n"], deck


def wiring(path, name):
    ports, devices = subcircuit(path, name)
    return sorted((words[1], words[2], words[3]) for words in devices
                  if words[0].lower().startswith("c") and words[1] in ports and words[2] == "vss")


def test_column_load_carries_the_enable_wiring():
    wires = [wire for wire in wiring(ROOT / "top/column.spice", "column_rails") if wire[0] in (*LINES, "pre")]
    assert wires and wiring(ROOT / "top/slice.spice", "column_load") == wires


def test_enables_and_couplings_are_those_of_the_array():
    text = (ROOT / "top/core.spice").read_text()
    name = "dram_array_rails" if ".subckt dram_array_rails " in text else "dram_array"
    _, array = subcircuit(ROOT / "top/core.spice", name)
    _, slice_ = subcircuit(ROOT / "top/slice.spice", "dram_slice")
    couplings = [words for words in array if words[0].lower().startswith("cc")]
    assert couplings and couplings == [words for words in slice_ if words[0].lower().startswith("cc")]
    enables = {words[0]: words[5:8] for words in array if words[0].startswith("xc")}
    live = {words[0]: words[5:8] for words in slice_ if words[-1] == "column"}
    # columns 10 to 12 join the held group, which the array does not have
    assert {name: live[name] for name in ("xc5", "xc6", "xc7", "xc8", "xc9")} == {
        name: enables[name] for name in ("xc5", "xc6", "xc7", "xc8", "xc9")}
    assert all(live[f"xc{column}"] == live["xc7"] for column in (10, 11, 12))
