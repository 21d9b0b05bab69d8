import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASES = ROOT / "tests/cases/logic"


def run_script(arguments, capsys):
    logic_bench.main([str(argument) for argument in arguments])
    return capsys.readouterr()


def run_case(name, tmp_path, monkeypatch, capsys):
    """The script on the case's own two benches, with empty files for the sequencer and model."""
    stub = tmp_path / "stub.sv"
    stub.write_text("")
    monkeypatch.setattr(logic_bench, "BENCH_DIR", CASES / name)
    return run_script(["--sequencer", stub, "--model", stub, "--work", tmp_path / "run"], capsys)


# count lines

def test_count_is_read():
    text = "seed 1\nFAIL 10.0 ns: refresh of row 2 not started\nfailures = 17\n"
    assert logic_bench.parse_count(text, "failures") == 17
    assert logic_bench.parse_count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("line", ["failures = 3 of 40", "failures = -2", "failures = 1.5", "failures =", "failures=3"])
def test_garbled_count_fails(line):
    with pytest.raises(BenchError, match="garbled"):
        logic_bench.parse_count(f"{line}\n", "failures")


def test_missing_count_fails():
    with pytest.raises(BenchError, match="no failures count"):
        logic_bench.parse_count("3866 reads, 3863 writes\n", "failures")


def test_two_counts_fail():
    with pytest.raises(BenchError, match="2 lines"):
        logic_bench.parse_count("failures = 0\nfailures = 4\n", "failures")


# the script on benches with known output

def test_known_outputs(tmp_path, monkeypatch, capsys):
    output = run_case("known", tmp_path, monkeypatch, capsys)
    assert output.out.splitlines() == ["failures = 5", "unknown_outputs = 2"]
    assert "refresh of row 6 not started" in output.err
    assert "second assertion" in output.err


@pytest.mark.parametrize("name, message", [
    ("missing", "no unknown_outputs count"),
    ("garbled", "garbled count"),
    ("fatal", "stopped: FATAL"),
    ("broken", "did not compile"),
])
def test_failed_bench_exits_non_zero(name, message, tmp_path, monkeypatch, capsys):
    with pytest.raises(SystemExit) as stop:
        run_case(name, tmp_path, monkeypatch, capsys)
    assert message in str(stop.value.code)
    assert "failures =" not in capsys.readouterr().out


def test_missing_model_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        run_script(["--model", tmp_path / "absent.sv", "--work", tmp_path], capsys)
    assert "no such file" in str(stop.value.code)


# the real benches on a slipped copy of the sequencer

def test_benches_catch_slips(tmp_path, capsys):
    text = (ROOT / "rtl/sequencer.sv").read_text()
    slips = [("wm <= we ? be : 2'b00;", "wm <= we ? {be[0], be[1]} : 2'b00;"),
             ("            d           <= 16'd0;\n", "")]
    for old, new in slips:
        assert text.count(old) == 1
        text = text.replace(old, new)
    copy = tmp_path / "sequencer.sv"
    copy.write_text(text)

    output = run_script(["--sequencer", copy, "--work", tmp_path / "run"], capsys)
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    assert int(figures["failures"]) > 0
    assert int(figures["unknown_outputs"]) > 0
    assert "DOUT" in output.err
