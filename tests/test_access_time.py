import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import access_time  # noqa: E402

CASES = ROOT / "tests/cases/access_time"
EXPECT = CASES / "case.expect"


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


@pytest.mark.parametrize("name, rise, fall", [("fall_slower", 2.4, 3.1), ("rise_slower", 3.7, 2.5)])
def test_slowest_bit_of_each_direction(name, rise, fall, capsys):
    assert access_time.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["t_rise_ns"] == pytest.approx(rise, abs=1e-3)
    assert found["t_fall_ns"] == pytest.approx(fall, abs=1e-3)
    assert found["t_access_ns"] == pytest.approx(max(rise, fall), abs=1e-3)


def test_slowest_bit_is_named(capsys):
    access_time.main([str(CASES / "fall_slower.txt"), str(EXPECT)])
    out = capsys.readouterr().out
    assert "slowest rise: DOUT[13], cycle 6" in out and "slowest fall: DOUT[2], cycle 8" in out


@pytest.mark.parametrize("name, message", [("stuck", "DOUT[7] does not fall in cycle 8"),
                                           ("glitch", "DOUT[9] does not stay"),
                                           ("truncated", "ends before"), ("garbled", "not a number"),
                                           ("absent", "cannot read")])
def test_bad_record_fails(name, message, capsys):
    assert access_time.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "t_access_ns" not in captured.out


def test_a_sequence_without_a_falling_read_fails(tmp_path, capsys):
    (tmp_path / "rise_only.expect").write_text(EXPECT.read_text().replace("8 read 4 0000", "8 idle - -"))
    assert access_time.main([str(CASES / "fall_slower.txt"), str(tmp_path / "rise_only.expect")]) == 1
    assert "fall" in capsys.readouterr().err


def test_missing_dout_column_fails(tmp_path, capsys):
    lines = (CASES / "fall_slower.txt").read_text().splitlines()
    kept = [line if line.startswith("#") else " ".join(line.split()[:-1]) for line in lines]
    (tmp_path / "record.txt").write_text("\n".join(kept) + "\n")
    assert access_time.main([str(tmp_path / "record.txt"), str(EXPECT)]) == 1
    assert "dout0" in capsys.readouterr().err
