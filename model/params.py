"""The model's parameter file: every fitted figure of one corner, per supply."""

import json
import math

import numpy as np

from .split import Capacitance, Edge, ReadPath, Table

FORMAT = "murrep model parameters 2"


class ParameterError(ValueError):
    pass


def _table(table):
    return {"bitline": list(map(float, table.bitline)), "word_line": list(map(float, table.word_line)),
            "amps": [list(map(float, row)) for row in table.amps]}


def _capacitance(capacitance):
    return {"volts": list(map(float, capacitance.volts)), "farads": list(map(float, capacitance.farads))}


def save(path, corner, corner_vdd, offset_sigma, supplies):
    """supplies maps a supply to its ReadPath (with the bl-side cell), its blb-side cell table,
    its mismatch figures and its noise."""
    document = {"format": FORMAT, "corner": corner, "corner_vdd": corner_vdd,
                "offset_sigma": offset_sigma, "supplies": {}}
    for supply, entry in supplies.items():
        path_ = entry["path"]
        document["supplies"][f"{supply:.3f}"] = {
            "trip": path_.trip, "t_d": path_.t_d,
            "word_line": {"times": list(map(float, path_.word_line.times)), "levels": list(map(float, path_.word_line.levels))},
            "replica_word_line": {"times": list(map(float, path_.replica_word_line.times)),
                                  "levels": list(map(float, path_.replica_word_line.levels))},
            "detector_delay": entry["detector_delay"],
            "start": path_.start, "replica_start": path_.replica_start, "high_cross": path_.high_cross,
            "high_done": path_.high_done, "high_sense": path_.high_sense,
            "cell_left": _table(path_.cell), "cell_right": _table(entry["cell_right"]),
            "replica": _table(path_.replica),
            "c_bitline": _capacitance(path_.c_bitline), "c_replica": _capacitance(path_.c_replica),
            "mismatch": {key: (list(map(float, value)) if isinstance(value, np.ndarray) else float(value))
                         for key, value in entry["mismatch"].items()},
            "noise": entry["noise"],
        }
    with open(path, "w") as handle:
        json.dump(document, handle, indent=1)


def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: not a number ({value!r})")
    if positive and value <= 0:
        raise ParameterError(f"{where}: must be positive ({value})")
    return float(value)


def _numbers(values, where, length=None, ascending=False):
    if not isinstance(values, list) or not values:
        raise ParameterError(f"{where}: not a list of numbers")
    array = np.array([_number(value, f"{where}[{index}]") for index, value in enumerate(values)])
    if length is not None and len(array) != length:
        raise ParameterError(f"{where}: {len(array)} values where {length} were expected")
    if ascending and np.any(np.diff(array) <= 0):
        raise ParameterError(f"{where}: not ascending")
    return array


def _field(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ParameterError(f"{where}: '{key}' missing")
    return mapping[key]


def _load_table(entry, where):
    bitline = _numbers(_field(entry, "bitline", where), f"{where}.bitline", ascending=True)
    word_line = _numbers(_field(entry, "word_line", where), f"{where}.word_line", ascending=True)
    rows = _field(entry, "amps", where)
    if not isinstance(rows, list) or len(rows) != len(word_line):
        raise ParameterError(f"{where}.amps: one row per word line level expected")
    amps = np.array([_numbers(row, f"{where}.amps[{index}]", length=len(bitline)) for index, row in enumerate(rows)])
    return Table(bitline, word_line, amps)


def _load_capacitance(entry, where):
    volts = _numbers(_field(entry, "volts", where), f"{where}.volts", ascending=True)
    farads = _numbers(_field(entry, "farads", where), f"{where}.farads", length=len(volts))
    if np.any(farads <= 0):
        raise ParameterError(f"{where}.farads: must be positive")
    return Capacitance(volts, farads)


def _load_edge(entry, where):
    times = _numbers(_field(entry, "times", where), f"{where}.times", ascending=True)
    levels = _numbers(_field(entry, "levels", where), f"{where}.levels", length=len(times), ascending=True)
    if len(times) < 3 or levels[0] <= 0 or levels[-1] >= 1:
        raise ParameterError(f"{where}: an edge needs three or more levels inside the swing")
    return Edge(times, levels)


def load(path):
    """Reads and checks a parameter file. Returns the corner, the offset sigma and, per supply,
    the read path with each cell side, the mismatch figures and the noise."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if _field(document, "format", "file") != FORMAT:
        raise ParameterError(f"{path}: format is not '{FORMAT}'")
    corner = _field(document, "corner", "file")
    offset_sigma = _number(_field(document, "offset_sigma", "file"), "offset_sigma", positive=True)
    supplies = {}
    entries = _field(document, "supplies", "file")
    if not isinstance(entries, dict) or not entries:
        raise ParameterError(f"{path}: no supplies")
    for key, entry in entries.items():
        where = f"supplies[{key}]"
        supply = _number(float(key) if _is_number(key) else None, f"{where} (its key)", positive=True)
        cell_left = _load_table(_field(entry, "cell_left", where), f"{where}.cell_left")
        cell_right = _load_table(_field(entry, "cell_right", where), f"{where}.cell_right")
        replica = _load_table(_field(entry, "replica", where), f"{where}.replica")
        c_bitline = _load_capacitance(_field(entry, "c_bitline", where), f"{where}.c_bitline")
        c_replica = _load_capacitance(_field(entry, "c_replica", where), f"{where}.c_replica")
        levels = [_number(_field(entry, name, where), f"{where}.{name}", positive=True)
                  for name in ("start", "replica_start", "high_cross", "high_done", "high_sense")]
        read_path = ReadPath(supply, cell_left, replica, c_bitline, c_replica,
                             _number(_field(entry, "trip", where), f"{where}.trip", positive=True),
                             _load_edge(_field(entry, "word_line", where), f"{where}.word_line"),
                             _load_edge(_field(entry, "replica_word_line", where), f"{where}.replica_word_line"),
                             _number(_field(entry, "t_d", where), f"{where}.t_d", positive=True), *levels)
        mismatch_entry = _field(entry, "mismatch", where)
        volts = _numbers(_field(mismatch_entry, "volts", f"{where}.mismatch"), f"{where}.mismatch.volts", ascending=True)
        mismatch = {"volts": volts}
        for name in ("cell_left", "cell_right", "replica"):
            mismatch[name] = _numbers(_field(mismatch_entry, name, f"{where}.mismatch"), f"{where}.mismatch.{name}",
                                      length=len(volts))
        mismatch["trip_sigma"] = _number(_field(mismatch_entry, "trip_sigma", f"{where}.mismatch"),
                                         f"{where}.mismatch.trip_sigma", positive=True)
        supplies[supply] = {"path": read_path, "cell_right": cell_right, "mismatch": mismatch,
                            "detector_delay": _number(_field(entry, "detector_delay", where), f"{where}.detector_delay",
                                                      positive=True),
                            "noise": _number(_field(entry, "noise", where), f"{where}.noise", positive=True)}
    return corner, offset_sigma, supplies


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
