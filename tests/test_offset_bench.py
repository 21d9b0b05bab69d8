import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
CELLS = ["precharge", "sense_amp", "column_io"]
HEADER = """.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.option reltol=1e-3 method=trap klu
.temp 25
.param vdd=1.8 vblp=0.45
"""


def run_bench(tmp_path, shift=None, cells=CELLS):
    """Run the offset bench at tt without mismatch, with an extra known step on bt's precharge."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the offset bench cannot run")
    lines = BENCH.read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include ../", f".include {ROOT}/")
    assert f".include {ROOT}/top/column.spice" in body
    if shift is not None:
        body = body.replace("vintop pt blp dc 0", f"vintop ptk blp dc 0\nvknown pt ptk dc {shift}")
    includes = "".join(f".include {ROOT}/cells/{cell}.spice\n" for cell in cells)
    deck = lines[0] + "\n" + HEADER.format(pdk=pdk) + includes + body + "\n"
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    return result.returncode, result.stdout + result.stderr


def offset_of(log):
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, "offset_mv must be printed exactly once"
    return float(found[0])


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    code, log = run_bench(tmp_path_factory.mktemp("nominal"))
    assert code == 0, log[-2000:]
    return offset_of(log)


@pytest.mark.parametrize("shift_mv", [5.0, -12.0])
def test_known_step_is_found_with_its_sign(tmp_path, nominal, shift_mv):
    code, log = run_bench(tmp_path, shift=f"{shift_mv}m")
    assert code == 0, log[-2000:]
    # bt already starts shift_mv higher, so it needs that much less from the input; the bisection's step is 0.31 mV
    assert offset_of(log) - nominal == pytest.approx(-shift_mv, abs=0.4)


def test_missing_cell_fails(tmp_path):
    code, log = run_bench(tmp_path, cells=[cell for cell in CELLS if cell != "sense_amp"])
    assert code != 0 or "offset_mv" not in log
    assert not re.search(r"^offset_mv\s*=", log, re.MULTILINE)
