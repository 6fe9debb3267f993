# The .control lines of the cycle bench, run by ngspice on small decks of PWL levels

import pytest

from gen_cases import SCAN_FUNCTIONS, crossings, edge_scan, level, scan_probes
from ngspice_deck import run_ngspice

HIGH = 1.2
EDGE = 0.05
PERIOD = 4.0
FIRST = 2.0
WORD = [1, 0] * 8
INVERSE = [0, 1] * 8
# real cells as in murrep_critical, cut to two columns of word 15 and column 15 of word 14
MEMORY = {(15, 0): 1, (15, 15): 0, (14, 15): 1}


def run_deck(folder, levels, control, stop_ns):
    """Run ngspice on signals given as (ns, 0 or 1) changes and .control lines; return the printed figures."""
    lines = ["* cycle measure test", f".param period={PERIOD:g}", ".csparam period={period}"]
    for name, changes in levels.items():
        points, level = [(0, changes[0][1] * HIGH)], changes[0][1]
        for time, new in changes[1:]:
            points += [(time - EDGE / 2, level * HIGH), (time + EDGE / 2, new * HIGH)]
            level = new
        points.append((stop_ns, level * HIGH))
        lines += [f"v{name} {name} 0 pwl(" + " ".join(f"{time:g}n {volts:g}" for time, volts in points) + ")",
                  f"r{name} {name} 0 1k"]
    lines += [f".tran 0.01n {stop_ns:g}n", ".control", "run", "let half = 0.6", *control, ".endc", ".end"]
    return run_ngspice(folder, lines, 60)[0]


def pulses(starts, width):
    changes = [(0, 0)]
    for start in starts:
        changes += [(start, 1), (start + width, 0)]
    return changes


# counts, first events and levels

def simple(folder, changes, control):
    return run_deck(folder, {"x": changes}, SCAN_FUNCTIONS + crossings("x", "v(x)") + control, 10)


def test_count_in_a_window(tmp_path):
    control = ["let inside = count(x_up, 2e-9, 6e-9)", "let total = count(x_up, 0, last_time)",
               "let falls = count(x_down, 2e-9, 8.2e-9)", "print inside total falls"]
    figures = simple(tmp_path, pulses([1, 3, 5, 7, 9], 0.5), control)
    assert figures == {"inside": 2, "total": 5, "falls": 3}


@pytest.mark.parametrize("starts, after, first", [
    ([1, 3, 5], 2, 3),
    ([1, 3, 5], 3.2, 5),
    ([1, 3, 5], 0, 1),
    ([1, 3], 4, 1e9),
], ids=["middle", "last", "from the start", "none after"])
def test_first_event_after(tmp_path, starts, after, first):
    figures = simple(tmp_path, pulses(starts, 0.5), [f"let first = first_after(x_up, {after}e-9)", "print first"])
    assert figures["first"] == pytest.approx(first * 1e-9, abs=0.03e-9)


@pytest.mark.parametrize("start, changes, times, levels", [
    (0, [2, 4], [1, 3, 5, 20], [0, 1, 0, 0]),
    (1, [2, 4], [1, 3, 5, 20], [1, 0, 1, 1]),
    (0, [], [1, 9], [0, 0]),
], ids=["low first", "high first", "never moves"])
def test_level_at(tmp_path, start, changes, times, levels):
    steps = [(0, start)] + [(time, (start + index + 1) % 2) for index, time in enumerate(changes)]
    control = [f"let level{index} = {level('x', f'{time}e-9')}" for index, time in enumerate(times)]
    figures = simple(tmp_path, steps, control + ["print " + " ".join(f"level{index}" for index in range(len(times)))])
    assert [figures[f"level{index}"] for index in range(len(times))] == levels


def test_missing_vector_gives_no_count(tmp_path):
    figures = simple(tmp_path, pulses([1, 3], 0.5), ["let inside = count(y_up, 0, 5e-9)", "print inside"])
    assert "inside" not in figures


# the edge scan

def sequence(ops):
    """Signals of a macro that gives every edge a whole access: act 0.3 to 2 ns after CLK, the word
    line 0.6 to 1.2 ns, a write's cells at 1 ns, a read's Q at 1.5 ns."""
    memory = dict(MEMORY)
    edges = [FIRST + k * PERIOD for k in range(len(ops))]
    signals = {"clk": pulses(edges, 2), "act": [(0, 0)], "wl14": [(0, 0)], "wl15": [(0, 0)]}
    signals.update({f"q{column}": [(0, 1 - WORD[column])] for column in (0, 15)})
    signals.update({f"s{row}_{column}": [(0, level)] for (row, column), level in memory.items()})
    for edge, (kind, row, data) in zip(edges, ops):
        if kind == "idle":
            continue
        signals["act"] += [(edge + 0.3, 1), (edge + 2, 0)]
        signals[f"wl{row}"] += [(edge + 0.6, 1), (edge + 1.2, 0)]
        for (cell_row, column) in memory:
            if cell_row != row:
                continue
            if kind == "write":
                memory[row, column] = data[column]
                signals[f"s{row}_{column}"].append((edge + 1, data[column]))
            else:
                signals[f"q{column}"].append((edge + 1.5, memory[row, column]))
    return {name: settled(changes) for name, changes in signals.items()}


def settled(changes):
    """The changes that move the level."""
    kept = changes[:1]
    for change in sorted(changes[1:]):
        if change[1] != kept[-1][1]:
            kept.append(change)
    return kept


OPS = [("read", 15, WORD), ("write", 14, INVERSE), ("read", 14, WORD), ("write", 15, INVERSE), ("read", 15, WORD)]


def scan(folder, signals, ops=OPS, probes=None):
    probes = probes or {name: f"v({name})" for name in signals}
    control = scan_probes(probes) + edge_scan(ops, MEMORY, FIRST, 1.0, 0.3) + ["print partial_accesses ignored_edges act_delay_ns"]
    return run_deck(folder, signals, control, FIRST + len(ops) * PERIOD + 2)


def test_whole_accesses_pass(tmp_path):
    figures = scan(tmp_path, sequence(OPS))
    assert figures["partial_accesses"] == 0 and figures["ignored_edges"] == 0
    assert figures["act_delay_ns"] == pytest.approx(0.3, abs=0.03)


def delayed(signals, edge, delay):
    """The access of an edge started delay ns later."""
    start = FIRST + edge * PERIOD
    return {name: changes if name == "clk" else [(time + delay if start < time < start + 2.5 else time, level) for time, level in changes]
            for name, changes in signals.items()}


@pytest.mark.parametrize("delays", [{1: 0.5, 3: 0.2}, {1: 0.2, 3: 0.5}], ids=["slowest first", "slowest last"])
def test_slowest_start_is_kept(tmp_path, delays):
    signals = sequence(OPS)
    for edge, delay in delays.items():
        signals = delayed(signals, edge, delay)
    figures = scan(tmp_path, signals)
    assert figures["partial_accesses"] == 0 and figures["act_delay_ns"] == pytest.approx(0.8, abs=0.03)


def test_skipped_edges_are_ignored_and_leave_the_memory(tmp_path):
    # the write of word 14 is skipped, so its read must give the old data
    signals = sequence([OPS[0], ("idle", 14, INVERSE), ("read", 14, INVERSE), *OPS[3:]])
    figures = scan(tmp_path, signals)
    assert figures["partial_accesses"] == 0 and figures["ignored_edges"] == 1


@pytest.mark.parametrize("edge", [0, 4], ids=["first edge", "last edge"])
def test_late_start_is_partial(tmp_path, edge):
    figures = scan(tmp_path, delayed(sequence(OPS), edge, 1.0))
    assert figures["partial_accesses"] == 1 and figures["ignored_edges"] == 1
    assert figures["act_delay_ns"] == pytest.approx(1.3, abs=0.03)


@pytest.mark.parametrize("extra, partial", [
    ([], 0),
    ([("wl15", 1.3, 0.2)], 1),
    ([("wl14", 1.3, 0.2)], 1),
    ([("wl15", 3.0, 0.2)], 1),
], ids=["one pulse", "two of its own", "one of another row", "one after act"])
def test_word_line_pulses(tmp_path, extra, partial):
    signals = sequence(OPS)
    for name, offset, width in extra:
        signals[name] = settled(signals[name] + [(FIRST + offset, 1), (FIRST + offset + width, 0)])
    assert scan(tmp_path, signals)["partial_accesses"] == partial


def test_missing_word_line_pulse_is_partial(tmp_path):
    signals = sequence(OPS)
    signals["wl14"] = [(0, 0)] + [change for change in signals["wl14"][1:] if change[0] > FIRST + 2 * PERIOD]
    assert scan(tmp_path, signals)["partial_accesses"] == 1


def test_write_that_missed_a_cell_is_partial(tmp_path):
    # the write of word 15 leaves one cell, and the read after it finds that cell off the memory
    signals = sequence(OPS)
    signals["s15_0"] = [(0, 1)]
    assert scan(tmp_path, signals)["partial_accesses"] == 2


def test_disturbed_cell_is_partial(tmp_path):
    signals = sequence(OPS)
    signals["s14_15"] = settled(signals["s14_15"] + [(FIRST + 4 * PERIOD + 1, 1 - signals["s14_15"][-1][1])])
    assert scan(tmp_path, signals)["partial_accesses"] == 1


@pytest.mark.parametrize("name, time", [("q15", FIRST + 1.5), ("q0", FIRST + 4 * PERIOD + 1.5)], ids=["first read", "last read"])
def test_wrong_read_is_partial(tmp_path, name, time):
    signals = sequence(OPS)
    signals[name] = settled([(at, 1 - level) if at == time else (at, level) for at, level in signals[name]])
    assert scan(tmp_path, signals)["partial_accesses"] == 1


def glitch(changes, time, width=0.2):
    level = [level for at, level in changes if at <= time][-1]
    return settled(changes + [(time, 1 - level), (time + width, level)])


@pytest.mark.parametrize("time, partial", [
    (FIRST + 2.05, 0),
    (FIRST + 2.5, 1),
    (FIRST + PERIOD + 1, 1),
    (FIRST - 1, 1),
], ids=["inside the read", "after the read", "during a write", "before any access"])
def test_q_moving_outside_a_read_is_partial(tmp_path, time, partial):
    signals = sequence(OPS)
    signals["q0"] = glitch(signals["q0"], time)
    assert scan(tmp_path, signals)["partial_accesses"] == partial


@pytest.mark.parametrize("name, partial", [("q0", 0), ("q15", 1)], ids=["no real cell in word 14", "real cell in word 14"])
def test_q_moving_after_a_read_of_word_14(tmp_path, name, partial):
    # word 14 holds a real cell in column 15 only, so a late move of q0 after its read is the read's own
    signals = sequence(OPS)
    signals[name] = glitch(signals[name], FIRST + 2 * PERIOD + 2.5)
    assert scan(tmp_path, signals)["partial_accesses"] == partial


def test_access_on_an_idle_edge_is_partial(tmp_path):
    ops = [OPS[0], ("idle", 15, INVERSE), OPS[2]]
    signals = sequence([OPS[0], ("read", 15, INVERSE), OPS[2]])
    figures = scan(tmp_path, signals, ops)
    assert figures["partial_accesses"] == 1 and figures["ignored_edges"] == 0


def test_missing_probe_gives_no_figures(tmp_path):
    signals = sequence(OPS)
    probes = {name: f"v({name})" for name in signals}
    probes["wl15"] = "v(wl_missing)"
    assert scan(tmp_path, signals, probes=probes) == {}
