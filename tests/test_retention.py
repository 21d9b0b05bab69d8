import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import retention  # noqa: E402
from retention import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases/retention"
NODE = "v(xtop.xc0_7.sn)"
WORD_FALL = 5.15e-9


def hold(name, threshold=0.5):
    table = retention.read_table(CASES / name)
    return retention.retention_time(table["time"], table[NODE], table["v(wls)"], 1.8, threshold)


# hold records

def test_decay_crosses_at_known_time():
    elapsed, written = hold("decay.dat")
    assert elapsed == pytest.approx(1e-3 * math.log(1.8), rel=1e-3)
    assert written == pytest.approx(0.9, abs=1e-3)


def test_time_counts_from_the_word_line_fall():
    table = retention.read_table(CASES / "decay.dat")
    end = retention.crossing(table["time"], table[NODE], 0.5, falling=True)
    assert retention.crossing(table["time"], table["v(wls)"], 0.9, falling=True) == pytest.approx(WORD_FALL, abs=1e-12)
    assert hold("decay.dat")[0] == pytest.approx(end - WORD_FALL, rel=1e-9)


@pytest.mark.parametrize("threshold, message", [(0.55, "stays above"), (0.8, "already at or below")])
def test_rising_node_fails(threshold, message):
    with pytest.raises(MeasureError, match=message):
        hold("rising.dat", threshold)


def test_node_that_never_falls_to_the_level_fails():
    with pytest.raises(MeasureError, match="stays above"):
        hold("flat.dat")


def test_written_level_below_threshold_fails():
    with pytest.raises(MeasureError, match="already at or below"):
        hold("decay.dat", threshold=0.95)


def test_coarse_record_fails():
    times = [0.0, 1e-9, 2e-9, 1e-3, 2e-3]
    word = [1.8, 1.8, 0.0, 0.0, 0.0]
    node = [0.9, 0.9, 0.9, 0.6, 0.3]
    with pytest.raises(MeasureError, match="too coarse"):
        retention.retention_time(times, node, word, 1.8, 0.5)


# crossings

def test_rising_and_falling_edges_are_told_apart():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 1.0, 0.0, 0.0]
    assert retention.crossing(times, values, 0.25, falling=False) == pytest.approx(0.25)
    assert retention.crossing(times, values, 0.25, falling=True) == pytest.approx(2.75)
    with pytest.raises(MeasureError, match="never falls"):
        retention.crossing(times, values, 0.25, falling=True, after=3.0)


def test_record_that_only_rises_has_no_falling_crossing():
    with pytest.raises(MeasureError, match="never falls"):
        retention.crossing([0.0, 1.0, 2.0], [0.1, 0.5, 0.9], 0.3, falling=True)


# levels

@pytest.mark.parametrize("order", [1, -1])
def test_level_for_margin_in_either_order(order):
    levels = [0.47, 0.49, 0.51, 0.55, 0.62]
    margins = [0.005 + 0.5 * (level - 0.45) for level in levels]
    assert retention.level_for_margin(levels[::order], margins[::order], 0.030) == pytest.approx(0.50, abs=1e-9)


def test_level_for_margin_not_bracketed_fails():
    with pytest.raises(MeasureError, match="do not bracket"):
        retention.level_for_margin([0.47, 0.49], [0.010, 0.020], 0.030)


def test_margin_falling_with_level_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        retention.level_for_margin([0.47, 0.49, 0.51], [0.050, 0.030, 0.010], 0.030)


# reads

def test_read_margin_at_known_time_and_sign():
    table = retention.read_table(CASES / "read.dat")
    assert retention.read_margins(table, 1.8, [7]) == pytest.approx([0.035], abs=1e-4)


# records

@pytest.mark.parametrize("name, message", [("garbled.dat", "not a number"), ("truncated.dat", "2 values under 3"),
                                           ("headless.dat", "header"), ("missing.dat", "no such file")])
def test_broken_record_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        retention.read_table(CASES / name)


def test_short_transient_fails():
    table = retention.read_table(CASES / "decay.dat")
    with pytest.raises(MeasureError, match="before"):
        retention.complete("hold", table, 2 * table["time"][-1])


# decks

def test_blocks_in_the_netlist_are_used_without_includes():
    usable, includes, missing = retention.column_blocks(CASES / "blocks.spice")
    assert usable == {"precharge", "sense_amp", "column_io"}
    assert includes == [] and missing == {}


def test_block_with_other_ports_is_left_out():
    usable, includes, missing = retention.column_blocks(CASES / "placeholder.spice")
    assert "sense_amp" not in usable and "the netlist" in missing["sense_amp"]
    assert {"precharge", "column_io"} <= usable


def test_storage_nodes_of_an_extracted_mat_are_flat():
    assert retention.flat_names(CASES / "extracted.spice")
    assert not retention.flat_names(CASES / "blocks.spice")
    deck = retention.read_deck("h.spice", "n.spice", {"precharge"}, [], [0.5], 0.45, "read.dat", flat=True)
    assert ".ic v(xtop.xc0_1_sn)=0.500000" in deck and ".xc0_1.sn" not in deck


def test_read_deck_loads_only_usable_blocks():
    deck = retention.read_deck("h.spice", "n.spice", {"precharge", "column_io"}, [], [0.5, 0.6], 0.45, "read.dat")
    assert deck.count(" column_io") == 2 and " sense_amp" not in deck
    assert ".ic v(xtop.xc0_1.sn)=0.500000" in deck and ".ic v(xtop.xc0_3.sn)=0.600000" in deck
    assert ".ic v(xtop.xc0_2.sn)=0.450000" in deck


# ngspice

RC_DECK = """* rc discharge
v1 in 0 pwl(0 1 1n 1 1.01n 0)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 5n
wrdata rc.dat v(in) v(out)
quit
.endc
.end
"""


def test_ngspice_record_round_trip(tmp_path):
    table = retention.simulate(tmp_path, "rc", RC_DECK)
    start = retention.crossing(table["time"], table["v(in)"], 0.5, falling=True)
    end = retention.crossing(table["time"], table["v(out)"], 0.5, falling=True)
    assert end - start == pytest.approx(1e-9 * math.log(2), rel=0.03)


def test_failing_simulation_raises(tmp_path):
    deck = RC_DECK.replace("c1 out 0 1p", "m1 out in 0 0 nomodel w=1u l=1u")
    with pytest.raises(MeasureError, match="ngspice failed"):
        retention.simulate(tmp_path, "rc", deck)
