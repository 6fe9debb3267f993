"""Model parameters from the block decks' outputs."""

import math

import numpy as np

from . import blocks, spice
from .split import Capacitance, Edge, Table


def tag(supply):
    return f"{supply:.3f}"


def nominal_tables(folder, supply):
    """Cell (both sides) and replica current tables from the nested bitline and word line sweep,
    and the detector threshold at full word line."""
    rows = np.array(spice.table(f"{folder}/nominal_{tag(supply)}.txt", 4))
    levels = blocks.WORD_LINE_LEVELS + 1
    if len(rows) % levels:
        raise spice.SimulationError(f"nominal at {supply} V: {len(rows)} rows do not split into {levels} word line levels")
    points = len(rows) // levels
    word_line = np.linspace(0.0, supply, levels)
    sweep = rows[:points, 0][::-1]

    def table(column):
        # ngspice counts a source's current positive from its + node through it to its - node,
        # here from the sweep into the bitline: the current that the cell draws
        return Table(sweep.copy(), word_line, rows[:, column].reshape(levels, points)[:, ::-1])

    done = rows[(levels - 1) * points:, 4][::-1]
    return table(1), table(2), table(3), trip_point(sweep, done, supply)


def trip_point(volts, done, supply):
    """Replica bitline voltage at which the detector output is at half supply (done falls as the
    replica bitline rises)."""
    if done.min() > supply / 2 or done.max() < supply / 2:
        raise spice.SimulationError(f"detector output never crosses half supply at {supply} V")
    order = np.argsort(done)
    return float(np.interp(supply / 2, done[order], volts[order]))


def relative_sigma(samples):
    return np.std(samples, axis=1, ddof=1) / np.mean(samples, axis=1)


def sampled_spread(folder, supply):
    """Relative sigma of the sampled read currents against bitline voltage (both sides), relative
    sigma of the replica current near the threshold, and sigma of the threshold."""
    count = blocks.CELL_SAMPLES
    rows = np.array(spice.table(f"{folder}/cells_{tag(supply)}.txt", 2 * count))[::-1]
    keep = rows[:, 0] > 0.05 * supply
    volts = rows[keep, 0]
    left, right = rows[keep, 1:1 + count], rows[keep, 1 + count:1 + 2 * count]
    count = blocks.REPLICA_SAMPLES
    replica_rows = np.array(spice.table(f"{folder}/replicas_{tag(supply)}.txt", 2 * count))
    trip_volts = replica_rows[:, 0]
    trips = [trip_point(trip_volts, replica_rows[:, 1 + count + index], supply) for index in range(count)]
    replica = relative_sigma(replica_rows[:, 1:1 + count])
    return {"volts": volts, "cell_left": relative_sigma(left), "cell_right": relative_sigma(right),
            "replica": np.full(len(volts), float(np.mean(replica))),
            "trip_sigma": float(np.std(trips, ddof=1))}


def falling_line(times, volts, supply, amps, where, after=0.12e-9):
    """C(V) = I / |dV/dt| of a line under a constant current, on a grid of a fiftieth of the
    supply, from `after` (once the sink is on) to a tenth of the supply."""
    inside = (times > after) & (volts > 0.1 * supply)
    v, t = volts[inside], times[inside]
    if len(v) < 20 or np.any(np.diff(v) >= 0):
        raise spice.SimulationError(f"{where} at {supply} V: the line did not fall steadily under its sink")
    spacing = supply / 50
    grid = np.arange(math.ceil(v.min() / spacing + 1) * spacing, v.max() - spacing, spacing)
    if len(grid) < 10:
        raise spice.SimulationError(f"{where} at {supply} V: the swing is too short")
    at = np.interp(grid, v[::-1], t[::-1])
    return Capacitance(grid, -amps * np.gradient(at, grid))


def bitline(folder, supply, amps):
    """Bitline capacitance against its voltage at one supply."""
    rows = np.array(spice.table(f"{folder}/bitline_{tag(supply)}.txt", 1))
    return falling_line(rows[:, 0], rows[:, 1], supply, amps, "bitline")


def replica_line(folder, supply, amps):
    rows = np.array(spice.table(f"{folder}/replica_line.txt", 1))
    return falling_line(rows[:, 0], rows[:, 1], supply, amps, "replica bitline", blocks.REPLICA_SINK_START + 2e-12)


def edges(timing, supply):
    """Word line edges, t_d, the detector's own delay, the lines' starting levels
    and the high bitline's level at the crossing, at done and at sae, from the timing deck at
    one supply."""
    key = tag(supply).replace(".", "v")

    def value(name):
        found = timing.get(f"{key}_{name}")
        if found is None:
            raise spice.SimulationError(f"timing at {supply} V: {name} missing")
        return found

    levels = np.array(blocks.EDGE_LEVELS)

    def line(name):
        times = np.array([value(f"{name}_{round(level * 100)}") for level in blocks.EDGE_LEVELS])
        if np.any(np.diff(times) <= 0):
            raise spice.SimulationError(f"timing at {supply} V: {name} does not rise steadily")
        return Edge(times, levels)

    lines = {name: value(name) for name in ("bl_start", "rbl_start", "high_cross", "high_done", "high_sense")}
    for name, level in lines.items():
        if not 0.9 * supply < level < 1.2 * supply:
            raise spice.SimulationError(f"timing at {supply} V: {name} is {level} V, not near the rail")
    return {"word_line": line("wl15"), "replica_word_line": line("rwl"),
            "t_d": value("sae") - value("cross"), "detector_delay": value("done") - value("cross"),
            "cross": value("cross"), "start": lines["bl_start"], "replica_start": lines["rbl_start"],
            "high_cross": lines["high_cross"], "high_done": lines["high_done"], "high_sense": lines["high_sense"]}
