import sys
from argparse import Namespace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import noise_measure  # noqa: E402

CASES = ROOT / "tests/cases/noise_measure"


def run(record, reads="case", *extra):
    return noise_measure.main([str(CASES / f"{record}.txt"), str(CASES / f"{reads}.reads"), *extra])


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


@pytest.mark.parametrize("record, noise1, noise0", [
    ("clean", 7.0, 4.0),
    ("swapped", 4.0, 7.0),
    ("reference_only", 6.0, 0.0),
    ("both_move", 0.0, 6.0),
])
def test_known_noise(record, noise1, noise0, capsys):
    assert run(record) == 0
    found = figures(capsys.readouterr().out)
    assert list(found) == ["noise1_mv", "noise0_mv", "noise_mv"]
    assert found["noise1_mv"] == pytest.approx(noise1, abs=0.01)
    assert found["noise0_mv"] == pytest.approx(noise0, abs=0.01)
    assert found["noise_mv"] == pytest.approx(max(noise1, noise0), abs=0.01)


def test_window_closes_as_the_word_line_starts_to_fall():
    # the window ends where the word line drops to 90 % of vdd, so a tenth of the victim's 10 mV of feedthrough
    # over the fall is left; a window to the 50 % point would read 5 mV
    names = noise_measure.lowered(Namespace(victim=["xarr.bt7", "xarr.bb7"], reference=["xarr.bt11", "xarr.bb11"],
                                            strobe="vsaep_n", reference_strobe="vsaep_n", supply="vdd",
                                            word_line="wlt{row}"))
    record = noise_measure.read_record(CASES / "late_fall.txt")
    period, reads = noise_measure.read_reads(CASES / "case.reads")
    noise = noise_measure.held_noise(record, period, reads, names)
    assert {data: 1000 * value for data, value in noise.items()} == pytest.approx({1: 1.0, 0: 1.0}, abs=0.05)


def test_paired_change_is_taken_from_the_rise_to_the_window_end():
    # 3 less 1 at 3.5; from the record's start, past the window's end or with the reference added it would be 3 or 4
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    victim = [4.0, 5.0, 6.0, 7.0, 9.0]
    reference = [-1.0, -1.0, -0.5, 0.0, 0.0]
    assert noise_measure.paired_change(times, victim, reference, (1.0, 3.5)) == pytest.approx(2.0)


@pytest.mark.parametrize("record, reads, message", [
    ("victim_fired", "case", "vsaep_n goes low in the held read of a stored 0"),
    ("truncated", "case", "does not fall"),
    ("garbled", "case", "not a number"),
    ("absent", "case", "cannot read the record"),
    ("clean", "no_held", "no held read of a stored 1, no held read of a stored 0"),
    ("clean", "second_held", "a second held read"),
    ("clean", "garbled", "not 'edge_ns row data role'"),
    ("clean", "aggressed", "role one of signal, held"),
    ("clean", "absent", "cannot read the reads file"),
])
def test_bad_input_fails(record, reads, message, capsys):
    assert run(record, reads) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "noise_mv" not in captured.out


def test_reference_latch_that_fires_fails(capsys):
    assert run("reference_fired") == 0
    capsys.readouterr()
    assert run("reference_fired", "case", "--reference-strobe", "rsaep_n") == 1
    assert "rsaep_n goes low in the held read of a stored 1" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--reference", "xarr.bt12", "xarr.bb12"], ["--victim", "xarr.bt6", "xarr.bb7"],
                                    ["--word-line", "wlb{row}"], ["--supply", "vdd_io"]])
def test_missing_column_fails(option, capsys):
    assert run("clean", "case", *option) == 1
    err = capsys.readouterr().err
    assert "the record has no column" in err and option[1].format(row=0) in err
