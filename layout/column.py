"""One murrep column on SG13G2: 16 bitcells, precharge and sense amplifier, written to build/gds/column.gds."""

from pathlib import Path

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0),
}
TEXTS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal4": (50, 25)}

HEIGHT = 1.155   # bitcell pitch along the bitline
PITCH = 3.92     # column pitch; word line and poly pads at both edges are shared with the next column
CENTER = PITCH / 2
ROWS = 16

# column tracks on Metal2
BL, VSS_L, VDD_L, VDD_R, VSS_R, BLB = 0.435, 0.845, 1.285, 2.635, 3.075, 3.485
SAE, BUFFER, OUT, OUTB, BUFFERB, PRE_N = -0.005, 0.845, 1.255, 2.665, 3.075, 3.96
PRE_N_DROP = 1.255
LATCH, LATCHB = BL, BLB

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
text_layer = {name: layout.layer(*number) for name, number in TEXTS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, "cont", x, y, 0.16)


def via(cell, level, x, y):
    square(cell, f"via{level}", x, y, 0.19)


def poly_pad(cell, x, y):
    square(cell, "poly", x, y, 0.30)
    contact(cell, x, y)


def bar(cell, name, x1, x2, y, height=0.21):
    box(cell, name, x1, y - height / 2, x2, y + height / 2)


def tall_pad(cell, x, y):
    """Metal1 landing of a Via1 on a track, stood on end so that it keeps clear of straps beside it."""
    box(cell, "metal1", x - 0.105, y - 0.215, x + 0.105, y + 0.215)
    via(cell, 1, x, y)


def landing(cell, x, y):
    """Via1 with its Metal1 endcaps along the track, for a strap that ends close beside the via."""
    box(cell, "metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via(cell, 1, x, y)


def side_pad(cell, x, y, side):
    """Via1 on a contact, the Metal1 widened to one side for its area."""
    box(cell, "metal1", x - 0.105 - (0.11 if side < 0 else 0), y - 0.145, x + 0.105 + (0.11 if side > 0 else 0), y + 0.145)
    via(cell, 1, x, y)


def label(cell, name, text, x, y):
    cell.shapes(text_layer[name]).insert(db.DText(text, x, y))


def strip(cell, x1, x2, top, parts, between=0.23):
    """A vertical active with contact rows ("c") and gates (their lengths) from the top down.

    Two gates in a row are `between` apart on a diffusion without contact.
    Returns the centres of the parts and the bottom of the active. Gate poly is drawn by the caller.
    """
    count = max(1, int((x2 - x1 - 0.30) / 0.34 + 1e-9) + 1)
    first = (x1 + x2) / 2 - 0.17 * (count - 1)
    centers, y = [], top - 0.07
    for index, part in enumerate(parts):
        if index:
            y -= between if "c" not in (part, parts[index - 1]) else 0.11
        size = 0.16 if part == "c" else part
        centers.append(y - size / 2)
        if part == "c":
            for number in range(count):
                contact(cell, first + 0.34 * number, y - 0.08)
        y -= size
    box(cell, "activ", x1, top, x2, y - 0.07)
    return centers, y - 0.07


# bitcell

def draw_bitcell():
    """Point-symmetric 6T cell: the left half turned by 180 degrees is the right half.

    Each storage diffusion is 0.515 um long, not the 0.38 um of a plain shared contact, because the
    Via1 landings of the cross-coupling links need 0.22 um between them.
    """
    cell = layout.create_cell("bitcell")

    # wells and actives
    box(cell, "nwell", 0.89, 0, 3.03, HEIGHT)
    box(cell, "psd", 0.89, 0, 3.03, HEIGHT)
    box(cell, "activ", 0.27, 0, 0.58, HEIGHT)
    box(cell, "activ", 3.34, 0, 3.65, HEIGHT)
    box(cell, "activ", 1.20, 0.495, 1.50, HEIGHT)
    box(cell, "activ", 2.42, 0, 2.72, 0.66)

    # poly: word line gates at the cell edges, inverter gates across the middle
    box(cell, "poly", -0.15, 0.19, 0.76, 0.32)
    box(cell, "poly", 1.57, 0.19, 3.83, 0.32)
    box(cell, "poly", 0.09, 0.835, 2.35, 0.965)
    box(cell, "poly", 3.16, 0.835, 4.07, 0.965)
    for x, y in ((0, 0.255), (1.72, 0.255), (2.20, 0.90), (PITCH, 0.90)):
        poly_pad(cell, x, y)

    # diffusion contacts
    for x, y in ((0.425, 0), (0.425, 0.645), (0.425, HEIGHT), (1.35, 0.645), (1.35, HEIGHT),
                 (2.57, 0), (2.57, 0.51), (3.495, 0), (3.495, 0.51), (3.495, HEIGHT)):
        contact(cell, x, y)

    # metal1: storage straps, gate landings, shared contacts on the cell edges
    box(cell, "metal1", 0.295, 0.54, 1.865, 0.77)
    box(cell, "metal1", 2.055, 0.385, 3.625, 0.615)
    box(cell, "metal1", 1.445, 0.15, 1.875, 0.36)
    box(cell, "metal1", 2.045, 0.795, 2.475, 1.005)
    box(cell, "metal1", -0.15, 0.105, 0.15, 0.405)
    box(cell, "metal1", 3.77, 0.75, 4.07, 1.05)
    box(cell, "metal1", 0.33, -0.215, 0.54, 0.215)
    box(cell, "metal1", 3.38, HEIGHT - 0.215, 3.59, HEIGHT + 0.215)
    box(cell, "metal1", 0.295, HEIGHT - 0.105, 0.99, HEIGHT + 0.105)
    box(cell, "metal1", 2.93, -0.105, 3.625, 0.105)
    box(cell, "metal1", 1.18, HEIGHT - 0.18, 1.43, HEIGHT + 0.18)
    box(cell, "metal1", 2.49, -0.18, 2.74, 0.18)

    for x, y in ((BL, 0), (BLB, HEIGHT), (VSS_L, HEIGHT), (VSS_R, 0), (VDD_L, HEIGHT), (VDD_R, 0),
                 (1.72, 0.665), (1.72, 0.255), (2.20, 0.49), (2.20, 0.90), (0, 0.255), (PITCH, 0.90)):
        via(cell, 1, x, y)

    # metal2: column lines, the two cross-coupling links, word line risers
    # Metal1 runs only across the column, so q and qb reach the far gate through a short Metal2 link.
    for x in (BL, VSS_L, VDD_L, VDD_R, VSS_R, BLB):
        box(cell, "metal2", x - 0.1, 0, x + 0.1, HEIGHT)
    box(cell, "metal2", 1.61, 0.11, 1.83, 0.81)
    box(cell, "metal2", 2.09, 0.345, 2.31, 1.045)
    box(cell, "metal2", -0.125, 0.11, 0.125, 0.725)
    box(cell, "metal2", PITCH - 0.125, 0.435, PITCH + 0.125, 1.045)

    # metal3 word line
    via(cell, 2, 0, 0.58)
    via(cell, 2, PITCH, 0.58)
    box(cell, "metal3", -0.145, 0.48, PITCH + 0.145, 0.68)
    return cell


# precharge

def edge_pads(cell, y):
    """pre_n lands at both column edges, so that bl and blb see the same coupling to it."""
    for x in (PRE_N, PITCH - PRE_N):
        poly_pad(cell, x, y)
        box(cell, "metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        via(cell, 1, x, y)


def draw_precharge(top):
    cell = layout.create_cell("precharge")

    # equaliser
    (contact_top, gate, contact_bottom), bottom = strip(cell, 1.81, 2.11, top, ["c", 0.13, "c"])
    box(cell, "poly", -0.19, gate - 0.065, 4.11, gate + 0.065)
    edge_pads(cell, gate)
    bar(cell, "metal1", 0.29, 2.09, contact_top)
    via(cell, 1, BL, contact_top)
    bar(cell, "metal1", 1.83, 3.63, contact_bottom)
    via(cell, 1, BLB, contact_bottom)
    gates = [gate]

    # precharge pair
    pair_top = bottom - 0.6
    (contact_top, gate, contact_bottom), bottom = strip(cell, 0.185, 0.685, pair_top, ["c", 0.13, "c"])
    strip(cell, 3.235, 3.735, pair_top, ["c", 0.13, "c"])
    box(cell, "poly", -0.19, gate - 0.065, 4.11, gate + 0.065)
    edge_pads(cell, gate)
    tall_pad(cell, BL, contact_top)
    tall_pad(cell, BLB, contact_top)
    bar(cell, "metal1", 0.305, 3.615, contact_bottom)
    via(cell, 1, CENTER, contact_bottom)
    gates.append(gate)

    for x in (PRE_N, PITCH - PRE_N):
        box(cell, "metal2", x - 0.1, gates[1] - 0.145, x + 0.1, gates[0] + 0.145)
    box(cell, "nwell", -0.2, bottom - 0.31, 4.12, top + 0.31)
    box(cell, "psd", -0.2, bottom - 0.30, 4.12, top + 0.30)
    return cell, contact_bottom, bottom, gates


# sense amplifier

def draw_sense_amp(top):
    cell = layout.create_cell("sense_amp")

    # bitline isolation and latch node precharge, one active on each side
    # sae lands at both column edges, so that latch and latchb see the same coupling to it.
    # The two precharge gates are 0.265 um apart, so that the pre_n poly clears the sae pads.
    parts = ["c", 0.13, "c", 0.13, 0.13, "c"]
    (bit, sae, node, restore, restore_pre, rail), bottom = strip(cell, 0.285, 0.585, top, parts, 0.265)
    strip(cell, 3.335, 3.635, top, parts, 0.265)
    box(cell, "poly", -0.155, sae - 0.065, PITCH + 0.155, sae + 0.065)

    # The precharge sae gate stops short of the middle, where pre_n rises to Metal2.
    for x1, x2 in ((-0.155, 0.765), (PITCH - 0.765, PITCH + 0.155)):
        box(cell, "poly", x1, restore - 0.065, x2, restore + 0.065)
    for x in (SAE, PITCH - SAE):
        poly_pad(cell, x, restore)
        box(cell, "metal1", x - 0.105, restore - 0.145, x + 0.105, sae)
    pre_n = restore_pre + 0.135
    for x1, x2, x in ((0.105, 1.405, PRE_N_DROP), (PITCH - 1.405, PITCH - 0.105, PITCH - PRE_N_DROP)):
        box(cell, "poly", x1, restore_pre - 0.065, x2, restore_pre + 0.065)
        poly_pad(cell, x, pre_n)
        bar(cell, "metal1", x - 0.215, x + 0.215, pre_n)
        via(cell, 1, x, pre_n)
    bar(cell, "metal1", 0.29, 3.63, rail)
    via(cell, 1, CENTER, rail)

    for x in (SAE, PITCH - SAE):
        poly_pad(cell, x, sae)
        tall_pad(cell, x, sae)
    for x, side in ((BL, 1), (BLB, -1)):
        side_pad(cell, x, bit, side)
        side_pad(cell, x, node, side)

    # PMOS latch, mirrored about its shared source
    parts = ["c", 0.15, "c", 0.15, "c"]
    (upper, gate_upper, source, gate_lower, lower), bottom = strip(cell, 1.71, 2.21, bottom - 0.6, parts)
    box(cell, "poly", 1.53, gate_upper - 0.075, 2.58, gate_upper + 0.075)
    box(cell, "poly", 1.34, gate_lower - 0.075, 2.39, gate_lower + 0.075)
    poly_pad(cell, 2.43, gate_upper)
    poly_pad(cell, 1.49, gate_lower)
    bar(cell, "metal1", 0.29, 2.09, upper)
    via(cell, 1, LATCH, upper)
    bar(cell, "metal1", 2.30, 3.63, gate_upper)
    via(cell, 1, LATCHB, gate_upper)
    box(cell, "metal1", 1.81, source - 0.15, 2.11, source + 0.15)
    via(cell, 1, CENTER, source)
    bar(cell, "metal1", 0.29, 1.62, gate_lower)
    via(cell, 1, LATCH, gate_lower)
    bar(cell, "metal1", 1.83, 3.63, lower)
    via(cell, 1, LATCHB, lower)
    vvdd_top = source

    # first buffer stage
    (drain, gate, source), bottom = strip(cell, 0.765, 1.565, bottom - 0.6, ["c", 0.13, "c"])
    strip(cell, 2.355, 3.155, drain + 0.15, ["c", 0.13, "c"])
    box(cell, "poly", 0.285, gate - 0.065, 1.745, gate + 0.065)
    box(cell, "poly", 2.175, gate - 0.065, 3.635, gate + 0.065)
    poly_pad(cell, LATCH, gate)
    poly_pad(cell, LATCHB, gate)
    tall_pad(cell, LATCH, gate)
    tall_pad(cell, LATCHB, gate)
    bar(cell, "metal1", 0.74, 1.465, drain)
    landing(cell, BUFFER, drain)
    bar(cell, "metal1", 2.455, 3.18, drain)
    landing(cell, BUFFERB, drain)
    bar(cell, "metal1", 0.865, 3.055, source)
    via(cell, 1, CENTER, source)
    buffer_top = drain

    # output stage
    (source, gate, drain), bottom = strip(cell, 1.105, 1.405, bottom - 0.6, ["c", 0.13, "c"])
    strip(cell, 2.515, 2.815, source + 0.15, ["c", 0.13, "c"])
    box(cell, "poly", 0.695, gate - 0.065, 1.585, gate + 0.065)
    box(cell, "poly", 2.335, gate - 0.065, 3.225, gate + 0.065)
    poly_pad(cell, BUFFER, gate)
    poly_pad(cell, BUFFERB, gate)
    tall_pad(cell, BUFFER, gate)
    tall_pad(cell, BUFFERB, gate)
    bar(cell, "metal1", 1.175, 2.745, source, 0.26)
    via(cell, 1, CENTER, source)
    side_pad(cell, OUT, drain, 1)
    side_pad(cell, OUTB, drain, -1)
    out_top = drain
    vvdd_bottom = source
    box(cell, "metal2", CENTER - 0.1, vvdd_bottom - 0.145, CENTER + 0.1, vvdd_top + 0.145)
    pmos_bottom = bottom

    # NMOS latch pair, ABBA on one active with a dummy gate beyond each end
    # The two end diffusions are latch and the middle one is latchb, so latch carries about 0.24 um2
    # more drain junction. The dummy gates float, since any net beside them would load one side.
    length = 0.25
    parts = ["c", length, "c", length, "c", length, "c", length, "c"]
    nmos_top = pmos_bottom - 1.0
    centers, bottom = strip(cell, 1.56, 2.36, nmos_top, parts)
    latch_ends, commons, middle = (centers[0], centers[8]), (centers[2], centers[6]), centers[4]
    gates_a, gates_b = (centers[1], centers[7]), (centers[3], centers[5])
    for y in gates_a:
        box(cell, "poly", 1.38, y - length / 2, 2.77, y + length / 2)
        poly_pad(cell, 2.62, y)
        bar(cell, "metal1", 2.49, 3.63, y)
        via(cell, 1, LATCHB, y)
    for y in gates_b:
        box(cell, "poly", 1.15, y - length / 2, 2.54, y + length / 2)
        poly_pad(cell, 1.30, y)
        bar(cell, "metal1", 0.29, 1.43, y)
        via(cell, 1, LATCH, y)
    for y in latch_ends:
        bar(cell, "metal1", 0.29, 2.26, y)
        via(cell, 1, LATCH, y)
    bar(cell, "metal1", 1.66, 3.63, middle)
    via(cell, 1, LATCHB, middle)
    for y in commons:
        bar(cell, "metal1", 1.66, 2.26, y)
        via(cell, 1, CENTER, y)
    for y in (nmos_top + 0.07 + length / 2, bottom - 0.07 - length / 2):
        box(cell, "poly", 1.38, y - length / 2, 2.54, y + length / 2)
    common_top = commons[0]

    # tail
    (drain, gate, source), bottom = strip(cell, 1.21, 2.71, bottom - 0.6, ["c", 0.13, "c"])
    box(cell, "poly", -0.155, gate - 0.065, PITCH + 0.155, gate + 0.065)
    for x in (SAE, PITCH - SAE):
        poly_pad(cell, x, gate)
        tall_pad(cell, x, gate)
    bar(cell, "metal1", 1.32, 2.60, drain)
    via(cell, 1, CENTER, drain)
    bar(cell, "metal1", 1.32, 2.60, source)
    via(cell, 1, CENTER, source)
    box(cell, "metal2", CENTER - 0.1, drain - 0.145, CENTER + 0.1, common_top + 0.145)
    for x in (SAE, PITCH - SAE):
        box(cell, "metal2", x - 0.1, gate - 0.215, x + 0.1, sae + 0.215)
    vss_top = source

    # first buffer stage
    (drain, gate, source), bottom = strip(cell, 0.805, 1.405, bottom - 0.6, ["c", 0.13, "c"])
    strip(cell, 2.515, 3.115, drain + 0.15, ["c", 0.13, "c"])
    box(cell, "poly", 0.285, gate - 0.065, 1.585, gate + 0.065)
    box(cell, "poly", 2.335, gate - 0.065, 3.635, gate + 0.065)
    poly_pad(cell, LATCH, gate)
    poly_pad(cell, LATCHB, gate)
    tall_pad(cell, LATCH, gate)
    tall_pad(cell, LATCHB, gate)
    bar(cell, "metal1", 0.74, 1.235, drain)
    landing(cell, BUFFER, drain)
    bar(cell, "metal1", 2.685, 3.18, drain)
    landing(cell, BUFFERB, drain)
    bar(cell, "metal1", 0.975, 2.945, source)
    via(cell, 1, CENTER, source)
    latch_bottom = gate

    # output stage
    (drain, gate, source), bottom = strip(cell, 1.065, 1.565, bottom - 0.6, ["c", 0.13, "c"])
    strip(cell, 2.355, 2.855, drain + 0.15, ["c", 0.13, "c"])
    box(cell, "poly", 0.695, gate - 0.065, 1.745, gate + 0.065)
    box(cell, "poly", 2.175, gate - 0.065, 3.225, gate + 0.065)
    poly_pad(cell, BUFFER, gate)
    poly_pad(cell, BUFFERB, gate)
    tall_pad(cell, BUFFER, gate)
    tall_pad(cell, BUFFERB, gate)
    side_pad(cell, OUT, drain, 1)
    side_pad(cell, OUTB, drain, -1)
    bar(cell, "metal1", 1.185, 2.735, source)
    via(cell, 1, CENTER, source)
    buffer_bottom, out_bottom = gate, drain

    # substrate tie
    tie_top = bottom - 0.4
    box(cell, "activ", 0.1, tie_top - 0.30, 3.82, tie_top)
    box(cell, "psd", 0.07, tie_top - 0.33, 3.85, tie_top + 0.03)
    tie = tie_top - 0.15
    for number in range(10):
        contact(cell, 0.40 + 0.34 * number, tie)
    bar(cell, "metal1", 0.27, 3.59, tie)
    via(cell, 1, CENTER, tie)
    box(cell, "metal2", CENTER - 0.1, tie - 0.145, CENTER + 0.1, vss_top + 0.145)

    # tracks
    for x in (LATCH, LATCHB):
        box(cell, "metal2", x - 0.1, latch_bottom - 0.215, x + 0.1, node + 0.145)
    for x in (BUFFER, BUFFERB):
        box(cell, "metal2", x - 0.1, buffer_bottom - 0.215, x + 0.1, buffer_top + 0.145)
    for x in (OUT, OUTB):
        box(cell, "metal2", x - 0.1, out_bottom - 0.145, x + 0.1, out_top + 0.145)

    # wells
    box(cell, "nwell", -0.2, pmos_bottom - 0.31, 4.12, top + 0.31)
    box(cell, "psd", -0.2, pmos_bottom - 0.30, 4.12, top + 0.30)
    return cell, {"bit": bit, "sae": sae, "pre_n": pre_n, "vvdd": vvdd_top, "out": out_bottom, "tie": tie}


# column

def draw_column():
    column = layout.create_cell("column")
    bitcell = draw_bitcell()
    top = ROWS * HEIGHT
    for row in range(ROWS):
        if row % 2:
            column.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, (row + 1) * HEIGHT))))
        else:
            column.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(db.DVector(0, row * HEIGHT))))

    # array ends: active end caps on the unshared contacts, dummy poly on vss clear of them (Gat.d)
    for y, sign in ((0, -1), (top, 1)):
        for x1, x2 in ((0.27, 0.58), (2.42, 2.72), (3.34, 3.65)):
            box(column, "activ", x1, y, x2, y + sign * 0.15)
        box(column, "nwell", 0.89, y, 3.03, y + sign * 1.1)
        box(column, "psd", 0.89, y, 3.03, y + sign * 0.36)
        dummy = y + sign * 0.285
        box(column, "poly", -0.15, dummy - 0.065, PITCH + 0.15, dummy + 0.065)
        poly_pad(column, VSS_L, dummy)
        box(column, "metal1", VSS_L - 0.105, dummy - 0.215, VSS_L + 0.105, dummy + 0.215)

        # n-well tie on vdd
        box(column, "activ", 1.20, y + sign * 0.42, 2.72, y + sign * 0.72)
        tie = y + sign * 0.57
        for number in range(4):
            contact(column, 1.45 + 0.34 * number, tie)
        bar(column, "metal1", 1.14, 2.78, tie)
        for x in (VDD_L, VDD_R):
            via(column, 1, x, tie)
            box(column, "metal2", x - 0.1, y, x + 0.1, tie + sign * 0.145)

    via(column, 1, VSS_L, top + 0.285)

    # substrate ties above the last row
    tie = top + 1.0
    for x1, x2, x in ((0.0, 0.58, VSS_L), (3.34, 3.92, VSS_R)):
        box(column, "activ", x1, top + 0.6, x2, top + 1.15)
        box(column, "psd", x1 - 0.03, top + 0.57, x2 + 0.03, top + 1.18)
        contact(column, (x1 + x2) / 2, tie)
        bar(column, "metal1", min(x, (x1 + x2) / 2) - 0.145, max(x, (x1 + x2) / 2) + 0.145, tie)
        via(column, 1, x, tie)
        box(column, "metal2", x - 0.1, top, x + 0.1, tie + 0.145)

    # substrate ties below row 0, so that no N+ active of the array is far from a tie (LU.b)
    for x1, x2, x in ((-0.12, 0.55, VSS_L), (3.37, 4.04, VSS_R)):
        box(column, "activ", x1, -0.72, x2, -0.42)
        box(column, "psd", x1 - 0.03, -0.75, x2 + 0.03, -0.39)
        for number in range(2):
            contact(column, x1 + 0.16 + 0.34 * number + (0.005 if x1 > 1 else 0), -0.57)
        bar(column, "metal1", min(x1, x - 0.105), max(x2, x + 0.105), -0.57)
        landing(column, x, -0.57)

    # vss of the array onto Metal4 below row 0
    rail = -0.6
    for x in (VSS_L, VSS_R):
        box(column, "metal2", x - 0.1, rail - 0.145, x + 0.1, 0)
        via(column, 2, x, rail)
    box(column, "metal3", VSS_L - 0.145, rail - 0.1, VSS_R + 0.145, rail + 0.1)
    via(column, 3, CENTER, rail)

    # periphery
    precharge, vvdd, precharge_bottom, pre_n = draw_precharge(-1.36)
    sense_amp, places = draw_sense_amp(precharge_bottom - 0.6)
    column.insert(db.DCellInstArray(precharge.cell_index(), db.DTrans()))
    column.insert(db.DCellInstArray(sense_amp.cell_index(), db.DTrans()))
    for x in (BL, BLB):
        box(column, "metal2", x - 0.1, places["bit"] - 0.145, x + 0.1, 0)
        box(column, "metal2", x - 0.1, top, x + 0.1, top + 0.145)
    box(column, "metal2", CENTER - 0.1, places["vvdd"] - 0.145, CENTER + 0.1, vvdd + 0.145)

    # pre_n from the precharge edges into the sense amplifier, across the gap between them
    jog = precharge_bottom - 0.28
    for edge, drop in ((PITCH - PRE_N, PRE_N_DROP), (PRE_N, PITCH - PRE_N_DROP)):
        box(column, "metal2", edge - 0.1, jog - 0.145, edge + 0.1, pre_n[1])
        bar(column, "metal1", min(edge, drop) - 0.145, max(edge, drop) + 0.145, jog)
        via(column, 1, edge, jog)
        via(column, 1, drop, jog)
        box(column, "metal2", drop - 0.1, places["pre_n"] - 0.145, drop + 0.1, jog + 0.145)

    # vss of the periphery onto the same Metal4 spine
    via(column, 2, CENTER, places["tie"])
    square(column, "metal3", CENTER, places["tie"], 0.40)
    via(column, 3, CENTER, places["tie"])
    box(column, "metal4", CENTER - 0.145, places["tie"] - 0.145, CENTER + 0.145, rail + 0.145)

    # ports
    middle = ROWS // 2 * HEIGHT + 0.3
    label(column, "metal2", "bl", BL, middle)
    label(column, "metal2", "blb", BLB, middle)
    label(column, "metal2", "vdd", VDD_L, middle)
    for row in range(ROWS):
        y = (row + 1) * HEIGHT - 0.58 if row % 2 else row * HEIGHT + 0.58
        label(column, "metal3", f"wl{row}", CENTER, y)
    label(column, "metal2", "pre_n", PRE_N, pre_n[1])
    label(column, "metal2", "sae", SAE, places["sae"])
    label(column, "metal2", "vvdd", CENTER, places["vvdd"])
    label(column, "metal2", "out", OUT, places["out"])
    label(column, "metal2", "outb", OUTB, places["out"])
    label(column, "metal4", "vss", CENTER, rail - 1.0)
    return column


if __name__ == "__main__":
    column = draw_column()
    path = Path("build/gds/column.gds")
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
