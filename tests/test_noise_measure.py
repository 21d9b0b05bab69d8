import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_measure  # noqa: E402

CASES = ROOT / "tests/cases/noise_measure"
PAIRS = ["--pair", "noise1", "wlt0", "wlt2", "--pair", "noise0", "wlt1", "wlt3"]


def run(name, *extra):
    return noise_measure.main([str(CASES / f"{name}.txt"), *PAIRS, *extra])


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.fixture(autouse=True)
def no_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


@pytest.mark.parametrize("name, noise1, noise0", [("clean", 7.0, 4.0), ("swapped", 4.0, 7.0), ("reference_only", 6.0, 0.0)])
def test_known_noise(name, noise1, noise0, capsys):
    assert run(name, "--vdd", "1.8") == 0
    found = figures(capsys.readouterr().out)
    assert found["noise1_mv"] == pytest.approx(noise1, abs=0.01)
    assert found["noise0_mv"] == pytest.approx(noise0, abs=0.01)
    assert found["noise_mv"] == pytest.approx(max(noise1, noise0), abs=0.01)


def test_supply_from_the_corner(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run("clean") == 0
    assert figures(capsys.readouterr().out)["noise_mv"] == pytest.approx(7.0, abs=0.01)


def test_window_closes_before_the_word_line_falls():
    # the window ends where the earlier word line drops to 90 % of vdd, so only the first 10 % of the earlier
    # fall's 10 mV feedthrough is left; a window to the 50 % point would read 3 mV
    record = noise_measure.read_record(CASES / "late_fall.txt")
    assert 1000 * noise_measure.noise(record, "wlt0", "wlt2", "xarr.bt7", "xarr.bb7", 1.8) == pytest.approx(1.0, abs=0.05)


def test_aligned_by_rise_not_by_fall():
    # the aggressed pulses are 0.4 ns longer, so aligning by their fall would leave 60 mV of charge sharing
    record = noise_measure.read_record(CASES / "clean.txt")
    assert 1000 * noise_measure.noise(record, "wlt0", "wlt2", "xarr.bt7", "xarr.bb7", 1.8) == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("name, message", [("truncated", "does not fall"), ("garbled", "not a number"), ("absent", "cannot read")])
def test_bad_record_fails(name, message, capsys):
    assert run(name, "--vdd", "1.8") == 1
    captured = capsys.readouterr()
    assert message in captured.err and "noise_mv" not in captured.out


def test_missing_column_fails(capsys):
    assert run("clean", "--vdd", "1.8", "--positive", "xarr.bt8") == 1
    assert "xarr.bt8" in capsys.readouterr().err


def test_missing_supply_fails(capsys):
    assert run("clean") == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_word_line_that_never_rises_fails(capsys):
    assert run("clean", "--vdd", "4.0") == 1
    assert "never rises" in capsys.readouterr().err
