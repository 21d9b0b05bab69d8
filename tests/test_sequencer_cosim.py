import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from function_check import read_record, rising_edges, value_at  # noqa: E402

DECK = ROOT / "tests/cases/sequencer_smoke.sp"
MODEL = ROOT / "build/rtl/sequencer.vvp"

# cycles of benches/stim/short.inc: reset, write 5, byte write 9, read 5 with REF, refresh with REF and one owed,
# the owed refresh, two idle cycles
EXPECTED = {
    "go": [0, 1, 0, 1, 0, 1, 1, 1],
    "rd": [0, 0, 0, 1, 0, 0, 0, 0],
    "wr": [0, 1, 1, 0, 0, 0, 0, 0],
    "ra": [0, 5, 9, 5, 0, 1, 1, 1],
    "wm": [0, 3, 2, 0, 0, 0, 0, 0],
    "d": [0, 0x3C5A, 0xA5C3, 0xA5C3, 0xA5C3, 0xA5C3, 0xA5C3, 0xA5C3],
}
BUSES = {"go": ["go"], "rd": ["rd"], "wr": ["wr"], "ra": [f"ra{bit}" for bit in range(4)],
         "wm": ["wm0", "wm1"], "d": [f"d{bit}" for bit in range(16)]}


def inlined(path):
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        lines += inlined((path.parent / match[1]).resolve()) if match else [line]
    return lines


def prepared(folder, vdd, sequence="short"):
    """The deck as signoff runs it: includes read in, and the model linked into the run folder under a lower-case name."""
    subprocess.run(["make", "-s", "-f", "rtl/rtl.mk", "rtl"], cwd=ROOT, check=True)
    (folder / "sequencer.vvp").symlink_to(MODEL)
    deck = folder / "smoke.sp"
    deck.write_text(DECK.read_text().replace("../../", f"{ROOT}/").replace("stim/short.inc", f"stim/{sequence}.inc"))
    text = "\n".join(inlined(deck)) + "\n"
    text = text.replace('"$ROOT/build/rtl/sequencer.vvp"', '"./sequencer.vvp"').replace(".param vdd=1.8", f".param vdd={vdd}")
    assert "$ROOT" not in text
    (folder / "deck.sp").write_text(text)
    return folder / "deck.sp"


def simulate(folder, vdd, sequence="short"):
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", str(prepared(folder, vdd, sequence))], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not re.search(r"(?im)^(error|.*mismatched|.*cannot open|.*can not be reused)", log), log[-2000:]
    print(f"{sequence} at {vdd} V: {time.monotonic() - start:.2f} s")
    return read_record(folder / "sequencer_smoke.txt")


@pytest.fixture(scope="module", params=[1.62, 1.8, 1.98])
def simulated(request, tmp_path_factory):
    return request.param, simulate(tmp_path_factory.mktemp(f"smoke_{request.param}"), request.param)


def sample(record, vdd, name, time):
    level = value_at(record["time"], record[name], time)
    assert min(level, vdd - level) < 0.05 * vdd, f"{name} is {level:.3f} V at {time * 1e9:.3f} ns"
    return int(level > vdd / 2)


def test_outputs_cycle_by_cycle(simulated):
    vdd, record = simulated
    edges = rising_edges(record["time"], record["clk"], vdd / 2)
    assert len(edges) == 8
    ends = [later - 50e-12 for later in [*edges[1:], record["time"][-1]]]
    for bus, names in BUSES.items():
        found = [sum(sample(record, vdd, name, end) << bit for bit, name in enumerate(names)) for end in ends]
        assert found == EXPECTED[bus], bus


def test_levels_follow_the_supply(simulated):
    vdd, record = simulated
    assert max(record["go"]) == pytest.approx(vdd, abs=1e-3)
    assert min(record["go"]) == pytest.approx(0, abs=1e-3)


def test_outputs_launch_together_after_the_clock(simulated):
    vdd, record = simulated
    clock = rising_edges(record["time"], record["clk"], vdd / 2)[1]
    launches = []
    for name in ("go", "wr", "ra0", "ra2", "wm0", "d1"):
        rising = [edge for edge in rising_edges(record["time"], record[name], vdd / 2) if edge > clock]
        launches.append(rising[0] - clock)
    assert max(launches) - min(launches) < 2e-12
    # half supply at the routed block's worst delay, later by at most the series resistance times the deck's 10 fF
    # and the deck's 10 ps print step
    assert 0.951e-9 < launches[0] < 0.951e-9 + 12.42e3 * 10e-15 + 10e-12


def test_function_sequence_matches_its_expect_file(tmp_path):
    """Every cycle that the expect file calls an operation toggles go, with the row and direction it names."""
    vdd, record = 1.8, simulate(tmp_path, 1.8, "function")
    rows = [line.split() for line in (ROOT / "benches/stim/function.expect").read_text().splitlines() if line[0].isdigit()]
    edges = rising_edges(record["time"], record["clk"], vdd / 2)
    ends = [later - 50e-12 for later in [*edges[1:], record["time"][-1]]]
    assert len(ends) == len(rows)
    previous = 0
    for (cycle, operation, row, _), end in zip(rows, ends):
        go, rd, wr = (sample(record, vdd, name, end) for name in ("go", "rd", "wr"))
        ra = sum(sample(record, vdd, f"ra{bit}", end) << bit for bit in range(4))
        toggled, previous = go != previous, go
        if operation in ("reset", "idle"):
            assert not toggled, f"cycle {cycle}: go toggled on {operation}"
        else:
            direction = {"read": (1, 0), "write": (0, 1), "refresh": (0, 0)}[operation]
            assert (toggled, (rd, wr), ra) == (True, direction, int(row)), f"cycle {cycle}: {operation} {row}"
