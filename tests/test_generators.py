# The netlist and bench generators, read as text

import re
import subprocess
import sys
from pathlib import Path

import pytest

import gen_benches
import gen_row_decoder
from benchgen import COLUMNS, EDGE_NS, ROWS, Waves, checkerboard, inverse, real_cell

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
    ("gen_benches.py", "benches", {"macro", "pilot", "access", "wake", "sleep", "powerup"}),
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
