import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cycle_energy  # noqa: E402

CASES = ROOT / "tests/cases/cycle_energy"
EXPECT = CASES / "case.expect"

# 1.8 V times the charges written by make_cases.py
REFRESH_PJ = 1.8 * (0.5 * 0.9 + 0.18 + 0.12)
READ_PJ = 1.8 * 0.8 * 0.9


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


@pytest.mark.parametrize("name", ["clean", "branch_names"])
def test_known_energies(name, capsys):
    assert cycle_energy.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["e_cycle_pj"] == pytest.approx(REFRESH_PJ, abs=1e-3)
    assert found["e_read_pj"] == pytest.approx(READ_PJ, abs=1e-3)


def test_energy_by_block_and_idle_current(capsys):
    assert cycle_energy.main([str(CASES / "blocks.txt"), str(EXPECT), "--idle"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["e_buffer_pj"] == pytest.approx(0.4 * 1.8 * 0.5 * 0.9, abs=1e-3)
    assert found["e_sense_pj"] == pytest.approx(0.6 * 1.8 * 0.5 * 0.9, abs=1e-3)
    assert found["e_vblp_pj"] == pytest.approx(1.8 * 0.3, abs=1e-3)
    assert found["e_cycle_pj"] == pytest.approx(REFRESH_PJ, abs=1e-3)
    assert found["idle_ua"] == pytest.approx(0.03 + 0.05, abs=1e-4)


def test_idle_current_needs_its_window(capsys):
    assert cycle_energy.main([str(CASES / "short_tail.txt"), str(EXPECT), "--idle"]) == 1
    captured = capsys.readouterr()
    assert "idle window" in captured.err and "idle_ua" not in captured.out


def test_clipped_integral_of_a_ramp_through_zero():
    points = [(0.0, -1.0), (1.0, 3.0)]
    assert cycle_energy.integral(points) == pytest.approx(1.0)
    assert cycle_energy.integral(points, positive_only=True) == pytest.approx(9 / 8)
    assert cycle_energy.integral(points[::-1], positive_only=True) == pytest.approx(-9 / 8)


def test_window_interpolates_its_ends():
    points = cycle_energy.window([0.0, 2.0, 4.0], [0.0, 2.0, 0.0], 1.0, 3.0)
    assert points == [(1.0, 1.0), (2.0, 2.0), (3.0, 1.0)]
    assert cycle_energy.integral(points) == pytest.approx(3.0)


@pytest.mark.parametrize("name, message", [("flipped_vdd", "sign of i(vdd)"), ("no_vblp", "i(vblp)"),
                                           ("truncated", "ends before"), ("garbled", "not a number"),
                                           ("absent", "cannot read")])
def test_bad_record_fails(name, message, capsys):
    assert cycle_energy.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "e_cycle_pj" not in captured.out


def test_an_expect_file_without_refresh_fails(tmp_path, capsys):
    text = EXPECT.read_text().replace(" refresh 0 -", " idle - -").replace(" refresh 1 -", " idle - -")
    (tmp_path / "no_refresh.expect").write_text(text)
    assert cycle_energy.main([str(CASES / "clean.txt"), str(tmp_path / "no_refresh.expect")]) == 1
    assert "no refresh cycle" in capsys.readouterr().err
