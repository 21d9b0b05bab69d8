import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import access_path  # noqa: E402
from function_check import CheckError, read_record  # noqa: E402

CASES = ROOT / "tests/cases/access_path"
HALF = 0.81
PERIOD = 10e-9

# the edges that make_cases.py draws, ns: (CLK's 50 % point, row, path)
READS = [
    (5.025, 3, {"clk_go": 0.9, "go_wl": 0.6, "wl_saep": 0.5, "saep_pulse": 0.6, "saep_dlat": 0.25,
                "saep_saen": 0.04, "saep_sar": 0.12, "dlat_dout": 0.3}),
    (15.025, 12, {"clk_go": 0.95, "go_wl": 0.7, "wl_saep": 0.45, "saep_pulse": 0.65, "saep_dlat": 0.3,
                  "saep_saen": -0.03, "saep_sar": 0.1, "dlat_dout": 0.2}),
]


def read_path(name, clock_ns, row, dout_ns, bit=5):
    clock = clock_ns * 1e-9
    return access_path.read_path(read_record(CASES / name), HALF, clock, clock + PERIOD, row, dout_ns * 1e-9, bit)


def path_of(name, read):
    clock, row, path = READS[read]
    return read_path(name, clock, row, clock + sum(path[segment] for segment, _ in access_path.SEGMENTS))


@pytest.mark.parametrize("read", [0, 1])
def test_segments_of_each_read(read):
    expected = READS[read][2]
    found = path_of("two_reads.txt", read)
    assert set(found) == set(expected)
    for segment, value in expected.items():
        assert found[segment] * 1e9 == pytest.approx(value, abs=1e-4), segment


def test_segments_add_up_to_clock_to_dout():
    found = path_of("two_reads.txt", 1)
    assert sum(found[segment] for segment, _ in access_path.SEGMENTS) * 1e9 == pytest.approx(3.25, abs=1e-4)


@pytest.mark.parametrize("row, line", [(0, "wlt0"), (3, "wlt3"), (7, "wlt7"), (8, "wlb0"), (12, "wlb4"), (15, "wlb7")])
def test_word_line_of_each_row(row, line):
    assert access_path.word_line(row) == "xcore.xrails." + line


def test_row_outside_the_array_fails():
    with pytest.raises(CheckError, match="row 16"):
        access_path.word_line(16)


def test_saen_and_sar_n_swapped_fail():
    with pytest.raises(CheckError, match="saen does not rise after .* it falls first"):
        path_of("swapped.txt", 0)


def test_word_line_of_the_other_read_fails():
    # row 3's line rises only in the first read
    with pytest.raises(CheckError, match="wlt3 does not move"):
        read_path("two_reads.txt", 15.025, 3, 19.0)


def test_dout_before_dlat_fails():
    with pytest.raises(CheckError, match=r"DOUT\[5\] crosses at 7.500 ns, not between"):
        read_path("two_reads.txt", 5.025, 3, 7.5)


def test_missing_node_fails():
    with pytest.raises(CheckError, match="no column xcore.xrails.dlat"):
        path_of("no_dlat.txt", 0)
