# kit_rules.py on small layouts written here as GDS

import math
import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "kit_rules.py"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

TIE_LIMIT_UM = 20.0
FIGURE = re.compile(r"^(\w+) = (\S+)$")
MARKER = re.compile(r"(\w+) wide-line space violation at \(([-\d.]+), ([-\d.]+)\) um")

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (134, 0)


# GDSII writer, boxes and plain references only

def record(kind, data_type, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), kind, data_type) + payload


def real8(value):
    if value == 0:
        return bytes(8)
    exponent = 64
    for _ in range(64):
        if value >= 1:
            value /= 16
            exponent += 1
        elif value < 1 / 16:
            value *= 16
            exponent -= 1
        else:
            break
    return bytes([exponent]) + round(value * 2 ** 56).to_bytes(7, "big")


def name(text):
    data = text.encode()
    return data + b"\0" if len(data) % 2 else data


def nm(um):
    return round(um * 1000)


def write_gds(path, cells):
    """cells maps a name to (boxes as (layer, (x0, y0, x1, y1) in um), references as (name, x, y))."""
    stamp = struct.pack(">12h", *([0] * 12))
    data = record(0x00, 0x02, struct.pack(">h", 600))
    data += record(0x01, 0x02, stamp) + record(0x02, 0x06, name("kit_rules"))
    data += record(0x03, 0x05, real8(1e-3) + real8(1e-9))
    for cell, (boxes, references) in cells.items():
        data += record(0x05, 0x02, stamp) + record(0x06, 0x06, name(cell))
        for (layer, purpose), (x0, y0, x1, y1) in boxes:
            corners = [(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]
            xy = b"".join(struct.pack(">2i", nm(x), nm(y)) for x, y in corners)
            data += record(0x08, 0x00) + record(0x0D, 0x02, struct.pack(">h", layer))
            data += record(0x0E, 0x02, struct.pack(">h", purpose)) + record(0x10, 0x03, xy)
            data += record(0x11, 0x00)
        for child, x, y in references:
            data += record(0x0A, 0x00) + record(0x12, 0x06, name(child))
            data += record(0x10, 0x03, struct.pack(">2i", nm(x), nm(y))) + record(0x11, 0x00)
        data += record(0x07, 0x00)
    data += record(0x04, 0x00)
    path.write_bytes(data)


# layout pieces

def tie(x, y, contact=True):
    """Substrate tie 0.5 um by 2 um with its lower left corner at (x, y)."""
    shapes = [(ACTIV, (x, y, x + 0.5, y + 2)), (PSD, (x - 0.1, y - 0.1, x + 0.6, y + 2.1))]
    if contact:
        shapes.append((CONT, (x + 0.17, y + 0.92, x + 0.33, y + 1.08)))
    return shapes


def active(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1))]


METAL = [(METAL1, (-5, -5, -4.84, -3))]
BASE = tie(0, 0) + active(2.5, 0, 4.5, 2) + METAL


def run_script(*arguments):
    result = subprocess.run([PYTHON, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def measure(tmp_path, boxes, cells=None, references=()):
    layouts = {"top": (boxes, list(references))}
    layouts.update(cells or {})
    path = tmp_path / "case.gds"
    write_gds(path, layouts)
    result, figures = run_script(path, "top")
    assert result.returncode == 0, result.stderr
    return figures, result.stderr


def measure_failure(tmp_path, boxes, top="top"):
    path = tmp_path / "case.gds"
    write_gds(path, {"top": (boxes, [])})
    result, figures = run_script(path, top)
    assert result.returncode != 0
    assert "tie_distance_um" not in figures
    return result.stderr


# LU.b tie distance

def test_tie_at_19_um_passes(tmp_path):
    # The tie sits in a placed subcell, and an N+ active inside NWell far away is no concern.
    tie_cell = {"tie": (tie(-10, -5), [])}
    well = active(60, 0, 62, 2) + [(NWELL, (59, -1, 63, 3))]
    figures, _ = measure(tmp_path, active(17.5, 0, 19.5, 2) + well + METAL,
                         cells=tie_cell, references=[("tie", 10, 5)])
    assert figures["tie_distance_um"] == pytest.approx(19.0, abs=0.002)
    assert figures["tie_distance_um"] <= TIE_LIMIT_UM


def test_tie_at_21_um_fails(tmp_path):
    # A contacted p+ active inside NWell is an NWell-side diffusion, never a substrate tie.
    false_tie = tie(23.5, 0) + [(NWELL, (22.5, -1, 25, 3))]
    figures, _ = measure(tmp_path, tie(0, 0) + active(19.5, 0, 21.5, 2) + false_tie + METAL)
    assert figures["tie_distance_um"] == pytest.approx(21.0, abs=0.002)
    assert figures["tie_distance_um"] > TIE_LIMIT_UM


def test_distance_is_euclidean(tmp_path):
    figures, _ = measure(tmp_path, tie(0, 0) + active(10, 10, 13, 14) + METAL)
    farthest = math.hypot(13 - 0.5, 14 - 2)
    assert figures["tie_distance_um"] == pytest.approx(farthest, abs=0.002)


def test_interior_of_n_active_counts(tmp_path):
    # Inside a ring tie, the middle of the N+ active is farther than any of its corners.
    sides = [(-20, -20, 20, -19), (-20, 19, 20, 20), (-20, -19, -19, 19), (19, -19, 20, 19)]
    ring = [(ACTIV, side) for side in sides]
    ring += [(PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)) for x0, y0, x1, y1 in sides]
    ring.append((CONT, (-0.08, -19.58, 0.08, -19.42)))
    figures, _ = measure(tmp_path, ring + active(-1, -1, 1, 1) + METAL)
    assert figures["tie_distance_um"] == pytest.approx(19.0, abs=0.002)


@pytest.mark.parametrize("far_first", [False, True])
def test_farthest_n_active_in_either_order(tmp_path, far_first):
    near, far = active(3.5, 0, 5.5, 2), active(13.5, 0, 15.5, 2)
    areas = far + near if far_first else near + far
    figures, _ = measure(tmp_path, tie(0, 0) + areas + METAL)
    assert figures["tie_distance_um"] == pytest.approx(15.0, abs=0.002)


@pytest.mark.parametrize("far_first", [False, True])
def test_nearest_tie_in_either_order(tmp_path, far_first):
    near, far = tie(7, 0), tie(-9.5, 0)
    ties = far + near if far_first else near + far
    figures, _ = measure(tmp_path, ties + active(2.5, 0, 4.5, 2) + METAL)
    assert figures["tie_distance_um"] == pytest.approx(7.0 - 2.5, abs=0.002)


def test_tie_without_contact_fails(tmp_path):
    stderr = measure_failure(tmp_path, tie(0, 0, contact=False) + active(2.5, 0, 4.5, 2) + METAL)
    assert "no substrate tie" in stderr


# missing input

def test_missing_activ_fails(tmp_path):
    assert "no Activ" in measure_failure(tmp_path, METAL)


def test_missing_metal1_fails(tmp_path):
    assert "no Metal1" in measure_failure(tmp_path, tie(0, 0) + active(2.5, 0, 4.5, 2))


def test_missing_top_cell_fails(tmp_path):
    assert "has no cell column" in measure_failure(tmp_path, BASE, top="column")


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_text("not a layout\n")
    result, figures = run_script(path, "top")
    assert result.returncode != 0 and not figures
    assert "could not be read" in result.stderr


@pytest.mark.parametrize("subcircuit", ["top", "other"])
def test_netlist_must_hold_the_top_cell(tmp_path, subcircuit):
    layout, netlist = tmp_path / "case.gds", tmp_path / "case.spice"
    write_gds(layout, {"top": (BASE, [])})
    netlist.write_text(f"* extracted\n.subckt {subcircuit} vdd vss\n.ends\n")
    result, figures = run_script(layout, "top", "--netlist", netlist)
    if subcircuit == "top":
        assert result.returncode == 0 and figures["tie_distance_um"] == pytest.approx(4.0, abs=0.002)
    else:
        assert result.returncode != 0 and not figures
        assert "has no .subckt top" in result.stderr


def test_missing_file_fails(tmp_path):
    result, figures = run_script(tmp_path / "absent.gds", "top")
    assert result.returncode != 0 and not figures
    assert "does not exist" in result.stderr


# wide-metal spacing, every case in its own window of one layout

WINDOW_PITCH = 100.0

# name: layer, wide line width, space, parallel run, neighbour width, wide line length, violates
SPACING_CASES = {
    "m1_space_0.21": (METAL1, 0.35, 0.21, 2.0, 0.16, 4.0, True),
    "m1_space_0.23": (METAL1, 0.35, 0.23, 2.0, 0.16, 4.0, False),
    "m1_run_0.9": (METAL1, 0.35, 0.21, 0.9, 0.16, 4.0, False),
    "m1_run_1.1": (METAL1, 0.35, 0.21, 1.1, 0.16, 4.0, True),
    "m1_notch_0.21": (METAL1, 0.35, 0.21, 2.0, 0.16, 4.0, True),
    "m1_width_0.30": (METAL1, 0.30, 0.21, 2.0, 0.16, 4.0, False),
    "m1_width_0.45_space_0.23": (METAL1, 0.45, 0.23, 2.0, 0.16, 4.0, False),
    "m2_width_0.45_space_0.23": (METAL2, 0.45, 0.23, 2.0, 0.20, 4.0, True),
    "m2_width_0.38_space_0.23": (METAL2, 0.38, 0.23, 2.0, 0.20, 4.0, False),
    "m4_width_0.45_space_0.23": (METAL4, 0.45, 0.23, 2.0, 0.20, 4.0, True),
    "m3_wide_space_0.5": (METAL3, 10.5, 0.5, 10.5, 0.20, 12.0, True),
    "m3_wide_space_0.61": (METAL3, 10.5, 0.61, 10.5, 0.20, 12.0, False),
    "m3_wide_run_9.5": (METAL3, 10.5, 0.5, 9.5, 0.20, 12.0, False),
    "m1_narrow_space_0.5": (METAL1, 9.5, 0.5, 10.5, 0.16, 12.0, False),
    "m5_both_wide": (METAL5, 0.5, 0.22, 3.0, 0.5, 4.0, True),
    "tm2_space_4.9": (TOPMETAL2, 5.5, 4.9, 51.0, 2.0, 53.0, True),
    "tm2_space_5.1": (TOPMETAL2, 5.5, 5.1, 51.0, 2.0, 53.0, False),
    "tm2_run_49": (TOPMETAL2, 5.5, 4.9, 49.0, 2.0, 53.0, False),
    "tm2_in_inductor": (TOPMETAL2, 5.5, 4.9, 51.0, 2.0, 53.0, False),
}


def window(index):
    return index * WINDOW_PITCH, 10.0


def line_pair(case, x, y):
    layer, width, space, run, neighbour, length, _ = SPACING_CASES[case]
    top = y + width + space
    shapes = [(layer, (x, y, x + length, y + width)),
              (layer, (x + 1, top, x + 1 + run, top + neighbour))]
    if case == "m1_notch_0.21":
        shapes.append((layer, (x, y, x + 1.2, top + neighbour)))
    if case == "tm2_in_inductor":
        shapes.append((IND, (x - 5, y - 5, x + length + 5, top + neighbour + 5)))
    return shapes


@pytest.fixture(scope="module")
def spacing(tmp_path_factory):
    boxes = list(BASE)
    for index, case in enumerate(SPACING_CASES):
        boxes += line_pair(case, *window(index))
    figures, stderr = measure(tmp_path_factory.mktemp("spacing"), boxes)
    markers = [(float(x), float(y)) for _, x, y in MARKER.findall(stderr)]
    return figures, markers


@pytest.mark.parametrize("case", SPACING_CASES)
def test_spacing_case(spacing, case):
    _, markers = spacing
    x, y = window(list(SPACING_CASES).index(case))
    found = [(mx, my) for mx, my in markers if x <= mx < x + WINDOW_PITCH and y - 10 <= my < y + 30]
    assert len(found) == (1 if SPACING_CASES[case][-1] else 0), found


def test_spacing_violations_count(spacing):
    figures, markers = spacing
    expected = sum(case[-1] for case in SPACING_CASES.values())
    assert figures["spacing_violations"] == expected == len(markers)
    assert figures["tie_distance_um"] == pytest.approx(4.0, abs=0.002)
