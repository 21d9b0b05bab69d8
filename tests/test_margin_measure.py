import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import margin_measure  # noqa: E402

CASES = ROOT / "tests/cases/margin_measure"


def run(record, reads="case", *extra):
    return margin_measure.main([str(CASES / f"{record}.txt"), str(CASES / f"{reads}.reads"), *extra])


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("record, expected", [
    ("clean", {"signal1_mv": 150, "signal0_mv": 200, "noise1_mv": 7, "noise0_mv": 4, "margin_mv": 143}),
    ("zero_worse", {"signal1_mv": 250, "signal0_mv": 120, "noise1_mv": 7, "noise0_mv": 4, "margin_mv": 116}),
    ("noise_decides", {"signal1_mv": 150, "signal0_mv": 150, "noise1_mv": 4, "noise0_mv": 9, "margin_mv": 141}),
])
def test_known_margin(record, expected, capsys):
    assert run(record) == 0
    found = figures(capsys.readouterr().out)
    assert list(found) == ["signal1_mv", "signal0_mv", "noise1_mv", "noise0_mv", "margin_mv", "read_ok",
                           "level1_mv", "level0_mv"]
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01), name
    assert found["read_ok"] == 1
    assert (found["level1_mv"], found["level0_mv"]) == pytest.approx((750, -30), abs=0.01)


def test_wrong_dout_clears_read_ok(capsys):
    assert run("wrong_dout") == 0
    found = figures(capsys.readouterr().out)
    assert found["read_ok"] == 0 and found["margin_mv"] == pytest.approx(143, abs=0.01)


@pytest.mark.parametrize("record, reads, message", [
    ("victim_fired", "case", "falls in the aggressed read"),
    ("truncated", "case", "does not fall"),
    ("garbled", "case", "not a number"),
    ("absent", "case", "cannot read the record"),
    ("clean", "no_reference", "no reference read of a stored 1"),
    ("clean", "second_signal", "a second signal read"),
    ("clean", "garbled", "not 'edge_ns row data role'"),
    ("clean", "absent", "cannot read the reads file"),
])
def test_bad_input_fails(record, reads, message, capsys):
    assert run(record, reads) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "margin_mv" not in captured.out


def test_missing_column_fails(capsys):
    assert run("clean", "case", "--dout", "dout6") == 1
    assert "dout6" in capsys.readouterr().err


def test_strobe_that_never_falls_fails(capsys):
    assert run("clean", "case", "--strobe", "wlt1") == 1
    assert "does not fall in the signal read" in capsys.readouterr().err
