import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import idle_current  # noqa: E402
from function_check import CheckError, read_record  # noqa: E402

CASES = ROOT / "tests" / "cases" / "idle_current"


@pytest.mark.parametrize("name, microamps", [("sinking_vblp", 0.05), ("sourcing_vblp", 0.07)])
def test_known_idle_current(name, microamps):
    assert idle_current.measure(read_record(CASES / f"{name}.txt")) * 1e6 == pytest.approx(microamps, rel=1e-6)


@pytest.mark.parametrize("name", ["short", "no_go", "garbled", "missing"])
def test_bad_record_fails(name):
    with pytest.raises(CheckError):
        idle_current.measure(read_record(CASES / f"{name}.txt"))


def test_command_prints_the_figures(capsys):
    idle_current.main([str(CASES / "vblp_pulses.txt")])
    assert capsys.readouterr().out.splitlines() == [
        "idle_ua = 0.0500", "vblp_sink_ua = 4.5000", "vblp_source_ua = 3.5000", "vblp_peak_sink_ua = 300.00",
        "vblp_peak_source_ua = 200.00"]


# uA: mean sunk, mean sourced, peak sunk, peak sourced; pulses before go's rise and after the cycle would add
# 900 and 800 uA peaks
@pytest.mark.parametrize("name, expected", [
    ("vblp_pulses", (4.5, 3.5, 300.0, 200.0)),
    ("vblp_reversed", (3.5, 4.5, 200.0, 300.0)),
])
def test_known_vblp_currents(name, expected):
    found = idle_current.vblp_currents(read_record(CASES / f"{name}.txt"))
    assert [amps * 1e6 for amps in found] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, message", [
    ("no_vblp", "no column i(vblp)"),
    ("vblp_short", "does not cover 2.000 to 12.000 ns"),
    ("no_go", "no column go"),
    ("garbled", "columns"),
])
def test_bad_vblp_record_fails(name, message):
    with pytest.raises(CheckError, match=re.escape(message)):
        idle_current.vblp_currents(read_record(CASES / f"{name}.txt"))


def test_command_fails_without_vblp(capsys):
    with pytest.raises(SystemExit) as stopped:
        idle_current.main([str(CASES / "no_vblp.txt")])
    assert "no column i(vblp)" in str(stopped.value.code)
    assert "vblp_sink_ua" not in capsys.readouterr().out
