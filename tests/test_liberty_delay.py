import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import liberty_delay  # noqa: E402
from liberty_delay import LibertyError, clock_to_output  # noqa: E402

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


def test_cosim_delay_is_the_kit_figure():
    figure = max(delays("sky130_fd_sc_hd__dfxtp_1", 0.03, 0.011, KIT.read_text()).values())
    used = re.search(r"d_cosim\b.*\bdelay=([\d.]+)n", (ROOT / "top/sequencer_cosim.spice").read_text())
    assert used, "no delay on the d_cosim model"
    assert float(used[1]) == pytest.approx(figure, abs=0.001)
