import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import cycle_energy  # noqa: E402

CASES = ROOT / "tests/cases/cycle_energy"
EXPECT = CASES / "case.expect"

# 1.8 V times the charges written by make_cases.py: pulses carry 0.9 ns of their peak in mA, and the refresh of
# row 8 after row 7 takes 0.3 pC more from VBLP
ROW_8_PJ = 1.8 * (2.0 * 0.9 + 0.18 + 0.12)
ROW_0_PJ = 1.8 * 2.2 * 0.9
MEAN_PJ = 1.8 * ((13 * 1.0 + 2.5 + 2.0 + 1.5) * 0.9 + 0.3) / 16
LAST_MEAN_PJ = 1.8 * ((13 * 1.0 + 2.5 + 1.5 + 2.2) * 0.9 + 0.3) / 16
READ_PJ = 1.8 * 0.8 * 0.9

# eight rising pins take 18 fC each and eight falling pins a 3.6 fC kick each
LOAD_PJ = 1.8 * (8 * 18e-3 + 8 * 3.6e-3)


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


@pytest.mark.parametrize("name", ["clean", "branch_names"])
def test_known_energies(name, capsys):
    assert cycle_energy.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["e_cycle_pj"] == pytest.approx(ROW_8_PJ, abs=1e-3)
    assert found["e_refresh_mean_pj"] == pytest.approx(MEAN_PJ, abs=1e-3)
    assert found["e_read_pj"] == pytest.approx(READ_PJ, abs=1e-3)
    assert found["e_read_noload_pj"] == pytest.approx(READ_PJ - LOAD_PJ, abs=1e-3)
    assert "costliest refresh: row 8 after row 7, cycle 25" in output


def test_the_step_with_most_flips_is_picked_over_a_dearer_one():
    period, cycles = cycle_energy.read_expect(EXPECT)
    found = cycle_energy.energies(cycle_energy.read_record(CASES / "clean.txt"), period, cycles)
    dearest = max(found["steps"], key=lambda step: step.total)
    assert (dearest.row, dearest.flips) == (3, 1)
    assert (found["costliest"].row, found["costliest"].previous, found["costliest"].flips) == (8, 7, 4)


def test_the_dearer_of_the_four_bit_steps_is_picked_as_the_last_step(capsys):
    assert cycle_energy.main([str(CASES / "last_step_dearest.txt"), str(EXPECT)]) == 0
    output = capsys.readouterr().out
    found = figures(output)
    assert found["e_cycle_pj"] == pytest.approx(ROW_0_PJ, abs=1e-3)
    assert found["e_refresh_mean_pj"] == pytest.approx(LAST_MEAN_PJ, abs=1e-3)
    assert "costliest refresh: row 0 after row 15, cycle 33" in output


def test_every_step_is_listed_once_and_the_first_refresh_is_no_step():
    period, cycles = cycle_energy.read_expect(EXPECT)
    found = cycle_energy.energies(cycle_energy.read_record(CASES / "clean.txt"), period, cycles)
    assert [(step.previous, step.row) for step in found["steps"]] == [(row, (row + 1) % 16) for row in range(16)]
    assert found["steps"][0].cycle == 18 and found["steps"][-1].cycle == 33


def test_energy_by_block_and_idle_current(capsys):
    assert cycle_energy.main([str(CASES / "blocks.txt"), str(EXPECT), "--idle"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["e_buffer_pj"] == pytest.approx(0.4 * 1.8 * 2.0 * 0.9, abs=1e-3)
    assert found["e_sense_pj"] == pytest.approx(0.6 * 1.8 * 2.0 * 0.9, abs=1e-3)
    assert found["e_vblp_pj"] == pytest.approx(1.8 * 0.3, abs=1e-3)
    assert found["e_cycle_pj"] == pytest.approx(ROW_8_PJ, abs=1e-3)
    assert found["idle_ua"] == pytest.approx(0.03 + 0.05, abs=1e-4)


def test_load_currents_are_no_supply():
    period, cycles = cycle_energy.read_expect(EXPECT)
    found = cycle_energy.energies(cycle_energy.read_record(CASES / "clean.txt"), period, cycles)
    assert list(found["read"].parts) == ["vdd"]
    assert found["read"].load * 1e12 == pytest.approx(LOAD_PJ, abs=1e-4)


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
                                           ("no_load", "DOUT load current i(vdout_loadN) for bit 5"),
                                           ("truncated", "ends before"), ("garbled", "not a number"),
                                           ("absent", "cannot read")])
def test_bad_record_fails(name, message, capsys):
    assert cycle_energy.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "e_cycle_pj" not in captured.out


@pytest.mark.parametrize("old, new, message", [
    (" refresh ", " idle ", "has 0 of the refresh counter's 16 steps"),
    ("33 refresh 0 -", "33 idle - -", "15 of the refresh counter's 16 steps, none into row 0"),
    ("25 refresh 8 -", "25 idle - -", "14 of the refresh counter's 16 steps, none into row 8, 9"),
    ("25 refresh 8 -", "25 refresh 9 -", "refresh of row 9 follows row 7"),
    ("25 refresh 8 -", "25 refresh x -", "refresh row 'x'"),
    ("35 read 1 aaaa", "35 read 1 5555", "no read that turns DOUT over")])
def test_a_sequence_without_its_steps_or_read_fails(old, new, message, tmp_path, capsys):
    text = EXPECT.read_text()
    assert old in text
    (tmp_path / "bad.expect").write_text(text.replace(old, new))
    assert cycle_energy.main([str(CASES / "clean.txt"), str(tmp_path / "bad.expect")]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "e_cycle_pj" not in captured.out
