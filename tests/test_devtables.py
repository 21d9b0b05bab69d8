import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("devtables", ROOT / "scripts" / "devtables.py")
devtables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(devtables)


def columns():
    return [("nfet_01v8", 0.15, []), ("pfet_01v8", 0.5, [])]


def write_sweep(path, nfet, pfet, cap):
    rows = ["v-sweep a b c d e f g h cap"]
    for vgs in (0.5, 1.0):
        rows.append(" ".join(str(value) for value in (vgs, *nfet, *pfet, cap)))
    path.write_text("\n".join(rows) + "\n")


LOG = """leak 0.15 -3e-11
leak 0.5 -2e-11
leak 1.0 -1e-11
idle nfet_01v8 0.5 1e-15 6e-16
fo4 short 7e-11 9e-11
fo4 long 1e-9 2e-9
"""


def test_known_device(tmp_path):
    sweep = tmp_path / "sweep.txt"
    # nfet: 20 uA, 200 uS, 2 fF, 0.5 V; pfet current is negative
    write_sweep(sweep, (20e-6, 200e-6, 2e-15, 0.5), (-10e-6, 50e-6, 4e-15, -0.7), 3e-15)
    result = devtables.parse("tt", LOG, columns(), sweep)
    nfet = [row for row in result["sweep"] if row["device"] == "nfet_01v8"][0]
    pfet = [row for row in result["sweep"] if row["device"] == "pfet_01v8"][0]
    assert nfet["gm_id"] == pytest.approx(10.0)
    assert nfet["id_w_a_per_um"] == pytest.approx(20e-6 / devtables.SWEEP_WIDTH)
    assert nfet["ft_ghz"] == pytest.approx(200e-6 / (2 * math.pi * 2e-15) / 1e9)
    assert nfet["cgg_w_ff_per_um"] == pytest.approx(2 / devtables.SWEEP_WIDTH)
    assert pfet["gm_id"] == pytest.approx(5.0)
    assert pfet["vth"] == pytest.approx(0.7)
    assert result["cap"][0]["cgg_ff_per_um2"] == pytest.approx(
        3 / (devtables.CAP_WIDTH * devtables.CAP_LENGTH))
    assert [row["ioff_a_per_um"] for row in result["leak"]] == pytest.approx([3e-11, 2e-11, 1e-11])
    assert result["fo4"]["short"] == (7e-11, 9e-11)
    assert result["fo4"]["long"] == (1e-9, 2e-9)


def test_missing_delay_fails(tmp_path):
    sweep = tmp_path / "sweep.txt"
    write_sweep(sweep, (1e-6, 1e-5, 1e-15, 0.4), (-1e-6, 1e-5, 1e-15, -0.4), 1e-15)
    with pytest.raises(RuntimeError, match="missing results"):
        devtables.parse("tt", LOG.replace("fo4 long 1e-9 2e-9\n", ""), columns(), sweep)


def test_garbled_sweep_fails(tmp_path):
    sweep = tmp_path / "sweep.txt"
    sweep.write_text("v-sweep a\n0.5 not-a-number\n")
    with pytest.raises(ValueError):
        devtables.parse("tt", LOG, columns(), sweep)
