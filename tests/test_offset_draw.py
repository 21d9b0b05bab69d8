import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "offset_draw.sp"


def test_alter_keeps_the_mismatch_draw_and_reset_redraws_it(tmp_path):
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    # run a copy here, since ngspice leaves its model warnings in the folder it runs in
    deck = CASE.read_text().replace("../../cells/", f"{ROOT}/cells/")
    assert deck != CASE.read_text()
    (tmp_path / CASE.name).write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", CASE.name], cwd=tmp_path, env=environment,
                          capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(dvth_\w+_mv) = (\S+)", done.stdout, re.M))
    assert set(found) == {"dvth_loaded_mv", "dvth_after_alter_mv", "dvth_after_reset_mv"}, done.stdout[-2000:]
    loaded, altered, reset = (float(found[name]) for name in ("dvth_loaded_mv", "dvth_after_alter_mv", "dvth_after_reset_mv"))
    assert loaded != 0
    assert altered == loaded
    assert abs(reset - loaded) > 0.1
