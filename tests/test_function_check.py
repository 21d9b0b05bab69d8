import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import function_check  # noqa: E402

CASES = ROOT / "tests/cases/function_check"
EXPECT = CASES / "case.expect"


def run(record, expect=EXPECT, *extra):
    return function_check.main([str(record), str(expect), *extra])


@pytest.fixture(autouse=True)
def no_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


@pytest.mark.parametrize("name, errors", [("clean", 0), ("clean_paired", 0), ("flipped_bit", 1), ("swapped_words", 2),
                                          ("write_changes_dout", 1), ("refresh_changes_dout", 1)])
def test_error_count(name, errors, capsys):
    assert run(CASES / f"{name}.txt", EXPECT, "--vdd", "1.8") == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"errors = {errors}"


def test_supply_from_the_corner(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert run(CASES / "flipped_bit.txt") == 0
    assert capsys.readouterr().out.splitlines()[-1] == "errors = 1"


def test_wrong_supply_makes_levels_undecided(capsys):
    assert run(CASES / "clean.txt", EXPECT, "--vdd", "3.3") == 1
    assert "undecided" in capsys.readouterr().err


@pytest.mark.parametrize("name, message", [("truncated", "ends before"), ("garbled", "not a number"),
                                           ("undecided", "undecided"), ("absent", "cannot read")])
def test_bad_record_fails(name, message, capsys):
    assert run(CASES / f"{name}.txt", EXPECT, "--vdd", "1.8") == 1
    captured = capsys.readouterr()
    assert message in captured.err and "errors =" not in captured.out


def test_missing_supply_fails(capsys):
    assert run(CASES / "clean.txt") == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    lines = (CASES / "clean.txt").read_text().splitlines()
    kept = [" ".join(line.split()[:-1]) if not line.startswith("#") else line for line in lines]
    (tmp_path / "record.txt").write_text("\n".join(kept) + "\n")
    assert run(tmp_path / "record.txt", EXPECT, "--vdd", "1.8") == 1
    assert "dout0" in capsys.readouterr().err


@pytest.mark.parametrize("edit, message", [(("read 3 1234", "read 3 12x4"), "hex"), (("cycles 9", "cycles 10"), "cycles"),
                                           (("5 write", "6 write"), "cycle 5 was due"), (("read 12 beef", "read 12 -"), "without")])
def test_bad_expect_fails(edit, message, tmp_path, capsys):
    (tmp_path / "case.expect").write_text(EXPECT.read_text().replace(*edit))
    assert run(CASES / "clean.txt", tmp_path / "case.expect", "--vdd", "1.8") == 1
    assert message in capsys.readouterr().err


def test_other_period_fails(tmp_path, capsys):
    (tmp_path / "case.expect").write_text(EXPECT.read_text().replace("period_ns 10", "period_ns 20"))
    assert run(CASES / "clean.txt", tmp_path / "case.expect", "--vdd", "1.8") == 1
    assert "period" in capsys.readouterr().err


def test_cases_are_current(tmp_path):
    before = {path.name: path.read_text() for path in CASES.iterdir() if path.suffix in (".txt", ".expect")}
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.HERE = tmp_path
    module.main()
    assert {path.name: path.read_text() for path in tmp_path.iterdir()} == before
