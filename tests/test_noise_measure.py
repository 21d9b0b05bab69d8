import math
import re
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
    assert list(found)[:3] == ["noise1_mv", "noise0_mv", "noise_mv"]
    assert all(name.startswith("share1_") for name in list(found)[3:])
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


def names(**changed):
    options = dict(victim=["xarr.bt7", "xarr.bb7"], reference=["xarr.bt11", "xarr.bb11"], strobe="vsaep_n",
                   reference_strobe="vsaep_n", supply="vdd", word_line="wlt{row}", live_strobe="saep_n")
    return noise_measure.lowered(Namespace(**{**options, **changed}), "live_strobe")


def sharing(record, **changed):
    period, reads = noise_measure.read_reads(CASES / "case.reads")
    return noise_measure.sharing(noise_measure.read_record(CASES / f"{record}.txt"), period, reads, names(**changed))


def shared(ns, feedthrough=0.0):
    """The split that make_cases.py writes for the held read of the 1, mV, ns after the word line's 50 % point."""
    return 200 * (1 - math.exp(-ns / 0.3)) + 2 * ns + feedthrough


# the word line begins to fall 3.95 ns after its 50 % point and is at 98 % of VDD 2 ps later, which leaves 0.4 mV of
# its 20 mV of feedthrough; at the line's 50 % fall the split would be 10 mV lower
SETTLED = 3.952
SETTLED_MV = shared(SETTLED, -0.4)


@pytest.mark.parametrize("record, sense", [("sharing", 0.45), ("sharing_late", 0.9)])
def test_known_sharing(record, sense):
    found = sharing(record)
    assert found["share1_sense_ns"] == pytest.approx(sense, abs=1e-4)
    assert found["share1_mv"] == pytest.approx(shared(sense), abs=0.02)
    assert found["share1_settled_mv"] == pytest.approx(SETTLED_MV, abs=0.02)
    assert found["share1_fraction"] == pytest.approx(shared(sense) / SETTLED_MV, abs=1e-4)
    assert found["share1_drift_mv"] == pytest.approx(SETTLED_MV - shared(SETTLED - 1), abs=0.02)
    assert found["share1_negative_line_mv"] == pytest.approx((SETTLED_MV - shared(sense)) / 2, abs=0.02)
    curve = {name: value for name, value in found.items() if name.endswith("ps_mv")}
    assert list(curve) == [f"share1_{step}00ps_mv" for step in range(3, 16)]
    for step, value in zip(range(3, 16), curve.values()):
        assert value == pytest.approx(shared(step / 10), abs=0.02)


def test_command_prints_the_sharing_figures(capsys):
    assert run("sharing") == 0
    found = figures(capsys.readouterr().out)
    assert found["noise_mv"] == 0.0
    assert found["share1_mv"] == pytest.approx(shared(0.45), abs=0.001)
    assert found["share1_settled_mv"] == pytest.approx(SETTLED_MV, abs=0.001)
    assert found["share1_fraction"] == pytest.approx(shared(0.45) / SETTLED_MV, abs=1e-4)
    assert found["share1_300ps_mv"] == pytest.approx(shared(0.3), abs=0.001)


@pytest.mark.parametrize("record, changed, message", [
    ("no_live_strobe", {}, "the record has no column saep_n"),
    ("sharing", {"live_strobe": "nsaep_n"}, "the record has no column nsaep_n"),
    ("sharing", {"victim": ["xarr.bb7", "xarr.bt7"]}, "a stored 1 must split positive"),
    ("sharing", {"strobe": "saep_n"}, "saep_n goes low in the held read of a stored 1"),
    ("victim_fired_one", {}, "vsaep_n goes low in the held read of a stored 1"),
    ("sensed_twice", {}, "saep_n falls 2 times in the held read of a stored 1"),
    ("never_sensed", {}, "saep_n falls 0 times in the held read of a stored 1"),
    ("short_pulse", {}, "wlt0 begins to fall 1.152 ns after its rise, before the curve ends"),
    ("cut_in_held_one", {}, "wlt0 rises at 31.050 ns and does not fall before the record ends"),
])
def test_bad_sharing_record_fails(record, changed, message):
    with pytest.raises(noise_measure.CheckError, match=re.escape(message)):
        sharing(record, **changed)


@pytest.mark.parametrize("record, message", [
    ("no_live_strobe", "the record has no column saep_n"),
    ("garbled", "not a number"),
    ("absent", "cannot read the record"),
])
def test_command_without_sharing_fails(record, message, capsys):
    assert run(record) == 1
    captured = capsys.readouterr()
    assert message in captured.err and captured.out == ""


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
