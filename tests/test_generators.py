# The netlist and bench generators, read as text

import re
import subprocess
import sys
from pathlib import Path

import pytest

import gen_benches
import gen_cases
import gen_row_decoder
from benchgen import COLUMNS, EDGE_NS, ROWS, Waves, asleep_state, checkerboard, inverse, real_cell, storage_node

ROOT = Path(__file__).resolve().parent.parent
LAST = ROWS - 1
MEASURE = re.compile(r"meas tran (q(\d+)_c(\d+)) find v\(q(\d+)\) at=([\d.]+)n$")
LEVEL = re.compile(r"\(q(\d+)_c(\d+) (lt|gt) half\)")
CHANGE = re.compile(r"\(abs\(q(\d+)_c(\d+) - q(\d+)_c(\d+)\) gt half\)")
POINT = re.compile(r"([\d.]+)n \{(\d)\*vdd\}")


def schedule():
    """Cycle to (operation, word, expected bits) of the macro bench, typed out here rather than taken from the script."""
    operations = {}
    for word in range(ROWS):
        pattern = [(word + column) % 2 for column in range(COLUMNS)]
        operations[word] = ("write", word, pattern)
        operations[ROWS + 2 * word] = ("read", word, pattern)
        operations[ROWS + 2 * word + 1] = ("write", word, [1 - bit for bit in pattern])
        operations[3 * ROWS + word] = ("read", word, [1 - bit for bit in pattern])
    return operations


def parse(text):
    control = text[text.index(".control"):].splitlines()
    measures = {}
    for line in control:
        match = MEASURE.match(line)
        if match:
            name, column, cycle, probed, time = match.groups()
            assert column == probed
            measures[name] = (int(column), int(cycle), float(time))
    summed = " ".join(line for line in control if re.match(r"let bit_errors_\d+ = ", line))
    levels = [(int(column), int(cycle), relation) for column, cycle, relation in LEVEL.findall(summed)]
    changes = [tuple(int(value) for value in match) for match in CHANGE.findall(summed)]
    checked = int(next(line for line in control if line.startswith("let bits_checked = ")).split("=")[1])
    return measures, levels, changes, checked


def sources(text):
    waves = {}
    for line in text.splitlines():
        if line.startswith("v") and "_src 0 pwl(" in line:
            name = line.split()[0][1:-len("_src")]
            waves[name] = [(float(time), int(level)) for time, level in POINT.findall(line)]
    return waves


def level_at(points, time):
    return [level for start, level in points if start <= time][-1]


@pytest.fixture(scope="module")
def macro():
    return gen_benches.bench("macro", gen_benches.macro_operations(), (ROWS, 3 * ROWS))


# checkerboard

def test_checkerboard_neighbours_differ():
    for word in range(ROWS):
        bits = checkerboard(word)
        assert len(bits) == COLUMNS and set(bits) == {0, 1}
        assert all(bits[column] != bits[column + 1] for column in range(COLUMNS - 1))
        if word < ROWS - 1:
            below = checkerboard(word + 1)
            assert all(bits[column] != below[column] for column in range(COLUMNS))


def test_inverse_flips_every_bit():
    for word in range(ROWS):
        bits = checkerboard(word)
        flipped = inverse(bits)
        assert all(bit + other == 1 for bit, other in zip(bits, flipped))
        assert inverse(flipped) == bits


# real cells

@pytest.mark.parametrize("top, count", [("murrep_critical", 31), ("murrep", 256)])
def test_real_cell_count(top, count):
    cells = {(row, column) for row in range(ROWS) for column in range(COLUMNS) if real_cell(top, row, column)}
    assert len(cells) == count
    assert {(LAST, column) for column in range(COLUMNS)} | {(row, COLUMNS - 1) for row in range(ROWS)} <= cells


# waves

def test_waves_edges_centred():
    waves = Waves(["x"])
    waves.set("x", 2.0, 1)
    waves.set("x", 3.0, 1)
    waves.set("x", 7.0, 0)
    points = [(float(time), int(level)) for time, level in POINT.findall(waves.source("x"))]
    assert waves.source("x").startswith("vx_src x_src 0 pwl(")
    assert points[0] == (0.0, 0)
    half = EDGE_NS / 2
    assert points[1:] == [(pytest.approx(2.0 - half), 0), (pytest.approx(2.0 + half), 1),
                          (pytest.approx(7.0 - half), 1), (pytest.approx(7.0 + half), 0)]


def test_waves_start_low_without_edges():
    waves = Waves(["x", "y"])
    waves.set("y", 4.0, 0)
    assert [level for _, level in POINT.findall(waves.source("y"))] == ["0"]


def test_waves_can_start_high():
    waves = Waves(["x", "y"], high=("x",))
    waves.set("x", 2.0, 0)
    assert [(float(time), int(level)) for time, level in POINT.findall(waves.source("x"))] == \
        [(0.0, 1), (pytest.approx(2.0 - EDGE_NS / 2), 1), (pytest.approx(2.0 + EDGE_NS / 2), 0)]
    assert [level for _, level in POINT.findall(waves.source("y"))] == ["0"]


# start states

def ic_values(lines):
    values = {}
    for line in lines:
        assert line.startswith(".ic ")
        for node, value in re.findall(r"v\(([\w.]+)\)=(\S+)", line):
            values[node] = value
    return values


def test_asleep_state_is_granted_with_the_rail_clamped():
    words = {row: checkerboard(row) for row in range(ROWS)}
    values = ic_values(asleep_state("murrep", words, {"bl3": 0.05, "rbl": 0.002}))
    assert values["xdut.xsleep.grant"] == "{1*vdd}" and values["xdut.xsleep.grant_n"] == "{0*vdd}"
    assert values["xdut.xsleep.ready_q"] == "{0*vdd}" and values["xdut.xsleep.act_q"] == "{0*vdd}"
    assert values["xdut.xsleep.mx_s_n"] == "{0*vdd}" and values["xdut.vvdd"] == "{0*vdd}"
    assert values["xdut.bl3"] == "0.05" and values["xdut.rbl"] == "0.002"
    cells = [node for node in values if ".xcell" in node and node.endswith("_q")]
    assert len(cells) == ROWS * COLUMNS
    assert values["xdut.xcolumn0.xcell15_q"] == f"{{{checkerboard(15)[0]}*vdd}}"


def test_storage_nodes_are_named_as_extracted_in_drawn_columns_only():
    assert storage_node("murrep", 3, 0) == "xdut.xcolumn0.xcell3_q"
    assert storage_node("murrep_critical", 3, COLUMNS - 1, "qb") == "xdut.xcolumn15.xcell3_qb"
    assert storage_node("murrep_critical", ROWS - 1, 0) == "xdut.xcolumn0.xcell15.q"


# sleep and wake benches

@pytest.fixture(scope="module")
def wake():
    return gen_benches.wake_bench()


def test_wake_starts_asleep_from_the_long_sleep_state(wake):
    values = ic_values([line for line in wake.splitlines() if line.startswith(".ic ")])
    for c in range(COLUMNS):
        assert float(values[f"xdut.bl{c}"]) == gen_benches.LONG_SLEEP["bl"]
        assert float(values[f"xdut.blb{c}"]) == gen_benches.LONG_SLEEP["blb"]
    assert float(values["xdut.rbl"]) == gen_benches.LONG_SLEEP["rbl"]
    assert "vsleep_src sleep_src 0 pwl(0 {vdd} " in wake


def test_wake_write_has_sleep_after_its_edge_and_clock_held_high(wake):
    waves = sources(wake)
    rises = [time for (time, level), (_, before) in zip(waves["clk"][1:], waves["clk"]) if level and not before]
    falls = [time for (time, level), (_, before) in zip(waves["clk"][1:], waves["clk"]) if not level and before]
    write = next(time for time in rises if level_at(waves["we"], time) == 1)
    edge = write - EDGE_NS / 2
    assert f"{{({edge:g}+sleep_offset+{EDGE_NS / 2:g})*1e-9}} {{1*vdd}}" in wake
    assert ".param sleep_offset=0.3" in wake
    assert next(time for time in falls if time > write) - edge > gen_benches.VVDD_LOW_LIMIT_NS + 5
    assert level_at(waves["we"], edge) == 1
    assert [level_at(waves[f"d{c}"], edge) for c in range(COLUMNS)] == inverse(checkerboard(LAST))


def test_wake_compares_every_cell_and_both_reads(wake):
    control = wake[wake.index(".control"):]
    summed = " ".join(line for line in control.splitlines() if re.match(r"let bit_errors_\d+ = ", line))
    cells = set(re.findall(r"\(s(\d+)_(\d+) (?:lt|gt) half\)", summed))
    assert len(cells) == ROWS * COLUMNS
    assert len(re.findall(r"\(q\d+_first (?:lt|gt) half\)", summed)) == COLUMNS
    assert len(re.findall(r"\(q\d+_end (?:lt|gt) half\)", summed)) == COLUMNS
    written = inverse(checkerboard(LAST))
    for c in range(COLUMNS):
        assert f"(s{LAST}_{c} {'lt' if written[c] else 'gt'} half)" in summed
        assert f"(q{c}_end {'lt' if written[c] else 'gt'} half)" in summed
    held = " ".join(line for line in control.splitlines() if re.match(r"let clock_high_errors_\d+ = ", line))
    assert len(re.findall(r"_end (?:lt|gt) half\)", held)) == COLUMNS
    assert len(re.findall(rf"\(s{LAST}_\d+ (?:lt|gt) half\)", held)) == COLUMNS
    assert f"(t_vvdd_low_ns gt {gen_benches.VVDD_LOW_LIMIT_NS:g})" in held and "(t_vvdd_low gt t_clock_fall)" in held


def test_sleep_bench_starts_asleep():
    text = gen_benches.sleep_bench()
    values = ic_values([line for line in text.splitlines() if line.startswith(".ic ")])
    assert values["xdut.xsleep.grant"] == "{1*vdd}" and float(values["xdut.bl0"]) == gen_benches.LONG_SLEEP["bl"]
    assert sources(text)["sleep"] == [(0.0, 1)]


def test_sleep_race_prints_the_winner():
    text = gen_cases.sleep_race_bench()
    assert "let winner = new_errors lt old_errors" in text
    assert re.search(r"^print bit_errors winner ", text, re.M)


def test_sleep_after_read_follows_the_read_edge():
    text = gen_cases.sleep_short_bench()
    clock = sources(text)["clk"]
    rises = [time for (time, level), (_, before) in zip(clock[1:], clock) if level and not before]
    read_edge = rises[-1] - EDGE_NS / 2
    assert f"{{({read_edge + 0.3:g}+{EDGE_NS / 2})*1e-9}} {{1*vdd}}" in text
    assert level_at(sources(text)["we"], read_edge) == 0
    summed = " ".join(line for line in text.splitlines() if re.match(r"let read_sleep_errors_\d+ = ", line))
    written = inverse(checkerboard(LAST))
    for c in range(COLUMNS):
        assert f"(q{c}_grant {'lt' if written[c] else 'gt'} half)" in summed



# first edge raced against READY

TIMED = re.compile(r"\{\(([\w.+-]+)([+-])" + re.escape(f"{EDGE_NS / 2}") + r"\)\*1e-9\} \{(\d)\*vdd\}")


@pytest.fixture(scope="module")
def ready_race():
    return gen_cases.ready_race_bench()


def clock_points(text):
    line = next(line for line in text.splitlines() if line.startswith("vclk_src clk_src 0 pwl("))
    return [(time, sign, int(level)) for time, sign, level in TIMED.findall(line)]


def test_ready_race_is_current(ready_race):
    assert (ROOT / "benches" / "ready_race.sp").read_text() == ready_race


def test_ready_race_first_edge_is_a_parameter_and_the_second_is_fixed(ready_race):
    points = clock_points(ready_race)
    first = f"{gen_cases.READY_TT_NS - gen_cases.CLOCK_BUFFER_NS:g}+clock_offset"
    assert points[:2] == [(first, "-", 0), (first, "+", 1)]
    rises = [time for time, sign, level in points if sign == "+" and level == 1]
    assert len(rises) == 2 and "clock_offset" not in rises[1]
    assert float(rises[1]) > gen_cases.READY_TT_NS + 1 + gen_cases.CLOCK_HIGH_NS
    assert ".param clock_offset=" in ready_race and ".csparam clock_offset={clock_offset}" in ready_race
    assert "xdrv_clk clk clk_src vdd_io 0 sg13g2_buf_1" in ready_race
    assert "xready_delay " not in ready_race and "xclock_merge " not in ready_race


def test_ready_race_starts_asleep_from_the_long_sleep_state(ready_race):
    values = ic_values([line for line in ready_race.splitlines() if line.startswith(".ic ")])
    assert values["xdut.xsleep.grant"] == "{1*vdd}" and values["xdut.vvdd"] == "{0*vdd}"
    for c in range(COLUMNS):
        assert float(values[f"xdut.bl{c}"]) == gen_benches.LONG_SLEEP["bl"]
        assert float(values[f"xdut.blb{c}"]) == gen_benches.LONG_SLEEP["blb"]
    assert float(values["xdut.rbl"]) == gen_benches.LONG_SLEEP["rbl"]
    assert sources(ready_race)["sleep"][0] == (0.0, 1)
    assert sources(ready_race)["we"] == [(0.0, 0)]


def test_ready_race_compares_word_15_and_the_31_real_cells(ready_race):
    control = ready_race[ready_race.index(".control"):].splitlines()

    def summed(name):
        return " ".join(line for line in control if re.match(rf"let {name}_wave_\d+ = ", line))

    word = checkerboard(LAST)
    for name in ("taken", "read"):
        assert re.findall(r"\(v\(q(\d+)\) (lt|gt) half\)", summed(name)) == \
            [(str(c), "lt" if word[c] else "gt") for c in range(COLUMNS)]
    assert re.findall(r"\(v\(q(\d+)\) (lt|gt) half\)", summed("ignored")) == [(str(c), "gt") for c in range(COLUMNS)]
    cells = re.findall(r"\(v\((\S+)\) (lt|gt) half\)", summed("storage"))
    expected = [(storage_node("murrep_critical", r, c), "lt" if checkerboard(r)[c] else "gt")
                for r in range(ROWS) for c in range(COLUMNS) if real_cell("murrep_critical", r, c)]
    assert cells == expected and len(cells) == 31
    assert re.search(r"^print first_edge partial_errors late_edge_lost bit_errors ", "\n".join(control), re.M)


# macro bench of murrep_critical

def test_reads_compare_the_real_bits(macro):
    _, levels, _, _ = parse(macro)
    operations = schedule()
    compared = {}
    for column, cycle, _ in levels:
        compared.setdefault(cycle, []).append(column)
    assert set(compared) == {cycle for cycle, op in operations.items() if op[0] == "read"}
    for cycle, columns in compared.items():
        word = operations[cycle][1]
        assert sorted(columns) == (list(range(COLUMNS)) if word == LAST else [COLUMNS - 1])
    for first in (ROWS, 3 * ROWS):
        in_pass = [cycle for cycle in compared if first <= cycle < first + 2 * ROWS and operations[cycle][0] == "read"]
        assert sum(len(compared[cycle]) for cycle in in_pass) == 31


def test_expected_levels_are_the_checkerboard(macro):
    _, levels, _, _ = parse(macro)
    operations = schedule()
    for column, cycle, relation in levels:
        op, word, bits = operations[cycle]
        assert relation == ("lt" if bits[column] else "gt"), (column, cycle)


def test_writes_after_reads_check_q(macro):
    _, levels, changes, _ = parse(macro)
    operations = schedule()
    read_columns = {}
    for column, cycle, _ in levels:
        read_columns.setdefault(cycle, set()).add(column)
    checked = {}
    for column, cycle, before_column, before in changes:
        assert operations[cycle][0] == "write" and before == cycle - 1 and before_column == column
        checked.setdefault(cycle, set()).add(column)
    writes_after_reads = [cycle for cycle, op in operations.items() if op[0] == "write" and cycle > 0 and operations[cycle - 1][0] == "read"]
    assert sorted(checked) == sorted(writes_after_reads)
    for cycle in writes_after_reads:
        assert checked[cycle] == read_columns[cycle - 1]


def test_every_term_measured_once_inside_its_cycle(macro):
    measures, levels, changes, checked = parse(macro)
    named = {f"q{column}_c{cycle}" for column, cycle, _ in levels} | {f"q{column}_c{cycle}" for column, cycle, _, _ in changes}
    assert named == set(measures)
    assert checked == len(levels) + len(changes) == 93
    for column, cycle, time in measures.values():
        assert gen_benches.edge(cycle) < time < gen_benches.edge(cycle + 1) - EDGE_NS


def test_stimulus_matches_the_schedule(macro):
    waves = sources(macro)
    for cycle, (op, word, bits) in schedule().items():
        edge = gen_benches.edge(cycle)
        assert level_at(waves["clk"], edge - 1) == 0 and level_at(waves["clk"], edge + 1) == 1
        assert level_at(waves["ce"], edge) == 1
        assert level_at(waves["we"], edge) == (op == "write")
        assert sum(level_at(waves[f"a{bit}"], edge) << bit for bit in range(4)) == word
        if op == "write":
            assert [level_at(waves[f"d{column}"], edge) for column in range(COLUMNS)] == bits


def test_pilot_reads_word_15():
    measures, levels, changes, checked = parse(gen_benches.bench("pilot", gen_benches.pilot_operations(), (0, 2)))
    assert sorted((column, relation) for column, _, relation in levels) == \
        [(column, "lt" if (LAST + column) % 2 else "gt") for column in range(COLUMNS)]
    assert changes == [] and checked == COLUMNS


# generated files

@pytest.mark.parametrize("script, folder, names", [
    ("gen_tops.py", "cells", {"murrep", "murrep_critical"}),
    ("gen_benches.py", "benches", {"macro", "pilot", "access", "wake", "sleep", "powerup", "sleep_state", "vvdd_force"}),
    ("gen_cases.py", "benches", {"sleep_race", "sleep_short"}),
])
def test_generated_files_are_current(tmp_path, script, folder, names):
    subprocess.run([sys.executable, str(ROOT / "scripts" / script), str(tmp_path)], check=True, cwd=ROOT)
    written = {path.stem for path in tmp_path.iterdir()}
    assert names <= written
    for name in sorted(written):
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / folder / f"{name}.sp").read_text(), f"{folder}/{name}.sp"


def test_row_decoder_is_current():
    assert gen_row_decoder.build() == (ROOT / "cells" / "row_decoder.sp").read_text()


def test_asleep_sense_amplifiers_start_unbalanced_in_every_column():
    words = {ROWS - 1: checkerboard(ROWS - 1)}
    values = ic_values(asleep_state("murrep_critical", words, {}))
    assert values["xdut.xcolumn15.xsense_latch"] == "0" and values["xdut.xcolumn15.xsense_latchb"] == "0.001"
    assert values["xdut.xcolumn0.xsense.latch"] == "0" and values["xdut.xcolumn0.xsense.latchb"] == "0.001"
    assert sum(node.endswith("latchb") for node in values) == COLUMNS


def test_write_pulse_is_current_and_loads_rwl_as_the_tops():
    import gen_tops
    import gen_write_pulse
    text = (ROOT / "benches" / "write_pulse.sp").read_text()
    assert text == gen_write_pulse.HEAD + "\n".join(gen_write_pulse.fixture()) + "\n\n" + gen_write_pulse.TAIL
    top = (ROOT / "cells" / "murrep_critical.sp").read_text()
    load = next(line for line in top.splitlines() if line.startswith("xrwl_load "))
    assert load.replace(" vss", " 0") in text.splitlines()
    assert "\n".join(gen_tops.replica_row_loads(ground="0")) in text


def test_wake_reads_word_15_then_its_inverse_and_runs_a_50_mhz_clock_through_the_second_ramp(wake):
    waves = sources(wake)
    rises = [time for (time, level), (_, before) in zip(waves["clk"][1:], waves["clk"]) if level and not before]
    falls = [time for (time, level), (_, before) in zip(waves["clk"][1:], waves["clk"]) if not level and before]
    second = rises[0]
    assert level_at(waves["we"], second) == 0
    assert sum(level_at(waves[f"a{b}"], second) << b for b in range(4)) == LAST - 1
    assert checkerboard(LAST - 1) == inverse(checkerboard(LAST))
    control = wake[wake.index(".control"):]
    summed = " ".join(line for line in control.splitlines() if re.match(r"let bit_errors_\d+ = ", line))
    for c in range(COLUMNS):
        assert f"(q{c}_second {'lt' if checkerboard(LAST - 1)[c] else 'gt'} half)" in summed
    ramp, read = rises[-2], rises[-1]
    assert read - ramp == pytest.approx(20.0)
    assert f"{{({ramp - EDGE_NS / 2 - 1:g}+{EDGE_NS / 2:g})*1e-9}} {{0*vdd}}" in wake
    assert next(t for t in falls if t > ramp) - ramp == pytest.approx(10.0)
