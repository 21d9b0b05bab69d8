import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import sequencer_flow  # noqa: E402
from sequencer_flow import FlowError  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def case(name):
    return (CASES / name).read_text()


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


# known answers

def test_worst_slacks_of_each_corner():
    assert sequencer_flow.worst_slacks(case("slow.log")) == {"setup": 0.0812, "hold": 0.3125}
    assert sequencer_flow.worst_slacks(case("fast.log")) == {"setup": 1.2040, "hold": -0.0150}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_is_the_least_in_either_order(order):
    corners = [("slow", {"setup": 0.0812, "hold": 0.3125}), ("fast", {"setup": 1.2040, "hold": -0.0150})][::order]
    assert sequencer_flow.worst_slack(dict(corners)) == -0.0150


def test_output_path_through_a_port_buffer():
    path = sequencer_flow.output_path(case("slow.log"))
    assert path["clk_to_out_ns"] == pytest.approx(1.8200, abs=1e-9)
    assert path["latency_ns"] == pytest.approx(0.6250, abs=1e-9)
    assert path["port"] == "rd"
    assert path["register"] == "rd$_DFFE_PN0P_"
    assert path["register_cell"] == "sky130_fd_sc_hd__dfrtp_1"
    assert path["output_cell"] == "sky130_fd_sc_hd__buf_6"


def test_output_path_counts_from_its_launch_edge():
    path = sequencer_flow.output_path(case("fast.log"))
    assert path["clk_to_out_ns"] == pytest.approx(0.6000, abs=1e-9)
    assert path["latency_ns"] == pytest.approx(0.2000, abs=1e-9)
    assert path["output_cell"] == "sky130_fd_sc_hd__dfrtp_1"


def test_output_path_without_a_clock_tree():
    path = sequencer_flow.output_path(case("slow_direct.log"))
    assert path["clk_to_out_ns"] == pytest.approx(0.9530, abs=1e-9)
    assert path["latency_ns"] == pytest.approx(0.0020, abs=1e-9)
    assert path["port"] == "wm[1]"
    assert path["output_cell"] == "sky130_fd_sc_hd__dfrtp_1"
    assert path["output_load_pf"] == pytest.approx(0.0177, abs=1e-9)
    assert sequencer_flow.output_path(case("slow.log"))["output_load_pf"] is None


def test_electrical_violators_counted_by_pin():
    assert sequencer_flow.electrical_violations(case("slow.log")) == 2
    assert sequencer_flow.electrical_violations(case("fast.log")) == 0


def test_clock_port_fanout_counts_like_any_pin():
    # reports of a run whose SDC still held every net to a fanout of 10, CLK included
    assert sequencer_flow.electrical_violations(case("slow_direct.log")) == 2
    assert sequencer_flow.electrical_violations(case("fast_direct.log")) == 1


def test_violator_outside_a_section_fails():
    text = "electrical checks begin\nclk 10 35 -25 (VIOLATED)\nelectrical checks end\n"
    with pytest.raises(FlowError, match="unread line"):
        sequencer_flow.electrical_violations(text)


def test_clock_pin_takes_the_larger_of_each_range():
    assert sequencer_flow.clock_pin(case("slow_direct.log")) == pytest.approx(
        {"pin_pf": 0.0573, "wire_pf": 0.0387, "total_pf": 0.0960, "loads": 35}, abs=1e-9)
    assert sequencer_flow.clock_pin(case("fast_direct.log")) == pytest.approx(
        {"pin_pf": 0.0683, "wire_pf": 0.0387, "total_pf": 0.1070, "loads": 35}, abs=1e-9)


def test_clock_pin_less_than_its_parts_fails():
    text = case("fast_direct.log").replace("Total capacitance: 0.1070", "Total capacitance: 0.0535")
    with pytest.raises(FlowError, match="less than its parts"):
        sequencer_flow.clock_pin(text)


def test_clock_pin_report_missing_in_a_tree_report_fails():
    with pytest.raises(FlowError, match="CLK pin"):
        sequencer_flow.clock_pin(case("slow.log"))


@pytest.mark.parametrize("name, count", [("route.log", 0), ("route_left.log", 2)])
def test_routing_violations_after_the_last_iteration(name, count):
    assert sequencer_flow.route_violations(case(name)) == count


def test_antenna_counts_nets_not_pins():
    assert sequencer_flow.antenna_violations(case("slow.log")) == 3


def test_unrouted_nets():
    assert sequencer_flow.unrouted_nets(case("slow.log")) == 1


def test_power_total_and_cycle_energy():
    power = sequencer_flow.total_power_w(case("typical.log"))
    assert power == pytest.approx(4.993369e-04, rel=1e-9)
    assert sequencer_flow.clock_period_ns(case("typical.log")) == 10.0
    assert sequencer_flow.energy_pj(power, 10.0) == pytest.approx(4.993369, rel=1e-9)
    assert sequencer_flow.energy_pj(power, 20.0) == pytest.approx(9.986738, rel=1e-9)


# garbled and missing reports fail

@pytest.mark.parametrize("parse", [
    sequencer_flow.worst_slacks, sequencer_flow.output_path, sequencer_flow.electrical_violations,
    sequencer_flow.route_violations, sequencer_flow.antenna_violations, sequencer_flow.unrouted_nets,
    sequencer_flow.total_power_w, sequencer_flow.clock_period_ns, sequencer_flow.clock_pin])
def test_garbled_report_fails(parse):
    with pytest.raises(FlowError):
        parse(case("garbled.log"))


@pytest.mark.parametrize("parse", [
    sequencer_flow.worst_slacks, sequencer_flow.output_path, sequencer_flow.electrical_violations,
    sequencer_flow.route_violations, sequencer_flow.antenna_violations, sequencer_flow.unrouted_nets,
    sequencer_flow.total_power_w, sequencer_flow.clock_period_ns, sequencer_flow.clock_pin])
def test_empty_report_fails(parse):
    with pytest.raises(FlowError):
        parse("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        sequencer_flow.read_report(tmp_path / "sta_slow.log")


def test_power_parts_must_add_up():
    text = case("typical.log").replace("4.993369e-04 100.0%", "9.986738e-04 100.0%")
    with pytest.raises(FlowError, match="sum"):
        sequencer_flow.total_power_w(text)


# the whole script on the case reports, with the flow and OpenROAD runs replaced

def fake_runs(reports):
    def run(command, log, cwd, environment):
        if command[0] == "make":
            route = Path(cwd) / sequencer_flow.ROUTE_LOG
            route.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / "route.log", route)
            Path(log).write_text("")
            return
        source = reports.get(environment["FLOW_CORNER"])
        if source:
            shutil.copy(CASES / source, log)
    return run


def run_main(tmp_path, monkeypatch, reports):
    monkeypatch.setattr(sequencer_flow, "environment_checked",
                        lambda: {"FLOW_HOME": "/flow", "PDK_ROOT": "/pdk", "PATH": ""})
    monkeypatch.setattr(sequencer_flow, "run", fake_runs(reports))
    return sequencer_flow.main(["--work", str(tmp_path / "work")])


REPORTS = {"slow": "slow_direct.log", "fast": "fast_direct.log", "typical": "typical.log"}


def test_figures_printed_last(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, REPORTS) == 0
    output = capsys.readouterr().out
    lines = output.splitlines()
    assert [line.split(" = ")[0] for line in lines[-4:]] == ["slack_ns", "violations", "clk_to_out_ns", "energy_pj"]
    found = figures("\n".join(lines[-4:]))
    assert found["slack_ns"] == pytest.approx(0.0470, abs=1e-9)
    # routing 0, antenna 0, unrouted 0; the CLK pin's capacitance at slow, its fanout at both corners
    assert found["violations"] == 3
    assert found["clk_to_out_ns"] == pytest.approx(0.9530, abs=1e-9)
    assert found["energy_pj"] == pytest.approx(4.9934, abs=1e-4)
    assert "into 17.7 fF" in output and "CLK pin at ff_n40C_1v95: 107.0 fF" in output
    assert (tmp_path / "work/design/config.mk").is_file() and (tmp_path / "work/design/sequencer.sv").is_file()


def test_figures_of_a_tree_report_need_the_clock_pin(tmp_path, monkeypatch, capsys):
    assert run_main(tmp_path, monkeypatch, {"slow": "slow.log", "fast": "fast.log", "typical": "typical.log"}) == 1
    assert "CLK pin" in capsys.readouterr().err


@pytest.mark.parametrize("reports", [
    {"slow": "slow_direct.log", "fast": "fast_direct.log"},
    {"slow": "slow_direct.log", "fast": "garbled.log", "typical": "typical.log"}])
def test_missing_or_garbled_report_exits_non_zero(tmp_path, monkeypatch, capsys, reports):
    assert run_main(tmp_path, monkeypatch, reports) == 1
    captured = capsys.readouterr()
    assert "slack_ns" not in captured.out and "sequencer_flow:" in captured.err


def test_failed_step_exits_non_zero(tmp_path, monkeypatch, capsys):
    def failing(command, log, cwd, environment):
        raise FlowError(f"{command[0]} exited with 2")
    monkeypatch.setattr(sequencer_flow, "environment_checked", lambda: {"FLOW_HOME": "/flow", "PDK_ROOT": "/pdk"})
    monkeypatch.setattr(sequencer_flow, "run", failing)
    assert sequencer_flow.main(["--work", str(tmp_path / "work")]) == 1
    assert "make exited with 2" in capsys.readouterr().err


def test_missing_tool_is_named(monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(ROOT))
    monkeypatch.setenv("PDK_ROOT", str(ROOT))
    monkeypatch.setenv("PATH", "")
    with pytest.raises(FlowError, match="not on PATH: make openroad yosys klayout"):
        sequencer_flow.environment_checked()
