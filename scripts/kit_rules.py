"""Measure the LU.b substrate-tie distance and the wide-metal spacing rules on a drawn block."""

import argparse
import math
import os
import re
import sys

# layer map numbers, drawing purpose
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL1 = (8, 0)

# rule, width above which a line is wide, parallel run above which the rule applies, space (um)
LOWER_METAL_RULES = [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)]
METALS = [
    ("Metal1", METAL1, [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("Metal2", (10, 0), LOWER_METAL_RULES),
    ("Metal3", (30, 0), LOWER_METAL_RULES),
    ("Metal4", (50, 0), LOWER_METAL_RULES),
    ("Metal5", (67, 0), LOWER_METAL_RULES),
    ("TopMetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

DISC_POINTS = 256
BISECTION_STEPS = 64
REPORTED_MARKERS = 20


def fail(message):
    print(f"kit_rules: {message}", file=sys.stderr)
    sys.exit(1)


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"{path} does not exist")

    try:
        import klayout.db as db
    except ImportError:
        fail(f"klayout.db cannot be imported by {sys.executable}, so run this with $PYTHON_EXE")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail(f"{path} could not be read as a layout ({error})")
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        fail(f"{path} has no cell {top_name} (top cells: {names})")
    return db, layout, top


def flat_region(db, layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def at(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f}) um"


# wide-metal spacing

def spacing_markers(db, metal, rules, dbu):
    markers = db.Region()
    for rule, width, run, space in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = wide.edges()

        # A separation check of the metal against its own wide part misses two wide lines
        # that face each other, because each wide edge shields the metal edge it lies on.
        # So the space is checked on the metal alone, and a pair counts where one of its
        # edges runs along a wide line for longer than the rule's parallel run.
        # Projection metrics trim both edges of a pair to the part where they face.
        pairs = metal.space_check(round(space / dbu), False, db.Region.Projection)
        longest = round(run / dbu)
        for pair in pairs.interacting(wide).each():
            along = db.Edges([pair.first, pair.second]) & wide_edges
            if max((edge.length() for edge in along.each()), default=0) > longest:
                markers.insert(pair.polygon(1))
    return markers.merged()


def spacing_violations(db, layout, top):
    dbu = layout.dbu
    inductor = flat_region(db, layout, top, IND)
    count = 0
    for name, layer, rules in METALS:
        metal = flat_region(db, layout, top, layer)
        if metal.is_empty():
            continue
        markers = spacing_markers(db, metal, rules, dbu)

        # TM2.bR is not checked within IND regions
        if name == "TopMetal2" and not inductor.is_empty():
            markers = markers.not_inside(inductor)

        for number, marker in enumerate(markers.each()):
            if number < REPORTED_MARKERS:
                print(f"kit_rules: {name} wide-line space violation at {at(marker.bbox(), dbu)}",
                      file=sys.stderr)
        count += markers.count()
    return count


# LU.b tie distance

def disc(db, radius):
    """Regular polygon inscribed in a circle of the radius, in database units."""
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        # int() truncates toward the centre, so the grid keeps every vertex inside the circle
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def grown(db, ties, radius):
    """Points within the radius of a tie: the ties, a band along each edge and a disc on each vertex.

    The sum is built from pieces because Region.minkowski_sum with a 256-point disc took
    about 0.35 s for each tie polygon.
    """
    circle = disc(db, radius)
    pieces = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            pieces.insert(circle.moved(edge.p1.x, edge.p1.y))
            length = edge.length()
            normal = db.Vector(int(-edge.dy() * radius / length), int(edge.dx() * radius / length))
            pieces.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal,
                                      edge.p1 - normal]))
    return pieces


def uncovered(db, area, ties, radius):
    if radius <= 0:
        return area
    return area - grown(db, ties, radius)


def tie_distance(db, area, ties):
    """Largest distance from the area to the ties, as (upper bound in dbu, box of the farthest part).

    The ties grown by an inscribed polygon of radius r lie within r of a tie, so full cover
    bounds the distance from above. The bisection keeps that bound and stops at 1 dbu.
    """
    box = area.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISC_POINTS)) + 2
    if not uncovered(db, area, ties, high).is_empty():
        fail("the tie distance bisection found no radius that covers the N+ active")

    low = 0
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if uncovered(db, area, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    farthest = next(uncovered(db, area, ties, low).each())
    return high, farthest.bbox()


def check_netlist(path, top_name):
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"netlist {path} could not be read ({error})")
    if not re.search(rf"^\s*\.subckt\s+{re.escape(top_name)}\s", text, re.IGNORECASE | re.MULTILINE):
        fail(f"netlist {path} has no .subckt {top_name}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="kit_rules.py")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--netlist", help="netlist that must hold the top cell as a subcircuit")
    options = parser.parse_args(arguments)
    if options.netlist is not None:
        check_netlist(options.netlist, options.top)
    path, top_name = options.gds, options.top
    db, layout, top = load(path, top_name)
    dbu = layout.dbu

    activ = flat_region(db, layout, top, ACTIV)
    if activ.is_empty():
        fail(f"no Activ {ACTIV[0]}/{ACTIV[1]} in {top_name}")
    if flat_region(db, layout, top, METAL1).is_empty():
        fail(f"no Metal1 {METAL1[0]}/{METAL1[1]} in {top_name}")

    # N+ active and substrate ties, outside NWell
    nwell = flat_region(db, layout, top, NWELL)
    psd = flat_region(db, layout, top, PSD)
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(flat_region(db, layout, top, CONT))
    if nplus.is_empty():
        fail(f"no N+ active outside NWell in {top_name}")
    if ties.is_empty():
        fail(f"no substrate tie (p+ Activ outside NWell with a Cont) in {top_name}, "
             "so the tie distance has no value")

    distance, farthest = tie_distance(db, nplus, ties)
    print(f"kit_rules: N+ active farthest from a tie at {at(farthest, dbu)}", file=sys.stderr)
    violations = spacing_violations(db, layout, top)

    # rounded up, so that a distance a fraction of a nanometre over the limit still fails
    print(f"tie_distance_um = {math.ceil(round(distance * dbu * 1000, 6)) / 1000:.3f}")
    print(f"spacing_violations = {violations}")


if __name__ == "__main__":
    main(sys.argv[1:])
