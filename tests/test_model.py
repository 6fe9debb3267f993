# Known answers of the read-split model's equations, its parameter file and its parsers

import dataclasses
import json
import math

import numpy as np
import pytest

from model import blocks, failures, fit, params, predict, spice, split

VDD = 1.2
C_BL = 24e-15
C_RBL = 16e-15
I_CELL = 60e-6
I_REPLICA = 240e-6           # sixteen cells of 15 uA
TRIP = 0.6
T_D = 200e-12


def flat_table(amps):
    """A current that neither the bitline nor the word line voltage changes."""
    volts = np.linspace(0, 1.4, 8)
    return split.Table(volts, volts, np.full((8, 8), amps))


def fast_edge(t50=1e-9):
    levels = np.array([0.1, 0.5, 0.9])
    return split.Edge(t50 + np.array([-0.4e-12, 0.0, 0.4e-12]), levels)


def flat_capacitance(farads):
    return split.Capacitance(np.array([0.0, 1.4]), np.array([farads, farads]))


def constant_path(c_bitline=C_BL, i_cell=I_CELL, high=VDD):
    return split.ReadPath(VDD, flat_table(i_cell), flat_table(I_REPLICA), flat_capacitance(c_bitline),
                          flat_capacitance(C_RBL), TRIP, fast_edge(), fast_edge(), T_D, VDD, VDD, VDD, VDD, high)


# equations

def test_discharge_constant_current():
    # 50 uA into 25 fF for 100 ps: 200 mV
    times, volts = split.discharge(VDD, flat_capacitance(25e-15), flat_table(50e-6), fast_edge(0.0), 0.0, 0.1e-12,
                                   lambda time, volt: time >= 100e-12)
    assert VDD - np.interp(100e-12, times, volts) == pytest.approx(0.200, abs=0.002)


def test_split_terms_constant_currents():
    # detector term (1.2 - 0.6) * 16 / (4 * 24) = 100 mV, slope term 60 uA * 200 ps / 24 fF = 500 mV
    result = split.read_split(constant_path())
    assert result.split_detector == pytest.approx(0.100, abs=0.002)
    assert result.split == pytest.approx(0.600, abs=0.003)
    detector, total = split.constant_current_split(VDD, TRIP, C_RBL, C_BL, 4, I_CELL, I_CELL, T_D)
    assert detector == pytest.approx(0.100)
    assert total == pytest.approx(0.600)


def test_split_catches_doubled_capacitance():
    assert split.read_split(constant_path(c_bitline=2 * C_BL)).split == pytest.approx(0.300, abs=0.003)


def test_split_catches_halved_cell_current():
    assert split.read_split(constant_path(i_cell=I_CELL / 2)).split == pytest.approx(0.300, abs=0.003)


def test_split_takes_the_high_line_at_each_instant():
    # the high line 10 mV up at sae only: the split at sae grows by 10 mV, the one at the detector not
    path = constant_path(high=VDD + 0.010)
    assert split.read_split(path).split == pytest.approx(0.610, abs=0.003)
    assert split.read_split(path).split_detector == pytest.approx(0.100, abs=0.002)
    drooping = dataclasses.replace(path, high_cross=VDD - 0.02)
    assert split.read_split(drooping).split_detector == pytest.approx(0.080, abs=0.002)


def test_split_starting_levels():
    # a replica that starts 60 mV higher reaches the trip 60 mV / (240 uA / 16 fF) = 4 ps later,
    # and the read line falls 60 uA / 24 fF * 4 ps = 10 mV further
    late = dataclasses.replace(constant_path(), replica_start=VDD + 0.06)
    result = split.read_split(late)
    assert result.t_cross - split.read_split(constant_path()).t_cross == pytest.approx(4e-12, abs=0.1e-12)
    assert result.split == pytest.approx(0.610, abs=0.003)
    # a read line that starts 30 mV lower than the high line ends 30 mV further apart
    lower = dataclasses.replace(constant_path(), start=VDD - 0.03)
    assert split.read_split(lower).split == pytest.approx(0.630, abs=0.003)


def test_spread_sensitivities():
    # split is proportional to I_cell, the detector term falls as I_replica and V_trip rise
    spread = split.spread(constant_path(), flat_table(I_CELL), 0.05, 0.02, 0.01)
    assert spread.to_cell == pytest.approx(0.600, abs=0.005)
    assert spread.to_replica == pytest.approx(-0.100, abs=0.003)
    assert spread.to_trip == pytest.approx(-1 / 6, abs=0.005)
    expected = math.sqrt((0.6 * 0.05) ** 2 + (0.1 * 0.02) ** 2 + (0.01 / 6) ** 2)
    assert spread.sigma == pytest.approx(expected, rel=0.02)


def test_edge_shape():
    edge = split.Edge(np.array([1.0, 2.0, 3.0]), np.array([0.2, 0.5, 0.8]))
    assert edge.t50 == 2.0
    assert edge.voltage(2.0, 1.0) == pytest.approx(0.5)
    assert edge.start == pytest.approx(1.0 - 2 / 3)
    assert edge.voltage(10.0, 1.2) == pytest.approx(1.2)
    assert edge.rise == pytest.approx(2.0 / 0.6)


def test_failure_probabilities():
    # three sigma of margin: Phi(-3) = 1.3499e-3
    assert failures.bit_failure(0.03, 0.006, 0.008, 0.0) == pytest.approx(1.3499e-3, rel=1e-3)
    assert failures.macro_failure(1e-3) == pytest.approx(1 - 0.999 ** 256, rel=1e-9)
    assert failures.macro_failure(0.0) == 0.0
    with pytest.raises(ValueError):
        failures.bit_failure(0.1, 0.0, 0.0, 0.0)
    with pytest.raises(ValueError):
        failures.macro_failure(1.5)


# parameter file

def entry_for(path):
    mismatch = {"volts": np.array([0.2, 0.6, 1.2]), "cell_left": np.array([0.05, 0.05, 0.05]),
                "cell_right": np.array([0.05, 0.05, 0.05]), "replica": np.array([0.02, 0.02, 0.02]),
                "trip_sigma": 0.01}
    return {"path": path, "cell_right": path.cell, "detector_delay": 50e-12, "mismatch": mismatch, "noise": 0.004}


def test_parameter_file_round_trip(tmp_path):
    file = tmp_path / "parameters.json"
    params.save(file, "tt", VDD, 0.008, {VDD: entry_for(constant_path())})
    corner, offset, supplies = params.load(file)
    assert corner == "tt" and offset == 0.008
    result = predict.predict(supplies[VDD], offset)
    assert result.split == pytest.approx(0.600, abs=0.003)
    # 0.6 V of margin over about 30 mV of sigma: no failure worth counting
    assert result.macro_failure < 1e-50


def test_parameter_file_missing(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "absent.json")


def test_parameter_file_garbled(tmp_path):
    file = tmp_path / "parameters.json"
    params.save(file, "tt", VDD, 0.008, {VDD: entry_for(constant_path())})
    text = file.read_text()
    file.write_text(text[: len(text) // 2])
    with pytest.raises(params.ParameterError):
        params.load(file)


@pytest.mark.parametrize("change", ["drop_trip", "text_offset", "short_amps", "negative_c", "nan_noise"])
def test_parameter_file_bad_values(tmp_path, change):
    file = tmp_path / "parameters.json"
    params.save(file, "tt", VDD, 0.008, {VDD: entry_for(constant_path())})
    document = json.loads(file.read_text())
    supply = document["supplies"]["1.200"]
    if change == "drop_trip":
        del supply["trip"]
    elif change == "text_offset":
        document["offset_sigma"] = "8 mV"
    elif change == "short_amps":
        supply["cell_left"]["amps"][0] = supply["cell_left"]["amps"][0][:-1]
    elif change == "negative_c":
        supply["c_bitline"]["farads"][0] = -1e-15
    elif change == "nan_noise":
        supply["noise"] = float("nan")
    file.write_text(json.dumps(document))
    with pytest.raises(params.ParameterError):
        params.load(file)


# parsers of the block decks' output

def test_table_and_values(tmp_path):
    (tmp_path / "good.txt").write_text(" 1.0 2.0 3.0\n 0.5 4.0 5.0\n")
    assert spice.table(tmp_path / "good.txt", 2) == [[1.0, 2.0, 3.0], [0.5, 4.0, 5.0]]
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "good.txt", 3)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "empty.txt", 2)
    (tmp_path / "garbled.txt").write_text(" 1.0 2.0 x\n")
    with pytest.raises(ValueError):
        spice.table(tmp_path / "garbled.txt", 2)
    assert spice.values("timing_1v200_wl = 1.5e-09\nother = 2\n", "timing_") == {"1v200_wl": 1.5e-09}


def test_trip_point():
    volts = np.linspace(0.0, 1.2, 121)
    done = np.clip(1.2 - 2 * (volts - 0.3), 0, 1.2)   # falls through 0.6 V at 0.6 V
    assert fit.trip_point(volts, done, 1.2) == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(spice.SimulationError):
        fit.trip_point(volts, np.full(121, 1.2), 1.2)


def test_falling_line_capacitance():
    # 20 uA into 20 fF: 1 V/ns from 1.2 V after 0.1 ns
    times = np.linspace(0, 1.2e-9, 601)
    volts = np.where(times < 0.1e-9, 1.2, 1.2 - (times - 0.1e-9) * 1e9)
    capacitance = fit.falling_line(times, volts, 1.2, 20e-6, "test")
    assert capacitance(0.7) == pytest.approx(20e-15, rel=0.01)
    with pytest.raises(spice.SimulationError):
        fit.falling_line(times, np.full(601, 1.2), 1.2, 20e-6, "test")


def test_mismatch_header():
    header = (".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerMOShv.lib mos_ss\n"
              ".lib /kit/cornerRES.lib res_wcs\n")
    swapped = blocks.mismatch_header(header)
    assert "mos_ss_mismatch" in swapped and swapped.count("_mismatch") == 2 and "res_wcs\n" in swapped
    with pytest.raises(spice.SimulationError):
        blocks.mismatch_header(".lib /kit/cornerRES.lib res_wcs\n")


def timing_output(supply=1.2, cross=1.0e-9, sae=1.15e-9, high=(1.230, 1.246)):
    """A timing deck's figures at one supply, edges 10 ps a level apart."""
    key = f"{supply:.3f}".replace(".", "v")
    found = {f"{key}_cross": cross, f"{key}_done": cross + 40e-12, f"{key}_sae": sae,
             f"{key}_bl_start": 1.229, f"{key}_rbl_start": 1.217, f"{key}_high_cross": high[0],
             f"{key}_high_done": high[0] + 0.002, f"{key}_high_sense": high[1]}
    for offset, line in ((0.9e-9, "wl15"), (0.9e-9, "rwl"), (sae - 60e-12, "sae")):
        for index, level in enumerate(blocks.EDGE_LEVELS):
            found[f"{key}_{line}_{round(level * 100)}"] = offset + index * 10e-12
    return found


def test_edges_from_timing():
    found = fit.edges(timing_output(), 1.2)
    assert found["t_d"] == pytest.approx(150e-12)
    assert found["detector_delay"] == pytest.approx(40e-12)
    assert (found["high_cross"], found["high_done"], found["high_sense"]) == (1.230, 1.232, 1.246)
    assert (found["start"], found["replica_start"]) == (1.229, 1.217)
    assert found["word_line"].t50 == pytest.approx(0.95e-9)


@pytest.mark.parametrize("change", ["missing", "low_start", "backwards"])
def test_edges_from_timing_bad(change):
    timing = timing_output()
    if change == "missing":
        del timing["1v200_high_sense"]
    elif change == "low_start":
        timing["1v200_bl_start"] = 0.6
    else:
        timing["1v200_wl15_50"] = 0.5e-9
    with pytest.raises(spice.SimulationError):
        fit.edges(timing, 1.2)


def test_timing_deck_runs_the_read_benchs_circuit(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt column bl blb sae pre_n\n.ends column\n")
    every = {f"{supply:.3f}": 2.0 for supply in blocks.supplies(1.2)}
    (upper, upper_stop), (lower, lower_stop) = blocks.timing_schedules(1.2, every)
    deck = blocks.timing_deck("header.spice", str(netlist), every, upper, upper_stop)
    assert "\nxcolumn bl blb" in deck and "\nxwrite " in deck and "\nxact_ff " in deck
    # word 15 starts at 1, so the write of 0 flips it as in the read bench's third access
    assert "v(xcolumn.xcell15.q)={vdd} v(xcolumn.xcell15.qb)=0" in deck
    assert "34n" not in deck and "vd_src d_src 0 0" in deck
    # the corner's read is timed from its own edge at 10 ns, as the bench's fourth access, with
    # the bench's largest step
    assert "meas tran t_sae when v(sae)=$&half rise=1 td=1e-08" in deck
    assert "vsupply vdd_src 0 pwl(0 1.2 1.6e-08 1.2 " in deck and "vio vdd_io 0 pwl(0 1.2 " in deck
    assert "alterparam vdd = 1.2\nreset\ntran 0.5n 2.7e-08 0 1e-10" in deck
    # below the corner's supply a run starts at its lowest supply and reads a 0 without a write
    low = blocks.timing_deck("header.spice", str(netlist), every, lower, lower_stop)
    assert "alterparam vdd = 0.6\nreset\ntran 0.5n" in low and " 0 2.5e-10\n" in low
    assert "vsupply vdd_src 0 pwl(0 0.6 " in low and "vwe_src we_src 0 0\n" in low
    assert "v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}" in low
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".subckt column bl blb sae pre_n\nX0 xcell0_q xcell0_qb 0 0 nmos\n.ends column\n")
    assert "v(xcolumn.xcell15_q)={vdd}" in blocks.timing_deck("header.spice", str(drawn), every, upper, upper_stop)


def test_timing_schedules():
    pace = {f"{supply:.3f}": 1.0 + (1.2 - supply) * 10 for supply in blocks.supplies(1.08)}
    (upper, _), (lower, stop) = blocks.timing_schedules(1.08, pace)
    assert upper[0] == (0.0, 1.08, 1.0, blocks.CYCLE) and [entry[1] for entry in upper] == [1.08, 1.32]
    # the supply only rises inside a run
    assert [entry[1] for entry in lower] == [0.6, 0.7, 0.8, 1.0]
    assert all(later[0] > earlier[0] for earlier, later in zip(lower, lower[1:]))
    start, supply, scale, cycle = lower[-1]
    assert scale == pytest.approx(3.0) and cycle == blocks.READ_CYCLE
    assert stop - start == pytest.approx(blocks.READ_CYCLE[-1] * 3.0)
    # at the highest corner supply the first run holds the corner alone
    assert [entry[1] for entry in blocks.timing_schedules(1.32, pace)[0][0]] == [1.32]


def test_offset_deck_bisects_in_one_run():
    deck = blocks.offset_deck("header.spice", "cells.spice", 1.2, 20e-15, 3, 0.048, 5)
    assert deck.count("\ntran 10p 2n") == 5 and deck.count("\nxsense") == 3
    # a positive middle lowers blb, a negative one lowers bl
    assert "let level = 1.2 + (middle - abs(middle)) / 2\nalter vbl0 dc = $&level" in deck
    assert "let level = 1.2 - (middle + abs(middle)) / 2\nalter vblb0 dc = $&level" in deck
    assert "set low2 = -0.048\nset high2 = 0.048" in deck and "echo offset_unresolved = $unresolved" in deck
