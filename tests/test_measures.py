# The .control lines of the bench generators, run by ngspice on small decks

import pytest

from gen_benches import change_error, last_edge, level_error, sums
from ngspice_deck import run_ngspice

HIGH = 1.2
STOP_NS = 10.0


def run_deck(folder, sources, control):
    """Run ngspice on PWL sources (name to list of (ns, volts)) and .control lines; return the printed figures."""
    lines = ["* measure test"]
    for name, points in sources.items():
        pwl = " ".join(f"{time}n {level}" for time, level in points)
        lines += [f"v{name} {name} 0 pwl({pwl})", f"r{name} {name} 0 1k"]
    lines += [f".tran 0.01n {STOP_NS}n", ".control", "run", "let half = 0.6", *control, ".endc", ".end"]
    return run_ngspice(folder, lines, 20)


def level(volts):
    return [(0, volts), (STOP_NS, volts)]


def rising(time_ns, edge_ns=0.1):
    return [(0, 0), (time_ns - edge_ns / 2, 0), (time_ns + edge_ns / 2, HIGH), (STOP_NS, HIGH)]


def step(first, second, time_ns=5.0):
    return [(0, first), (time_ns - 0.05, first), (time_ns + 0.05, second), (STOP_NS, second)]


def read_levels(expected, levels):
    sources = {f"q{bit}": level(volts) for bit, volts in enumerate(levels)}
    control = [f"meas tran q{bit}_read find v(q{bit}) at=5n" for bit in range(len(levels))]
    control += sums("bit_errors", [level_error(f"q{bit}_read", value) for bit, value in enumerate(expected)])
    return sources, control + ["print bit_errors"]


# bit errors

@pytest.mark.parametrize("expected, levels, errors", [
    ([1, 0, 1, 0, 1, 0], [1.2, 0.0, 1.2, 0.0, 1.2, 0.0], 0),
    ([1, 0, 1, 0, 1, 0], [1.2, 0.0, 0.0, 0.0, 1.2, 0.0], 1),
    ([1, 0, 1, 0, 1, 0], [1.2, 1.2, 1.2, 0.0, 1.2, 1.2], 2),
    ([1, 0, 1, 1, 0, 0], [0.0, 1.2, 1.2, 0.0, 0.0, 0.0], 3),
    ([1, 0, 1, 0], [0.65, 0.55, 0.55, 0.65], 2),
], ids=["none", "one read as zero", "zeros read as one", "both kinds", "close to half"])
def test_bit_errors_counted(tmp_path, expected, levels, errors):
    figures, _ = run_deck(tmp_path, *read_levels(expected, levels))
    assert figures["bit_errors"] == errors


def test_change_counted_in_both_directions(tmp_path):
    pairs = [(0.0, 0.0), (1.2, 1.2), (0.0, 1.2), (1.2, 0.0), (1.2, 0.7), (0.2, 0.9)]
    sources = {f"q{bit}": step(*pair) for bit, pair in enumerate(pairs)}
    control = []
    for bit in range(len(pairs)):
        control += [f"meas tran q{bit}_before find v(q{bit}) at=3n", f"meas tran q{bit}_after find v(q{bit}) at=8n"]
    control += sums("changes", [change_error(f"q{bit}_after", f"q{bit}_before") for bit in range(len(pairs))])
    figures, _ = run_deck(tmp_path, sources, control + ["print changes"])
    assert figures["changes"] == 3


# latest edge

@pytest.mark.parametrize("times", [
    [5.0, 3.0, 2.0],
    [2.0, 5.0, 3.0],
    [2.0, 3.0, 5.0],
    [4.0, 5.0, 2.0, 3.0],
    [1.5 + 0.25 * ((7 * index) % 16) for index in range(16)],
], ids=["first", "middle", "last", "later smaller", "sixteen"])
def test_last_edge_is_latest(tmp_path, times):
    sources = {f"e{index}": rising(time) for index, time in enumerate(times)}
    control = [f"meas tran t{index} when v(e{index})=$&half rise=1" for index in range(len(times))]
    control += last_edge("t_last", [f"t{index}" for index in range(len(times))]) + ["print t_last"]
    figures, _ = run_deck(tmp_path, sources, control)
    assert figures["t_last"] == pytest.approx(max(times) * 1e-9, abs=1e-12)


def test_last_edge_needs_names():
    with pytest.raises(ValueError):
        last_edge("t_last", [])


# long sums

def weighted_terms(count, wrong):
    control = [f"let w{index} = {HIGH if index in wrong else 0}" for index in range(count)]
    return control, [level_error(f"w{index}", 0) for index in range(count)]


def test_sum_of_forty_terms(tmp_path):
    # 1, 2 and 4 wrong bits in the three pieces, so a dropped or repeated piece gives another total
    control, terms = weighted_terms(40, {3, 16, 30, 32, 35, 38, 39})
    figures, _ = run_deck(tmp_path, {"q0": level(0)}, control + sums("bit_errors", terms) + ["print bit_errors"])
    assert figures["bit_errors"] == 7


def test_sum_longer_than_one_let(tmp_path):
    # ngspice refuses a let of these 300 terms in one piece with "too many args"
    control, terms = weighted_terms(300, set(range(0, 300, 7)))
    figures, _ = run_deck(tmp_path, {"q0": level(0)}, control + sums("bit_errors", terms) + ["print bit_errors"])
    assert figures["bit_errors"] == 43


# failed measures

def test_failed_level_gives_no_figure(tmp_path):
    control = ["meas tran q0_read find v(q0) at=50n", f"let bit_error = {level_error('q0_read', 1)}", "print bit_error"]
    figures, errors = run_deck(tmp_path, {"q0": level(HIGH)}, control)
    assert "bit_error" not in figures
    assert "invalid" in errors


def test_failed_change_gives_no_figure(tmp_path):
    control = ["meas tran q0_before find v(q0) at=50n", "meas tran q0_after find v(q0) at=8n",
               f"let changed = {change_error('q0_after', 'q0_before')}", "print changed"]
    figures, _ = run_deck(tmp_path, {"q0": level(HIGH)}, control)
    assert "changed" not in figures


def test_failed_measure_in_sum_is_not_zero_errors(tmp_path):
    # bit 2 is also wrong, and the failed piece hides it as well
    sources, control = read_levels([1, 0, 1], [1.2, 0.0, 0.0])
    control = [line.replace("at=5n", "at=50n") if line.startswith("meas tran q1_") else line for line in control]
    figures, _ = run_deck(tmp_path, sources, control)
    assert figures.get("bit_errors") != 0


def test_failed_first_edge_gives_no_latest(tmp_path):
    sources = {"e0": level(0), "e1": rising(3.0)}
    control = ["meas tran t0 when v(e0)=$&half rise=1", "meas tran t1 when v(e1)=$&half rise=1"]
    figures, _ = run_deck(tmp_path, sources, control + last_edge("t_last", ["t0", "t1"]) + ["print t_last"])
    assert "t_last" not in figures


def test_failed_later_edge_gives_no_latest(tmp_path):
    sources = {"e0": rising(3.0), "e1": level(0)}
    control = ["meas tran t0 when v(e0)=$&half rise=1", "meas tran t1 when v(e1)=$&half rise=1"]
    figures, _ = run_deck(tmp_path, sources, control + last_edge("t_last", ["t0", "t1"]) + ["print t_last"])
    assert "t_last" not in figures


# sums of waveforms, found once

def test_waveform_sum_counts_at_the_time(tmp_path):
    sources = {"q0": step(0.0, 1.2), "q1": step(0.0, 1.2), "q2": step(1.2, 0.0), "q3": level(0.0)}
    terms = [level_error(f"v(q{bit})", 1) for bit in range(4)]
    control = sums("wave", terms) + ["meas tran early find wave at=3n", "meas tran late find wave at=8n", "print early late"]
    figures, _ = run_deck(tmp_path, sources, control)
    assert figures["early"] == 3 and figures["late"] == 2


def test_waveform_sum_outside_the_run_gives_no_figure(tmp_path):
    control = sums("wave", [level_error("v(q0)", 1)]) + ["meas tran errors find wave at=50n", "let total = errors + 0", "print total"]
    figures, _ = run_deck(tmp_path, {"q0": level(HIGH)}, control)
    assert "total" not in figures
