import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import model_check  # noqa: E402
import model_mc  # noqa: E402
from retention import MeasureError  # noqa: E402

CASES = ROOT / "tests/cases/model_check"
VDD = 1.8


def record(name):
    return model_check.read_table(CASES / name)


# compare deck

def test_written_levels_after_the_word_line_falls():
    assert model_check.written_levels(record("compare.dat"), VDD, flat=True) == pytest.approx((0.88, -0.03), abs=1e-9)


def test_read_signals_at_the_sensing_instant():
    reads = model_check.transistor_reads(record("compare.dat"), VDD)
    assert reads[1] == pytest.approx(0.070, abs=1e-9)
    assert reads[0] == pytest.approx(-0.120, abs=1e-9)


def test_latch_state_before_the_third_edge():
    state = model_check.latch_state(record("compare.dat"))
    assert state["xarr.xc7.xrails.xsa.sp"] == pytest.approx(0.87, abs=1e-9)
    assert state["xarr.xc12.xrails.xsa.sr"] == pytest.approx(0.88, abs=1e-9)
    assert len(state) == 3 * len(model_check.LIVE)


def test_compare_record_that_stops_early_fails():
    table = record("compare.dat")
    short = {name: values[:-10] for name, values in table.items()}
    with pytest.raises(MeasureError, match="transient ended"):
        model_check.transistor_reads(short, VDD)


def test_sensing_instant_is_the_strobe_falling_through_half_supply():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    strobe = [1.8, 1.8, 0.0, 0.0, 1.8]
    split = [0.0, 0.1, 0.2, 0.3, 0.4]
    edge, signal = model_check.sensing_signal(times, split, strobe, VDD, 0.0, 4.0)
    assert edge == pytest.approx(1.5)
    assert signal == pytest.approx(0.15)
    with pytest.raises(MeasureError, match="does not fall"):
        model_check.sensing_signal(times, split, strobe, VDD, 0.0, 1.2)


def test_word_line_still_high_fails():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError, match="still above"):
        model_check.level_at_fall(times, [0.9] * 4, [1.8, 1.8, 1.8, 0.0], VDD, 0.0, 2.0)


# hold deck

def test_plate_gains_and_leakage_slopes():
    gains, slopes = model_check.hold_figures(record("hold.dat"), VDD, flat=True)
    assert [gain for _, gain in gains] == pytest.approx([0.70 + 0.01 * column for column in range(16)], abs=1e-6)
    assert [level for level, _ in gains] == pytest.approx([0.1 * column for column in range(16)], abs=1e-9)
    assert slopes[0][1] == pytest.approx(50.0, rel=1e-6)
    assert [slope for _, slope in slopes[1:]] == pytest.approx([-(10.0 + 5.0 * column) for column in range(1, 16)],
                                                                rel=1e-6)
    # each level is the middle of its slope's window, which ends 20 mV from the start or at the record's end
    assert slopes[0][0] == pytest.approx(0.010, abs=3e-4)
    assert slopes[15][0] == pytest.approx(1.5 - 0.010, abs=3e-4)


def test_plate_that_does_not_move_fails():
    table = record("hold.dat")
    table["v(plate)"] = [VDD] * len(table["time"])
    with pytest.raises(MeasureError, match="plate moved"):
        model_check.hold_figures(table, VDD, flat=True)


def test_slope_of_a_straight_decay():
    times = [index * 1e-6 for index in range(200)]
    level, slope = model_check.leak_slope(times, [1.0 - 200.0 * time for time in times], 0.0)
    assert slope == pytest.approx(-200.0)
    assert level == pytest.approx(0.99, abs=1e-6)


# capacitance deck

def test_capacitances_over_steady_currents():
    line, coupling, charges = model_check.capacitances(record("capacitance.dat"), VDD, [-0.03, 0.45, 0.9])
    assert line == pytest.approx(30e-15, rel=1e-3)
    assert coupling == pytest.approx(36e-18, rel=1e-3)
    assert [charge for _, charge in charges] == pytest.approx([0.0, 16.32e-15, 30.27e-15], rel=1e-3, abs=1e-18)
    assert model_check.chord(charges) == pytest.approx(30.27e-15 / 0.93, rel=1e-3)
    assert model_check.chord(charges[:2]) == pytest.approx(34e-15, rel=1e-3)


def test_coupling_of_the_wrong_sign_fails():
    table = record("capacitance.dat")
    table["i(vnbr)"] = [-current for current in table["i(vnbr)"]]
    with pytest.raises(MeasureError, match="negative"):
        model_check.capacitances(table, VDD, [-0.03, 0.45, 0.9])


def test_charge_of_a_triangle():
    assert model_check.charge([0.0, 1.0, 2.0], [0.0, 2.0, 0.0], 0.5, 2.0) == pytest.approx(2.0 - 0.25)


# table deck

def test_table_signals_and_access():
    signals, access = model_check.table_figures(record("table.dat"), VDD)
    expected = {"written0": -0.200, "zero": -0.190, "low": -0.100, "vblp": 0.004, "third": 0.060, "two_thirds": 0.110,
                "written": 0.150, "bumped": 0.160}
    assert signals == pytest.approx(expected, abs=1e-9)
    assert access == pytest.approx(3.2e-9, abs=1e-15)


def test_zero_point_goes_when_the_written_0_is_near_it():
    levels = {"written0": -0.005, "zero": 0.0, "low": 0.2, "vblp": 0.45, "third": 0.6, "two_thirds": 0.75,
              "written": 0.9, "bumped": 1.0}
    signals = {name: index / 10 for index, name in enumerate(model_check.TABLE_LEVELS)}
    table = model_check.signal_table(levels, signals)
    assert [level for level, _ in table] == [-0.005, 0.2, 0.45, 0.6, 0.75, 0.9, 1.0]
    levels["written0"] = -0.04
    assert len(model_check.signal_table(levels, signals)) == 8


# check deck

def test_check_levels_are_no_table_points():
    levels = model_check.check_levels(0.45, 1.05)
    assert sorted(levels) == list(model_check.LIVE)
    assert levels[5] == pytest.approx(0.1) and levels[6] == pytest.approx(0.325)
    assert [levels[column] for column in range(7, 13)] == pytest.approx([0.54, 0.6, 0.72, 0.78, 0.9, 0.96])
    assert sum(0.0 < level < 0.45 for level in levels.values()) >= 2
    assert sum(0.45 < level < 1.05 for level in levels.values()) >= 3


def test_check_signals_at_the_sensing_instant():
    expected = {5: -0.140, 6: -0.045, 7: 0.040, 8: 0.062, 9: 0.104, 10: 0.123, 11: 0.159, 12: 0.174}
    signals = model_check.column_signals(record("check.dat"), VDD, sorted(expected), "check")
    assert signals == pytest.approx(expected, abs=1e-9)


def test_check_record_without_a_column_fails():
    table = record("check.dat")
    del table["v(xarr.bb9)"]
    with pytest.raises(MeasureError, match=r"check: the record has no v\(xarr.bb9\)"):
        model_check.column_signals(table, VDD, model_check.LIVE, "check")


def test_check_record_that_stops_early_fails():
    table = {name: values[:-4] for name, values in record("check.dat").items()}
    with pytest.raises(MeasureError, match="transient ended"):
        model_check.column_signals(table, VDD, model_check.LIVE, "check")


def test_check_deck_holds_each_level():
    latches = {node: 0.5 for column in model_check.LIVE for node in model_check.latch_nodes(column)}
    levels = model_check.check_levels(0.45, 1.05)
    deck = model_check.table_deck("header.spice", "mat.spice", VDD, 0.45, levels, latches, True, "check")
    assert ".ic v(xarr.xmt.xc0_9_sn)=0.720000" in deck
    assert ".ic v(xarr.xmt.xc0_3_sn)=0.450000" in deck
    assert "wrdata check.dat" in deck
    with pytest.raises(MeasureError, match="must hold a level below vblp"):
        model_check.table_deck("header.spice", "mat.spice", VDD, 0.45, {**levels, 5: 0.6}, latches, True, "check")


# bank

def test_offsets_from_a_bisection_log():
    offsets = model_check.bank_offsets((CASES / "bank.log").read_text())
    assert offsets[0] == pytest.approx(-10e-3)
    assert offsets[3] == pytest.approx(2e-3)
    assert statistics.mean(offsets) == pytest.approx(-4.0e-3)
    assert statistics.stdev(offsets) == pytest.approx(4.0e-3 * (1.25 * 32 / 31) ** 0.5)


def test_offset_sigma_less_the_brackets_spread():
    offsets = model_check.bank_offsets((CASES / "bank.log").read_text())
    assert model_check.offset_sigma(offsets) == pytest.approx(1e-3 * (16 * 1.25 * 32 / 31 - 16 / 12) ** 0.5)
    assert model_check.offset_sigma([0.002, -0.002] * 16) < statistics.stdev([0.002, -0.002] * 16)


@pytest.mark.parametrize("name, message", [("bank_missing.log", "no offset for instance 31"),
                                           ("bank_garbled.log", "not 'bank_offset"),
                                           ("bank_open.log", "did not close")])
def test_broken_bank_logs_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        model_check.bank_offsets((CASES / name).read_text())


def test_second_offset_of_an_instance_fails():
    text = (CASES / "bank.log").read_text()
    with pytest.raises(MeasureError, match="a second offset"):
        model_check.bank_offsets(text + "bank_offset 3 0.0015 0.003\n")


# records

@pytest.mark.parametrize("name, message", [("garbled.dat", "not a number"), ("truncated.dat", "values under"),
                                           ("absent.dat", "no such file")])
def test_broken_records_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        record(name)


def test_interpolation_and_its_reach():
    assert model_check.interpolate(0.5, [0.0, 1.0], [1.0, 3.0]) == pytest.approx(2.0)
    assert model_check.interpolate(-0.04, [0.0, 1.0], [1.0, 3.0], reach=0.05) == pytest.approx(1.0)
    with pytest.raises(MeasureError, match="outside"):
        model_check.interpolate(-0.06, [0.0, 1.0], [1.0, 3.0], reach=0.05)
    with pytest.raises(MeasureError, match="do not ascend"):
        model_check.interpolate(0.5, [1.0, 0.0], [1.0, 3.0])


def test_polyline_keeps_the_corners():
    points = [(index * 0.1, min(index, 10) * 0.01) for index in range(21)]
    kept = model_check.polyline(points, tolerance=1e-4)
    assert kept == [points[0], points[10], points[20]]


# parameter file and model output

def test_parameter_file_has_every_line_the_model_reads():
    parameters = {"vdd": 1.8, "vblp": 0.45, "cb_cs": 0.9, "vw1": 0.93, "vw0": -0.04, "sigma_vw1": 0.013,
                  "sigma_vw0": 0.0004, "k_plate1": 0.77, "k_plate0": 0.72, "cc_cb": 0.0012, "mu_os": -0.0004,
                  "sigma_os": 0.0053, "t_access": 3.0e-9, "dv": [(-0.04, -0.21), (0.45, 0.004), (0.93, 0.14)],
                  "leak": [(0.0, 2.0), (1.0, -0.4)]}
    lines = model_check.parameter_text(parameters, "tt", 25).splitlines()
    assert lines[0].startswith("# ")
    words = [line.split() for line in lines[1:]]
    assert {word[0] for word in words} == set(model_check.PARAMETER_ORDER) | {"dv", "leak"}
    assert [float(word[1]) for word in words if word[0] == "dv"] == [-0.04, 0.45, 0.93]
    assert dict((word[0], float(word[1])) for word in words if len(word) == 2)["t_access"] == 3.0e-9


def test_model_reads_are_parsed():
    text = ("model_check data=1 level_v=1.049995 dv_mv=239.9980 ideal_mv=299.9975 dout=1\n"
            "model_check data=0 level_v=0.000000 dv_mv=-219.9998 ideal_mv=-224.9998 dout=0\n")
    reads = model_check.model_reads(text)
    assert reads[1] == pytest.approx((1.049995, 0.239998, 0.2999975, "1"))
    assert reads[0][1] == pytest.approx(-0.2199998)


@pytest.mark.parametrize("text, message", [
    ("model_check data=1 level_v=1.05 dv_mv=240 ideal_mv=300\n", "garbled"),
    ("model_check data=1 level_v=1.05 dv_mv=240 ideal_mv=300 dout=1\n", "no read of a 0"),
    ("", "no read of a 1 or a 0")])
def test_broken_model_output_fails(text, message):
    with pytest.raises(MeasureError, match=message):
        model_check.model_reads(text)


def test_model_bench_reads_its_table(tmp_path):
    # a table of straight lines, so the signals at the written levels are known; leakage is zero
    reads, levels = model_check.compare_model(tmp_path, CASES / "parameters.txt", 1.8)
    assert levels == {}
    assert reads[1][:3] == pytest.approx((1.0, 0.25, 0.55 / 2.0), abs=1e-6)
    assert reads[0][:3] == pytest.approx((-0.05, -0.25, -0.5 / 2.0), abs=1e-6)
    assert (reads[1][3], reads[0][3]) == ("1", "0")


def test_model_bench_reads_levels_between_its_table_points(tmp_path):
    # the same straight-line table: -0.125 V at 0.2 V, 0.25 / 0.55 * 0.25 V at 0.7 V, 0.275 V at 1.1 V
    _, levels = model_check.compare_model(tmp_path, CASES / "parameters.txt", 1.8, {5: 0.2, 7: 0.7, 12: 1.1})
    assert levels == pytest.approx({5: -0.125, 7: 0.25 * 0.25 / 0.55, 12: 0.275}, abs=1e-6)


def test_level_reads_are_parsed():
    text = "model_level column=5 level_v=0.100000 dv_mv=-141.3300\nmodel_level column=7 level_v=0.7 dv_mv=91.4\n"
    assert model_check.level_reads(text, {5: 0.1, 7: 0.7}) == pytest.approx({5: -0.14133, 7: 0.0914})


@pytest.mark.parametrize("text, message", [
    ("model_level column=5 level_v=0.1 dv_mv=-141.3\n", "no read of column 7"),
    ("model_level column=5 level_v=0.1 dv_mv=-141.3\nmodel_level column=7 level_v=0.7\n", "garbled"),
    ("model_level column=5 level_v=0.1 dv_mv=-141.3\nmodel_level column=7 level_v=0.7 dv_mv=9o.1\n", "not a number"),
    ("model_level column=5 level_v=0.1 dv_mv=-141.3\nmodel_level column=5 level_v=0.1 dv_mv=-141.3\n", "second read"),
    ("model_level column=5 level_v=0.1 dv_mv=-141.3\nmodel_level column=7 level_v=0.69 dv_mv=90\n", "placed at"),
    ("model_level column=6 level_v=0.1 dv_mv=-141.3\n", "holds no placed level")])
def test_broken_level_reads_fail(text, message):
    with pytest.raises(MeasureError, match=message):
        model_check.level_reads(text, {5: 0.1, 7: 0.7})


def test_monte_carlo_count_is_read():
    assert model_mc.count("FAIL draw 3 row 3: read aaaa, wrote 5555\nread_failures = 1\n", "read_failures") == 1
    with pytest.raises(MeasureError, match="garbled"):
        model_mc.count("read_failures = one\n", "read_failures")
    with pytest.raises(MeasureError, match="0 lines"):
        model_mc.count("failed_bits = 0\n", "read_failures")
