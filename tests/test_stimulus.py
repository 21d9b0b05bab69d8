import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import stimulus  # noqa: E402
from stimulus import idle, read, write  # noqa: E402


def sources(text):
    """{pin: [(ns, volts)]} of the PWL sources, {vdd} read as 1, and the CLK pulse's words."""
    joined = re.sub(r"\n\+ ?", " ", text)
    waves = {}
    for name, body in re.findall(r"(?m)^v(\w+) \w+ 0 pwl\(([^)]*)\)", joined):
        words = body.replace("{vdd}", "1").split()
        waves[name] = [(float(time.rstrip("n")), float(value)) for time, value in zip(words[::2], words[1::2])]
    pulse = re.search(r"(?m)^vclk clk_source 0 pulse\(([^)]*)\)", joined)[1].split()
    return waves, pulse


@pytest.fixture(params=[10.0, 8.0])
def generated(request, tmp_path):
    stimulus.main(["--out", str(tmp_path), "--period-ns", str(request.param)])
    return request.param, tmp_path


def test_every_edge_is_50_ps(generated):
    period, folder = generated
    waves, pulse = sources((folder / "function.inc").read_text())
    assert pulse[3:5] == ["0.05n", "0.05n"]
    ramps = [later[0] - earlier[0] for wave in waves.values() for earlier, later in zip(wave, wave[1:]) if later[1] != earlier[1]]
    assert ramps and all(ramp == pytest.approx(0.05) for ramp in ramps)


def test_pins_change_at_the_falling_edge(generated):
    period, folder = generated
    waves, pulse = sources((folder / "function.inc").read_text())
    delay, rise, width = (float(word.rstrip("n")) for word in (pulse[2], pulse[3], pulse[5]))
    assert float(pulse[6].rstrip("n")) == pytest.approx(period)
    first_fall = delay + rise + width
    starts = [earlier[0] for wave in waves.values() for earlier, later in zip(wave, wave[1:]) if later[1] != earlier[1]]
    for start in starts:
        cycles = (start - first_fall) / period
        assert cycles == pytest.approx(round(cycles)) and cycles >= 0
        assert (start + period / 2 - delay) % period == pytest.approx(0, abs=1e-9)


def test_checkerboard_words():
    assert [stimulus.checkerboard(row) for row in (0, 1, 7, 8, 9, 15)] == [0x5555, 0xAAAA, 0xAAAA, 0xAAAA, 0x5555, 0x5555]
    for row in range(16):
        physical = stimulus.checkerboard(row) ^ (0xFFFF if row >= 8 else 0)
        assert all((physical >> bit & 1) == ((bit + row) % 2 == 0) for bit in range(16))


def test_function_order_alternates_mats():
    rows = [cycle.row for cycle in stimulus.cycles(stimulus.function_sequence())[1:17]]
    assert rows == [0, 8, 1, 9, 2, 10, 3, 11, 4, 12, 5, 13, 6, 14, 7, 15]
    reads = [cycle for cycle in stimulus.cycles(stimulus.function_sequence()) if cycle.kind == "read"][:16]
    assert [cycle.row >= 8 for cycle in reads] == [True, False] * 8
    assert sorted(cycle.row for cycle in reads) == list(range(16))


@pytest.mark.parametrize("be, word", [(0b01, 0x12CD), (0b10, 0xAB34)])
def test_byte_enable_changes_only_its_byte(be, word):
    cycle_list = stimulus.cycles([write(5, 0x1234), write(5, 0xABCD, be=be), read(5)])
    assert cycle_list[3].kind == "read" and cycle_list[3].word == word
    assert (cycle_list[2].levels["be1"], cycle_list[2].levels["be0"]) == (be >> 1, be & 1)


def test_byte_write_in_the_function_expect(tmp_path):
    stimulus.main(["--out", str(tmp_path), "function"])
    rows = [line.split() for line in (tmp_path / "function.expect").read_text().splitlines()[4:]]
    written = [index for index, row in enumerate(rows) if row[1] == "write" and row[2] == "5"]
    before, after = int(rows[written[0]][3], 16), int(rows[written[1]][3], 16)
    assert after >> 8 == before >> 8 and after & 0xFF != before & 0xFF
    assert rows[written[1] + 1][1:] == ["read", "5", f"{after:04x}"]


def test_pin_levels_follow_the_operation():
    cycle_list = stimulus.cycles([write(0b1010, 0x8001), read(0b1010)])
    levels = cycle_list[1].levels
    assert [levels[f"a{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 1, 0]
    assert levels["din15"] == 1 and levels["din0"] == 1 and levels["din14"] == 0
    assert (levels["cs"], levels["we"], cycle_list[2].levels["we"]) == (1, 1, 0)
    assert cycle_list[0].levels["rst_n"] == 0 and levels["rst_n"] == 1


def test_owed_refresh_is_served_at_the_next_idle_cycle():
    operations = [write(0, 0), read(0, ref=True), write(1, 0, ref=True), idle(ref=True), idle(), idle(), idle()]
    cycle_list = stimulus.cycles(operations)
    assert [cycle.kind for cycle in cycle_list] == ["reset", "write", "read", "write", "refresh", "refresh", "refresh", "idle", "idle"]
    assert [cycle.row for cycle in cycle_list if cycle.kind == "refresh"] == [0, 1, 2]


def test_read_of_an_unwritten_word_is_refused():
    with pytest.raises(ValueError, match="row 4"):
        stimulus.cycles([write(4, 0x00FF, be=0b01), read(4)])


def test_committed_files_are_current(tmp_path):
    stimulus.main(["--out", str(tmp_path)])
    for path in sorted(tmp_path.iterdir()):
        committed = ROOT / "benches/stim" / path.name
        assert committed.read_text() == path.read_text(), f"{committed} is stale: run scripts/stimulus.py"
        assert committed.read_text()[1:].startswith(" generated by scripts/stimulus.py")


def test_energy_writes_every_row_then_refreshes_every_counter_step():
    cycle_list = stimulus.cycles(stimulus.energy_sequence())
    written = {cycle.row: cycle.word for cycle in cycle_list if cycle.kind == "write"}
    assert written == {row: stimulus.checkerboard(row) for row in range(16)}
    assert [cycle.row for cycle in cycle_list if cycle.kind == "refresh"] == [*range(16), 0]
    reads = [cycle for cycle in cycle_list if cycle.kind == "read"]
    assert [cycle.row for cycle in reads] == [0, 1] and reads[0].word ^ reads[1].word == 0xFFFF


def column(word, bit):
    return word >> bit & 1


def test_victim_pattern():
    words = [stimulus.victim_one(row) for row in range(4)]
    assert [column(word, 7) for word in words] == [1, 0, 1, 0]
    for word in words:
        # the reference column 11 stores the victim's data, and both have opposite neighbours
        assert column(word, 11) == column(word, 7)
        assert all(column(word, bit) != column(word, 7) for bit in (6, 8, 10, 12))
    with pytest.raises(ValueError, match="top mat"):
        stimulus.victim_one(8)


# the reads of the sensing benches, by cycle and row, and the rows written
@pytest.mark.parametrize("name, reads, written", [
    ("margin", [(3, 0), (4, 1), (5, 0), (6, 1)], [0, 1]),
    ("bump", [(13, 0), (14, 1), (15, 0), (16, 1)], [0, 1]),
])
def test_victim_reads_and_their_cycles(name, reads, written):
    cycle_list = stimulus.cycles(stimulus.SEQUENCES[name]())
    assert [(index, cycle.row) for index, cycle in enumerate(cycle_list) if cycle.kind == "read"] == reads
    assert sorted({cycle.row for cycle in cycle_list if cycle.kind == "write"}) == written


def victim_reads(name):
    """(index among reads and writes, parity of GO, cycle) of each read, and the reads and writes."""
    active = [cycle for cycle in stimulus.cycles(stimulus.SEQUENCES[name]()) if cycle.kind in ("read", "write")]
    return [(index, index % 2, cycle) for index, cycle in enumerate(active) if cycle.kind == "read"], active


@pytest.mark.parametrize("name", ["margin", "bump"])
def test_every_victim_read_follows_the_opposite_data(name):
    reads, active = victim_reads(name)
    for index, _, cycle in reads:
        before = active[index - 1]
        assert before.row < 8 and cycle.row < 8
        assert column(before.word, 7) != column(cycle.word, 7)


@pytest.mark.parametrize("name", ["margin", "bump"])
def test_reads_of_one_data_share_the_edge_of_go(name):
    reads, _ = victim_reads(name)
    for data in (0, 1):
        assert len({parity for _, parity, cycle in reads if column(cycle.word, 7) == data}) == 1


@pytest.mark.parametrize("name", ["margin", "bump"])
def test_one_signal_and_one_held_read_of_each_data(name):
    reads, _ = victim_reads(name)
    roles = sorted((column(cycle.word, 7), cycle.hold) for _, _, cycle in reads)
    assert roles == sorted((data, hold) for data in (0, 1) for hold in (False, True))
    assert {(column(cycle.word, 7), cycle.row) for _, _, cycle in reads} == {(1, 0), (0, 1)}


@pytest.mark.parametrize("name", ["margin", "bump"])
def test_held_reads_take_cells_that_an_active_read_restored(name):
    # a written 1 depends on the level it overwrites, so the held reads take cells that an active read restored
    # after the writes
    _, active = victim_reads(name)
    held = [index for index, cycle in enumerate(active) if cycle.kind == "read" and cycle.hold]
    assert len(held) == 2
    for index in held:
        history = [cycle for cycle in active[:index] if cycle.row == active[index].row]
        assert [(cycle.kind, cycle.hold) for cycle in history] == [("write", False), ("read", False)]


def test_bump_idles_through_the_ramp():
    cycle_list = stimulus.cycles(stimulus.bump_sequence())
    last_write = max(index for index, cycle in enumerate(cycle_list) if cycle.kind == "write")
    first_read = min(index for index, cycle in enumerate(cycle_list) if cycle.kind == "read")
    # the supply ramps over the idle cycles between the last write and the first read, 100 ns at 10 ns
    assert (first_read - last_write - 1) * 10 == 100
    assert all(cycle.kind == "idle" for cycle in cycle_list[last_write + 1:first_read])


def test_bump_reads_as_the_margin_does():
    def reads(name):
        return [(cycle.row, cycle.word, cycle.hold) for cycle in stimulus.cycles(stimulus.SEQUENCES[name]())
                if cycle.kind == "read"]

    assert reads("bump") == reads("margin")
