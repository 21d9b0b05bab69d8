import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import liberty_delay  # noqa: E402
from liberty_delay import LibertyError, clock_to_output, output_drive  # noqa: E402

SMALL = (ROOT / "tests/cases/liberty/small.lib").read_text()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib"


def delays(cell, slew, load, text=SMALL):
    return clock_to_output(text, cell, "Q", "CLK", slew, load)


def test_grid_points_are_exact():
    assert delays("flop_a", 0.1, 0.01)["cell_rise"] == pytest.approx(1.0)
    assert delays("flop_a", 0.3, 0.03)["cell_rise"] == pytest.approx(4.0)


def test_slew_and_load_are_not_swapped():
    assert delays("flop_a", 0.1, 0.03)["cell_rise"] == pytest.approx(2.0)
    assert delays("flop_a", 0.3, 0.01)["cell_rise"] == pytest.approx(3.0)


def test_bilinear_middle_and_extrapolation():
    assert delays("flop_a", 0.2, 0.02)["cell_rise"] == pytest.approx(2.5)
    assert delays("flop_a", 0.1, 0.05)["cell_rise"] == pytest.approx(3.0)


def test_template_indexed_by_load_first():
    assert delays("flop_b", 0.1, 0.03)["cell_fall"] == pytest.approx(2.0)
    assert delays("flop_b", 0.3, 0.01)["cell_fall"] == pytest.approx(3.0)


@pytest.mark.parametrize("cell, worst", [("flop_a", 2.5), ("flop_b", 2.5)])
def test_cli_prints_the_slower_edge(cell, worst, capsys):
    path = ROOT / "tests/cases/liberty/small.lib"
    assert liberty_delay.main([str(path), "--cell", cell, "--slew", "0.2", "--load", "0.02"]) == 0
    assert f"delay_ns = {worst:.4f}" in capsys.readouterr().out


def test_missing_cell_and_arc_fail():
    with pytest.raises(LibertyError, match="no cell"):
        delays("flop_c", 0.1, 0.01)
    with pytest.raises(LibertyError, match="no timing arc"):
        clock_to_output(SMALL, "flop_a", "Q", "D", 0.1, 0.01)


def test_garbled_tables_fail():
    with pytest.raises(LibertyError, match="numbers"):
        delays("flop_a", 0.1, 0.01, SMALL.replace('"3.0, 4.0"', '"3.0, four"'))
    with pytest.raises(LibertyError, match="rows"):
        delays("flop_a", 0.1, 0.01, SMALL.replace('values ("1.0, 2.0", \\', 'values ( \\'))
    with pytest.raises(LibertyError, match="not closed"):
        delays("flop_a", 0.1, 0.01, SMALL[:SMALL.index('cell_fall ("slew_by_load")')])


def test_missing_file_fails(tmp_path, capsys):
    assert liberty_delay.main([str(tmp_path / "none.lib"), "--slew", "0.03", "--load", "0.011"]) == 1
    assert "liberty_delay:" in capsys.readouterr().err


def test_kit_flop_at_a_grid_point():
    result = delays("sky130_fd_sc_hd__dfxtp_1", 0.01, 0.0114722, KIT.read_text())
    assert result["cell_rise"] == pytest.approx(0.7685023, abs=1e-6)
    assert result["cell_fall"] == pytest.approx(0.6095784, abs=1e-6)


DRIVE = (ROOT / "tests/cases/liberty/drive.lib").read_text()


# at 0.2 ns and 20 fF: rise thresholds 20 and 80 %, fall thresholds 10 and 90 %
@pytest.mark.parametrize("cell, expected", [
    ("flop_r", {"rise_ns": 0.6, "fall_ns": 0.075, "rise_ohm": 10000, "fall_ohm": 2000, "launch_ns": 0.8}),
    ("flop_f", {"rise_ns": 0.1, "fall_ns": 0.45, "rise_ohm": 2000, "fall_ohm": 10000, "launch_ns": 0.875}),
])
def test_drive_known_answers(cell, expected):
    found = output_drive(DRIVE, cell, "Q", "CLK", 0.2, 0.02)
    assert found.keys() == expected.keys()
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_drive_slope_is_that_of_the_load_segment():
    text = DRIVE.replace('values ("1.0, 1.2", "1.0, 1.2");', 'values ("1.0, 1.2", "1.0, 1.6");', 1)
    assert output_drive(text, "flop_r", "Q", "CLK", 0.2, 0.02)["rise_ohm"] == pytest.approx(20000)
    assert output_drive(text, "flop_r", "Q", "CLK", 0.3, 0.02)["rise_ohm"] == pytest.approx(30000)


@pytest.mark.parametrize("change, message", [
    (("    slew_upper_threshold_pct_fall : 90.0;\n", ""), "slew_upper_threshold_pct_fall"),
    (("slew_lower_threshold_pct_rise : 20.0", "slew_lower_threshold_pct_rise : 90.0"), "not a rising pair"),
    (('time_unit : "1ns"', 'time_unit : "1ps"'), "units"),
    (("fall_transition", "fall_slew"), "no fall_transition"),
])
def test_drive_with_a_broken_library_fails(change, message):
    with pytest.raises(LibertyError, match=message):
        output_drive(DRIVE.replace(*change), "flop_r", "Q", "CLK", 0.2, 0.02)


def test_cli_prints_the_drive(capsys):
    path = ROOT / "tests/cases/liberty/drive.lib"
    assert liberty_delay.main([str(path), "--cell", "flop_f", "--slew", "0.2", "--load", "0.02", "--drive"]) == 0
    out = capsys.readouterr().out
    assert "launch_ns = 0.8750" in out and "fall_ohm = 10000" in out


def test_bridge_is_the_kit_register():
    """The sequencer's outputs in top/sequencer_cosim.spice: dfrtp_1 at 0.15 ns of clock slew and 17 fF, every edge
    at half supply at the flow's worst CLK pin to output delay (0.951 ns) with the rise ramp."""
    drive = output_drive(KIT.read_text(), "sky130_fd_sc_hd__dfrtp_1", "Q", "CLK", 0.15, 0.017)
    delay = max(delays("sky130_fd_sc_hd__dfrtp_1", 0.15, 0.017, KIT.read_text()).values())
    text = (ROOT / "top/sequencer_cosim.spice").read_text()
    fired = re.search(r"d_cosim\b.*\bdelay=([\d.]+)n", text)
    ramps = re.search(r"dac_bridge\b.*\bt_rise=([\d.]+)n t_fall=([\d.]+)n", text)
    resistors = re.findall(r"(?m)^r(\w+) \1_drive \1 ([\d.]+)k$", text)
    assert fired and ramps, "no delay on the d_cosim model or no ramps on the dac_bridge"
    assert float(fired[1]) + float(ramps[1]) / 2 == pytest.approx(0.951, abs=0.001)
    assert 0.951 > delay
    assert (float(ramps[1]), float(ramps[2])) == pytest.approx((drive["rise_ns"], drive["rise_ns"]), abs=0.001)
    assert len(resistors) == 25
    assert all(float(value) * 1000 == pytest.approx(max(drive["rise_ohm"], drive["fall_ohm"]), rel=1e-3)
               for _, value in resistors)
