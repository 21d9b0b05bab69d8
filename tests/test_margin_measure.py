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
    ("noise0_worse", {"signal1_mv": 150, "signal0_mv": 150, "noise1_mv": 4, "noise0_mv": 9, "margin_mv": 141}),
    ("noise1_worse", {"signal1_mv": 150, "signal0_mv": 150, "noise1_mv": 9, "noise0_mv": 4, "margin_mv": 141}),
    ("reference_moves", {"signal1_mv": 150, "signal0_mv": 200, "noise1_mv": 11, "noise0_mv": 0, "margin_mv": 139}),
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
    ("victim_fired", "case", "vsaep_n goes low in the held read of a stored 1"),
    ("unsensed", "case", "does not fall in the signal read of a stored 1"),
    ("truncated", "case", "does not fall below"),
    ("garbled", "case", "not a number"),
    ("absent", "case", "cannot read the record"),
    ("clean", "no_signal", "no signal read of a stored 1, no signal read of a stored 0"),
    ("clean", "second_signal", "a second signal read"),
    ("clean", "absent", "cannot read the reads file"),
])
def test_bad_input_fails(record, reads, message, capsys):
    assert run(record, reads) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "margin_mv" not in captured.out


@pytest.mark.parametrize("option", [["--dout", "dout6"], ["--reference", "xarr.bt12", "xarr.bb12"],
                                    ["--level", "xarr.xmt.xc{row}_8_sn"]])
def test_missing_column_fails(option, capsys):
    assert run("clean", "case", *option) == 1
    err = capsys.readouterr().err
    assert "the record has no column" in err and option[1].format(row=0) in err
