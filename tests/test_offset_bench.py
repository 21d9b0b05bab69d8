import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "offset.sp"
CELL = ROOT / "cells" / "sense_amp.spice"
HEADER = """.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd=1.8 vblp=0.45
"""


def run_bench(tmp_path, shift=None, cell=True):
    """Run the offset bench at tt without mismatch, with an extra known step on bt's precharge."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set, so the offset bench cannot run")
    lines = BENCH.read_text().splitlines()
    body = "\n".join(lines[1:])
    if shift is not None:
        body = body.replace("vintop pt blp dc 0", f"vintop ptk blp dc 0\nvknown pt ptk dc {shift}")
    include = f".include {CELL}\n" if cell else ""
    deck = lines[0] + "\n" + HEADER.format(pdk=pdk) + include + body + "\n"
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.returncode, result.stdout + result.stderr


def offset_of(log):
    found = re.findall(r"^offset_mv\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, "offset_mv must be printed exactly once"
    return float(found[0])


@pytest.mark.parametrize("shift_mv", [5.0, -12.0])
def test_known_step_is_found_with_its_sign(tmp_path, shift_mv):
    code, log = run_bench(tmp_path, shift=f"{shift_mv}m")
    assert code == 0, log[-2000:]
    # bt already starts shift_mv higher, so it needs that much less from the input
    assert offset_of(log) == pytest.approx(-shift_mv, abs=0.3)


def test_missing_cell_fails(tmp_path):
    code, log = run_bench(tmp_path, cell=False)
    assert code != 0 or "offset_mv" not in log
    assert not re.search(r"^offset_mv\s*=", log, re.MULTILINE)
