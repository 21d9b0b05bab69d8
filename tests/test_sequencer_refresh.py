import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_bench(tmp_path, sources):
    image = tmp_path / "refresh_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)], check=True, cwd=ROOT)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=ROOT, timeout=60)
    found = re.search(r"^failures = (\d+)$", done.stdout, re.M)
    assert found, f"no failure count in the bench output:\n{done.stdout}{done.stderr}"
    return int(found[1]), done.stdout


def test_owed_refreshes_are_all_served(tmp_path):
    failures, text = run_bench(tmp_path, [ROOT / "rtl/sequencer.sv", ROOT / "tests/cases/sequencer/refresh_tb.sv"])
    assert failures == 0, text


def test_bench_catches_a_single_owed_flag(tmp_path):
    flag = (ROOT / "rtl/sequencer.sv").read_text().replace("owed <= owed + 1'b1;", "owed <= 1'b1;")
    assert flag != (ROOT / "rtl/sequencer.sv").read_text()
    copy = tmp_path / "sequencer_flag.sv"
    copy.write_text(flag)
    failures, _ = run_bench(tmp_path, [copy, ROOT / "tests/cases/sequencer/refresh_tb.sv"])
    assert failures > 0
