import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import access_time  # noqa: E402

CASES = ROOT / "tests/cases/access_time"
EXPECT = CASES / "case.expect"

# the slowest bit of each case and edge of go as make_cases.py draws it, ns
SLOWEST = {
    "top1_slowest": {("top1", "rise"): 3.7, ("top1", "fall"): 3.9, ("top0", "rise"): 3.2, ("top0", "fall"): 3.1,
                     ("bottom1", "rise"): 3.3, ("bottom1", "fall"): 3.6,
                     ("bottom0", "rise"): 3.5, ("bottom0", "fall"): 3.4},
    "top0_slowest": {("top1", "rise"): 3.5, ("top1", "fall"): 3.2, ("top0", "rise"): 4.1, ("top0", "fall"): 3.8,
                     ("bottom1", "rise"): 3.6, ("bottom1", "fall"): 3.1,
                     ("bottom0", "rise"): 3.3, ("bottom0", "fall"): 3.7},
    "bottom1_slowest": {("top1", "rise"): 3.3, ("top1", "fall"): 3.4, ("top0", "rise"): 3.3, ("top0", "fall"): 3.1,
                        ("bottom1", "rise"): 3.5, ("bottom1", "fall"): 4.2,
                        ("bottom0", "rise"): 3.6, ("bottom0", "fall"): 3.2},
    "bottom0_slowest": {("top1", "rise"): 3.5, ("top1", "fall"): 3.2, ("top0", "rise"): 3.2, ("top0", "fall"): 3.6,
                        ("bottom1", "rise"): 3.7, ("bottom1", "fall"): 3.3,
                        ("bottom0", "rise"): 4.3, ("bottom0", "fall"): 3.4},
}
WHERE = {
    "top1_slowest": "top1 (top mat, physical 1), cycle 6, read of row 3 on wlt3 after a falling edge of go, DOUT[13]",
    "top0_slowest": "top0 (top mat, physical 0), cycle 15, read of row 4 on wlt4 after a rising edge of go, DOUT[0]",
    "bottom1_slowest": "bottom1 (bottom mat, physical 1), cycle 12, read of row 12 on wlb4 after a falling edge of go,"
                       " DOUT[6]",
    "bottom0_slowest": "bottom0 (bottom mat, physical 0), cycle 9, read of row 11 on wlb3 after a rising edge of go,"
                       " DOUT[12]",
}

# CLK to go by its edge, go to the word line by mat, word line to saep_n, pulse, saep_n to dlat, saen, sar_n
CLK_GO = {"rise": 0.8, "fall": 0.85}
GO_WL = {"top": 0.7, "bottom": 0.75}
PATH = {"wl_saep": 0.45, "saep_pulse": 0.55, "saep_dlat": 0.2, "saep_saen": 0.05, "saep_sar": 0.1}


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def run(name, capsys, expect=EXPECT):
    assert access_time.main([str(CASES / f"{name}.txt"), str(expect)]) == 0
    return capsys.readouterr().out


@pytest.mark.parametrize("name", SLOWEST)
def test_each_case_and_the_slowest(name, capsys):
    found = figures(run(name, capsys))
    slowest = SLOWEST[name]
    case_times = {case: max(value for key, value in slowest.items() if key[0] == case) for case in access_time.CASES}
    for case, value in case_times.items():
        assert found[f"t_{case}_ns"] == pytest.approx(value, abs=1e-3), case
    assert found["t_rise_ns"] == pytest.approx(max(case_times["top1"], case_times["bottom0"]), abs=1e-3)
    assert found["t_fall_ns"] == pytest.approx(max(case_times["top0"], case_times["bottom1"]), abs=1e-3)
    assert found["t_access_ns"] == pytest.approx(max(slowest.values()), abs=1e-3)


@pytest.mark.parametrize("name", SLOWEST)
def test_slowest_case_is_named(name, capsys):
    assert f"slowest case: {WHERE[name]}\n" in run(name, capsys)


def test_slowest_bit_of_each_direction_is_named(capsys):
    out = run("top1_slowest", capsys)
    assert "slowest rise: DOUT[13], cycle 6" in out and "slowest fall: DOUT[5], cycle 12" in out


@pytest.mark.parametrize("name", SLOWEST)
def test_path_of_the_slowest_case(name, capsys):
    found = figures(run(name, capsys))
    case, go = max(SLOWEST[name], key=SLOWEST[name].get)
    expected = {**PATH, "clk_go": CLK_GO[go], "go_wl": GO_WL["bottom" if case.startswith("bottom") else "top"]}
    strobe = sum(expected[segment] for segment in ("clk_go", "go_wl", "wl_saep", "saep_pulse", "saep_dlat"))
    expected["dlat_dout"] = max(SLOWEST[name].values()) - strobe
    for segment, value in expected.items():
        assert found[f"path_{segment}_ns"] == pytest.approx(value, abs=1e-3), segment
    assert found["path_sum_ns"] == pytest.approx(found["t_access_ns"], abs=1e-3)


@pytest.mark.parametrize("name", SLOWEST)
def test_path_table_has_every_case_and_edge(name, capsys):
    rows = [line for line in run(name, capsys).splitlines() if ", go " in line]
    keys = [tuple(word.strip() for word in row.split(",")[:2]) for row in rows]
    assert keys == [(case, f"go {go}") for case in access_time.CASES for go in ("rise", "fall")]
    expected = [SLOWEST[name][case, go] for case in access_time.CASES for go in ("rise", "fall")]
    assert [float(row.split()[-1]) for row in rows] == pytest.approx(expected, abs=1e-3)


def test_last_crossing_counts(capsys):
    found = figures(run("bounce", capsys))
    assert found["t_top1_ns"] == pytest.approx(4.9, abs=1e-3)
    assert found["t_access_ns"] == pytest.approx(4.9, abs=1e-3)
    assert found["path_dlat_dout_ns"] == pytest.approx(2.15, abs=1e-3)


@pytest.mark.parametrize("name, message", [("stuck", "DOUT[7] does not rise in cycle 9"),
                                           ("glitch", "DOUT[9] does not stay"),
                                           ("truncated", "ends before"), ("garbled", "not a number"),
                                           ("absent", "cannot read")])
def test_bad_record_fails(name, message, capsys):
    assert access_time.main([str(CASES / f"{name}.txt"), str(EXPECT)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err and "t_access_ns" not in captured.out


def shortened(tmp_path, *lines):
    text = EXPECT.read_text()
    for line in lines:
        assert line in text
        text = text.replace(line, line.split()[0] + " idle - -")
    (tmp_path / "short.expect").write_text(text)
    return tmp_path / "short.expect"


def fails(capsys, expect=EXPECT, record=CASES / "top1_slowest.txt"):
    assert access_time.main([str(record), str(expect)]) == 1
    captured = capsys.readouterr()
    assert "t_access_ns" not in captured.out
    return captured.err


def test_a_case_never_timed_fails(tmp_path, capsys):
    err = fails(capsys, shortened(tmp_path, "9 read 11 ffff", "16 read 11 ffff"))
    assert "turns DOUT over on bottom0 (bottom mat, physical 0)\n" in err


def test_a_case_timed_on_one_edge_of_go_only_fails(tmp_path, capsys):
    # without the read of row 11, the read of row 4 in cycle 10 leaves DOUT at 0000
    err = fails(capsys, shortened(tmp_path, "9 read 11 ffff"))
    assert "times top0 (top mat, physical 0) after a falling edge of go\n" in err


def test_a_case_timed_on_some_bits_only_fails(tmp_path, capsys):
    # row 3 read as 00ff in cycle 6: top1 after a falling edge of go turns over the low byte only
    (tmp_path / "part.expect").write_text(EXPECT.read_text().replace("6 read 3 ffff", "6 read 3 00ff"))
    err = fails(capsys, tmp_path / "part.expect")
    assert "times top1 (top mat, physical 1) after a falling edge of go on DOUT 8, 9, 10, 11, 12, 13, 14, 15\n" in err


@pytest.mark.parametrize("column", ["dout0", "go", "xcore.xrails.saep_n", "xcore.xrails.wlt3"])
def test_missing_column_fails(column, tmp_path, capsys):
    lines = (CASES / "top1_slowest.txt").read_text().splitlines()
    index = lines[1].split().index(f"v({column})")
    kept = [" ".join(word for place, word in enumerate(line.split()) if place != index) for line in lines[1:]]
    (tmp_path / "record.txt").write_text("\n".join(kept) + "\n")
    assert column in fails(capsys, record=tmp_path / "record.txt")
