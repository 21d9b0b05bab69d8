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


def test_command_prints_the_figure(capsys):
    idle_current.main([str(CASES / "sinking_vblp.txt")])
    assert capsys.readouterr().out.strip() == "idle_ua = 0.0500"
