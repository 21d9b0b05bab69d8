"""Draws the mat (8 rows of 16 dram_cells, the dummy row and the shields) and writes build/gds/mat.gds."""

import argparse
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
ROWS = 8
COLUMNS = 16

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}

# rules used below (um)
CONTACT = 0.17
VIA = 0.15
CONTACT_TO_GATE = 0.055
DIFF_ENCLOSURE = 0.04
DIFF_SPACE = 0.27
DIFF_PAST_GATE = 0.25
POLY_TO_DIFF = 0.075
LI_ENCLOSURE = 0.08
NPC_ENCLOSURE = 0.1
IMPLANT_ENCLOSURE = 0.125
TAP_TO_DIFF = 0.4

# devices, as cells/dram_cell.spice
ACCESS_W, ACCESS_L = 0.42, 0.5
STORAGE_W, STORAGE_L = 2.0, 1.5
RESET_W, RESET_L = 0.42, 0.15

# column: bit line at the centre, a shield on each boundary
PITCH = 2.3
BIT_LINE_WIDTH = 0.23
SHIELD_WIDTH = 0.23
STRAP_X = -0.7
NODE_X = 0.55
PAD = 0.32
STRAP_WIDTH = 0.3

# cell, upwards from the shared bit-line contact at y = 0
GATE_Y0 = CONTACT / 2 + CONTACT_TO_GATE
GATE_Y1 = GATE_Y0 + ACCESS_L
WIDE_Y0 = GATE_Y1 + POLY_TO_DIFF
NODE_Y0 = WIDE_Y0 + DIFF_ENCLOSURE
PLATE_Y0 = max(NODE_Y0 + CONTACT + CONTACT_TO_GATE, WIDE_Y0 + DIFF_PAST_GATE)
PLATE_Y1 = PLATE_Y0 + STORAGE_L
FAR_Y0 = PLATE_Y1 + CONTACT_TO_GATE
WIDE_Y1 = max(FAR_Y0 + CONTACT + DIFF_ENCLOSURE, PLATE_Y1 + DIFF_PAST_GATE)
CELL_HEIGHT = WIDE_Y1 + DIFF_SPACE / 2
STRAP_Y = (GATE_Y0 + GATE_Y1) / 2

# dummy: the far side runs on through the reset device to vblp
PRE_Y0 = WIDE_Y1 + POLY_TO_DIFF
PRE_Y1 = PRE_Y0 + RESET_L
VBLP_Y0 = PRE_Y1 + CONTACT_TO_GATE
DUMMY_Y1 = max(VBLP_Y0 + CONTACT + DIFF_ENCLOSURE, PRE_Y1 + DIFF_PAST_GATE)
NECK_Y0 = CONTACT / 2 + DIFF_ENCLOSURE

# mat, upwards from the sense-row end; shield 0 lies MARGIN in from the port labels
TAP_HEIGHT = 0.41
TAP_Y0 = 0.3
RAIL_X = -0.45
RAIL_WIDTH = 0.3
PLATE_END = 0.75
PRE_X = -1.215
LABEL_X = -1.5
MARGIN = 1.65


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(min(x0, x1)), grid(min(y0, y1))), (grid(max(x0, x1)), grid(max(y0, y1))),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, layer, text, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((grid(x0), grid(y0)), (grid(x1), grid(y1)), layer=PIN[layer][0], datatype=PIN[layer][1]))
    cell.add(gdstk.Label(text, (grid((x0 + x1) / 2), grid((y0 + y1) / 2)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# contact stacks

def poly_contact(cell, x, y):
    square(cell, "licon", x, y, CONTACT)
    square(cell, "npc", x, y, CONTACT + 2 * NPC_ENCLOSURE)


def diff_contact(cell, x, y):
    square(cell, "licon", x, y, CONTACT)
    box(cell, "li", x - 0.175, y - CONTACT / 2, x + 0.175, y + CONTACT / 2)


def via_stack(cell, x, y):
    """li pad to a metal-2 line: mcon, a metal-1 pad and via1."""
    box(cell, "li", x - 0.115, y - 0.165, x + 0.115, y + 0.165)
    square(cell, "mcon", x, y, CONTACT)
    square(cell, "met1", x, y, PAD)
    square(cell, "via", x, y, VIA)


def strap(cell, y, x0, x1):
    box(cell, "met2", x0, y - STRAP_WIDTH / 2, x1, y + STRAP_WIDTH / 2)


# cells

def half_cell(cell, sign):
    """One dram_cell above (sign 1) or below (sign -1) the shared bit-line contact."""
    half = PITCH / 2
    box(cell, "diff", -ACCESS_W / 2, 0, ACCESS_W / 2, sign * WIDE_Y0)
    box(cell, "diff", -STORAGE_W / 2, sign * WIDE_Y0, STORAGE_W / 2, sign * WIDE_Y1)

    # word line with its strap
    box(cell, "poly", -half, sign * GATE_Y0, half, sign * GATE_Y1)
    poly_contact(cell, STRAP_X, sign * STRAP_Y)
    via_stack(cell, STRAP_X, sign * STRAP_Y)
    strap(cell, sign * STRAP_Y, -half, half)

    # plate
    box(cell, "poly", -half, sign * PLATE_Y0, half, sign * PLATE_Y1)

    # storage node: the diffusion on both sides of the plate, joined in li
    node_y = sign * (NODE_Y0 + CONTACT / 2)
    far_y = sign * (FAR_Y0 + CONTACT / 2)
    square(cell, "licon", NODE_X, node_y, CONTACT)
    square(cell, "licon", NODE_X, far_y, CONTACT)
    box(cell, "li", NODE_X - CONTACT / 2, node_y - sign * (CONTACT / 2 + LI_ENCLOSURE),
        NODE_X + CONTACT / 2, far_y + sign * (CONTACT / 2 + LI_ENCLOSURE))


def bit_pair():
    """Two cells mirrored about their shared bit-line contact, one column wide."""
    cell = gdstk.Cell("bit_pair")
    half_cell(cell, 1)
    half_cell(cell, -1)
    diff_contact(cell, 0, 0)
    square(cell, "mcon", 0, 0, CONTACT)
    return cell


def dummy_cell():
    """A cell below its own bit-line contact, with the reset device to vblp past the far side."""
    cell = gdstk.Cell("dummy_cell")
    half = PITCH / 2
    half_cell(cell, -1)
    box(cell, "diff", -ACCESS_W / 2, 0, ACCESS_W / 2, NECK_Y0)
    box(cell, "diff", NODE_X - RESET_W / 2, -WIDE_Y1, NODE_X + RESET_W / 2, -DUMMY_Y1)
    diff_contact(cell, 0, 0)
    square(cell, "mcon", 0, 0, CONTACT)

    # reset device, gate on pre, source on the vblp rail
    box(cell, "poly", -half, -PRE_Y0, half, -PRE_Y1)
    vblp_y = -(VBLP_Y0 + CONTACT / 2)
    diff_contact(cell, NODE_X, vblp_y)
    square(cell, "mcon", NODE_X, vblp_y, CONTACT)
    square(cell, "met1", NODE_X, vblp_y, PAD)
    square(cell, "via", NODE_X, vblp_y, VIA)
    strap(cell, vblp_y, -half, half)
    return cell


# placement

def column_x(column):
    return MARGIN + (column + 0.5) * PITCH


def shield_x(shield):
    return MARGIN + shield * PITCH


def rows_y():
    """Centre of the dummy's bit-line contact and of each pair's shared contact."""
    dummy = TAP_Y0 + TAP_HEIGHT + TAP_TO_DIFF + DUMMY_Y1
    first = dummy + NECK_Y0 + DIFF_SPACE + WIDE_Y1
    return dummy, [first + 2 * pair * CELL_HEIGHT for pair in range(ROWS // 2)]


def word_line_y(row):
    _, pairs = rows_y()
    return pairs[row // 2] + (STRAP_Y if row % 2 else -STRAP_Y)


def plate_y():
    dummy, pairs = rows_y()
    middle = (PLATE_Y0 + PLATE_Y1) / 2
    return [dummy - middle] + [y + sign * middle for y in pairs for sign in (-1, 1)]


def top_tap_y0():
    _, pairs = rows_y()
    return pairs[-1] + WIDE_Y1 + TAP_TO_DIFF


def place_rows(top, pair, dummy):
    dummy_y, pairs = rows_y()
    for column in range(COLUMNS):
        top.add(gdstk.Reference(dummy, (column_x(column), dummy_y)))
        for y in pairs:
            top.add(gdstk.Reference(pair, (column_x(column), y)))


# columns

def bit_lines(top):
    _, pairs = rows_y()
    for column in range(COLUMNS):
        x = column_x(column)
        box(top, "met1", x - BIT_LINE_WIDTH / 2, 0, x + BIT_LINE_WIDTH / 2, pairs[-1] + 0.2)


def shields(top):
    dummy_y, pairs = rows_y()
    y1 = top_tap_y0() + TAP_HEIGHT
    for shield in range(COLUMNS + 1):
        x = shield_x(shield)
        box(top, "met1", x - SHIELD_WIDTH / 2, 0, x + SHIELD_WIDTH / 2, y1)

        # the bit-line contacts' li pads face each other below metal 1, so the shield drops to li there
        for y in [dummy_y] + pairs:
            box(top, "li", x - CONTACT / 2, y - 0.25, x + CONTACT / 2, y + 0.25)
            square(top, "mcon", x, y, CONTACT)


def shield_ties(top):
    """Each shield to the substrate taps at both ends, and a metal-1 bar across the far end."""
    for y0 in (TAP_Y0, top_tap_y0()):
        for shield in range(COLUMNS + 1):
            square(top, "mcon", shield_x(shield), y0 + TAP_HEIGHT / 2, CONTACT)
    y = top_tap_y0() + TAP_HEIGHT / 2
    box(top, "met1", shield_x(0) - SHIELD_WIDTH / 2, y - 0.165, shield_x(COLUMNS) + SHIELD_WIDTH / 2, y + 0.165)


# substrate taps

def tap_rows(top):
    x0 = shield_x(0) - PLATE_END
    x1 = shield_x(COLUMNS) + PLATE_END
    for y0 in (TAP_Y0, top_tap_y0()):
        y = y0 + TAP_HEIGHT / 2
        box(top, "tap", x0, y0, x1, y0 + TAP_HEIGHT)
        box(top, "psdm", x0 - IMPLANT_ENCLOSURE, y0 - IMPLANT_ENCLOSURE, x1 + IMPLANT_ENCLOSURE, y0 + TAP_HEIGHT + IMPLANT_ENCLOSURE)
        contacts = [x0 + 0.2 + step * PITCH / 4 for step in range(int((x1 - x0 - 0.4) / (PITCH / 4)) + 1)]
        for x in contacts:
            square(top, "licon", x, y, CONTACT)
        box(top, "li", contacts[0] - CONTACT / 2 - LI_ENCLOSURE, y - CONTACT / 2,
            contacts[-1] + CONTACT / 2 + LI_ENCLOSURE, y + CONTACT / 2)

    # vss port on the near tap row, clear of the shields
    x = shield_x(0) + RAIL_X
    square(top, "mcon", x, TAP_Y0 + TAP_HEIGHT / 2, CONTACT)
    square(top, "met1", x, TAP_Y0 + TAP_HEIGHT / 2, PAD)
    label(top, "met1", "vss", x - PAD / 2, TAP_Y0 + TAP_HEIGHT / 2 - PAD / 2, x + PAD / 2, TAP_Y0 + TAP_HEIGHT / 2 + PAD / 2)


def implant(top):
    dummy_y, pairs = rows_y()
    box(top, "nsdm", column_x(0) - STORAGE_W / 2 - IMPLANT_ENCLOSURE, dummy_y - DUMMY_Y1 - IMPLANT_ENCLOSURE,
        column_x(COLUMNS - 1) + STORAGE_W / 2 + IMPLANT_ENCLOSURE, pairs[-1] + WIDE_Y1 + IMPLANT_ENCLOSURE)


# edges: plate to vdd, pre contact, word-line and supply ports

def rail_contact(top, x, y):
    poly_contact(top, x, y)
    box(top, "li", x - 0.115, y - 0.165, x + 0.115, y + 0.165)
    square(top, "mcon", x, y, CONTACT)


def edges(top):
    left = shield_x(0)
    right = shield_x(COLUMNS)
    rails = (left + RAIL_X, right - RAIL_X)
    dummy_y, _ = rows_y()

    # plates to the vdd rails at both sides
    for y in plate_y():
        box(top, "poly", left - PLATE_END, y - STORAGE_L / 2, left, y + STORAGE_L / 2)
        box(top, "poly", right, y - STORAGE_L / 2, right + PLATE_END, y + STORAGE_L / 2)
        for x in rails:
            rail_contact(top, x, y)

    # vdd rails, joined on metal 2 across the far tap row
    strap_y = top_tap_y0() + TAP_HEIGHT / 2
    rail_y0 = plate_y()[0] - STORAGE_L / 2
    for x in rails:
        box(top, "met1", x - RAIL_WIDTH / 2, rail_y0, x + RAIL_WIDTH / 2, strap_y + PAD / 2)
        square(top, "via", x, strap_y, VIA)
    box(top, "met2", rails[0] - RAIL_WIDTH, strap_y - STRAP_WIDTH / 2, rails[1] + RAIL_WIDTH, strap_y + STRAP_WIDTH / 2)
    label(top, "met1", "vdd", rails[0] - RAIL_WIDTH / 2, rail_y0, rails[0] + RAIL_WIDTH / 2, rail_y0 + 0.3)

    # pre, contacted past the left rail
    pre_y = dummy_y - (PRE_Y0 + PRE_Y1) / 2
    pre_x = left + PRE_X
    box(top, "poly", pre_x, pre_y - RESET_L / 2, left, pre_y + RESET_L / 2)
    square(top, "poly", pre_x, pre_y, CONTACT + 2 * LI_ENCLOSURE)
    rail_contact(top, pre_x, pre_y)
    square(top, "met1", pre_x, pre_y, PAD)
    label(top, "met1", "pre", pre_x - PAD / 2, pre_y - PAD / 2, pre_x + PAD / 2, pre_y + PAD / 2)

    # word lines, dummy word line and vblp from the left edge, where the row decoder sits
    x0 = left + LABEL_X - 0.15
    ports = [(f"wl{row}", word_line_y(row)) for row in range(ROWS)]
    ports += [("dwl", dummy_y - STRAP_Y), ("vblp", dummy_y - VBLP_Y0 - CONTACT / 2)]
    for name, y in ports:
        strap(top, y, x0, left)
        label(top, "met2", name, x0, y - STRAP_WIDTH / 2, x0 + 0.3, y + STRAP_WIDTH / 2)


def bit_line_labels(top):
    for column in range(COLUMNS):
        x = column_x(column)
        label(top, "met1", f"bl{column}", x - BIT_LINE_WIDTH / 2, 0, x + BIT_LINE_WIDTH / 2, 0.2)


def mat_library():
    library = gdstk.Library("mat", unit=1e-6, precision=1e-9)
    pair = bit_pair()
    dummy = dummy_cell()
    top = gdstk.Cell("mat")
    place_rows(top, pair, dummy)
    bit_lines(top)
    bit_line_labels(top)
    shields(top)
    shield_ties(top)
    tap_rows(top)
    implant(top)
    edges(top)
    library.add(top, pair, dummy)
    return library


def report(library):
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"cell {PITCH:.3f} x {CELL_HEIGHT:.3f} um, {PITCH * CELL_HEIGHT:.2f} um2 with its share of shield")
    print(f"mat {width:.3f} x {height:.3f} um, {width * height:.1f} um2")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "mat.gds")
    arguments = parser.parse_args()
    library = mat_library()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.out)
    report(library)


if __name__ == "__main__":
    main()
