# Celbal output mirror layout

import os
import sys
import tempfile

import gdstk

PDK_KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", PDK_KLAYOUT)
sys.path[:0] = [
    os.path.join(PDK_KLAYOUT, "python"),
    os.path.join(PDK_KLAYOUT, "python", "pycell4klayout-api", "source", "python"),
]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "celbal_out_mirror"

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
THICK_OXIDE = (44, 0)

# Placement: I input (DIN), M main (DMAIN), D leg_dn (DDN), U leg_up (DUP).
# The first line is the top row. The map is its own 180 degree rotation except
# at the centre, where one I faces an M and one D faces a U.
PLACEMENT = [
    "MMIMMMMIMMMMIMMM",
    "MMMMIMMMMIMMMMIM",
    "MIMMDMIMMUMIMMMM",
    "IMMMMIMDIMMMIMMM",
    "MMMIMMMMUMIMMMMI",
    "MMMMIMUMMIMDMMIM",
    "MIMMMMIMMMMIMMMM",
    "MMMIMMMMIMMMMIMM",
]
GROUP_NET = {"I": "DIN", "M": "DMAIN", "D": "DDN", "U": "DUP"}
GROUP_UNITS = {"I": 25, "M": 97, "D": 3, "U": 3}

# Unit and array pitch, um
UNIT_W = "6u"
UNIT_L = "2u"
ACTIVE_WIDTH = 2.68
ACTIVE_HEIGHT = 6.0
SOURCE_X = 0.15
DRAIN_X = 2.53
PITCH_X = 3.2
PITCH_Y = 7.6

# Horizontal Metal2 tracks of a row, by height above the unit's active
TRACK_Y = {"VSS": 0.6, "DIN": 1.8, "DMAIN": 3.0, "DDN": 4.2, "DUP": 5.4, "G": 6.33}
TRACK_WIDTH = {"VSS": 0.5, "DIN": 0.5, "DMAIN": 0.5, "DDN": 0.5, "DUP": 0.5, "G": 0.4}

# Vertical Metal3 spines right of the array
SPINE_ORDER = ["G", "VSS", "DIN", "DMAIN", "DDN", "DUP"]
SPINE_WIDTH = 1.0
SPINE_PITCH = 1.6


def draw_unit(path):
    """Write the kit's nmosHV for one unit to a GDS file and return its cell name."""
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell("nmosHV", "SG13_dev", {
        "model": "sg13_hv_nmos", "w": UNIT_W, "ws": UNIT_W, "l": UNIT_L, "ng": "1", "m": "1",
    })
    unit = layout.create_cell(CELL + "_unit")
    unit.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    unit.flatten(True)
    layout.write(path)
    return unit.name


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def via1(cell, x, y):
    # Metal1 pad wide enough for the endcap rule on the narrow source and drain strips
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL1, x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(cell, x, y):
    rect(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_head(cell):
    """Poly head above the channel with a contact row and its Metal1."""
    rect(cell, GATPOLY, 0.34, ACTIVE_HEIGHT, 2.34, 6.47)
    x = 0.41
    while x + 0.16 <= 2.27 + 1e-6:
        rect(cell, CONT, x, 6.24, x + 0.16, 6.40)
        x += 0.34
    rect(cell, METAL1, 0.34, 6.19, 2.34, 6.47)


def contact_line(cell, start, stop, across, vertical):
    """Contacts at a 0.5 um pitch, centred between start and stop."""
    count = int((stop - start - 0.16) / 0.5) + 1
    first = (start + stop) / 2 - (count - 1) * 0.25 - 0.08
    for k in range(count):
        along = first + 0.5 * k
        if vertical:
            rect(cell, CONT, across, along, across + 0.16, along + 0.16)
        else:
            rect(cell, CONT, along, across, along + 0.16, across + 0.16)


def tie_row(cell, x0, x1, y):
    """Substrate tie strip between x0 and x1, active from y to y + 0.4."""
    rect(cell, ACTIV, x0, y, x1, y + 0.4)
    rect(cell, PSD, x0 - 0.03, y - 0.03, x1 + 0.03, y + 0.43)
    rect(cell, METAL1, x0 + 0.05, y + 0.07, x1 - 0.05, y + 0.33)


def tie_column(cell, x, y0, y1):
    """Substrate tie strip between y0 and y1, active from x to x + 0.4."""
    rect(cell, ACTIV, x, y0, x + 0.4, y1)
    rect(cell, PSD, x - 0.03, y0 - 0.03, x + 0.43, y1 + 0.03)
    rect(cell, METAL1, x + 0.07, y0 + 0.05, x + 0.33, y1 - 0.05)


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", CELL + ".gds")

    # Check the placement map against the schematic's counts
    rows = len(PLACEMENT)
    columns = len(PLACEMENT[0])
    counts = {group: sum(line.count(group) for line in PLACEMENT) for group in GROUP_NET}
    print(f"{CELL}: {rows} x {columns} units, groups {counts}")
    if counts != GROUP_UNITS or any(len(line) != columns for line in PLACEMENT):
        sys.exit(f"{CELL}: the placement map does not hold {GROUP_UNITS}")

    # Draw the unit from the kit's PCell
    print(f"{CELL}: drawing the unit nmosHV w={UNIT_W} l={UNIT_L}")
    with tempfile.TemporaryDirectory() as folder:
        unit_path = os.path.join(folder, "unit.gds")
        unit_name = draw_unit(unit_path)
        library = gdstk.read_gds(unit_path)
    unit = next(cell for cell in library.cells if cell.name == unit_name)
    gate_head(unit)

    # Derive the active and dummy units
    active = gdstk.Cell(CELL + "_active")
    active.add(gdstk.Reference(unit))
    dummy = gdstk.Cell(CELL + "_dummy")
    dummy.add(gdstk.Reference(unit))
    # Dummy gate joins the source strip in Metal1
    rect(dummy, METAL1, 0.07, 5.9, 0.40, 6.47)

    top = gdstk.Cell(CELL)
    total_rows = rows + 2
    total_columns = columns + 2
    array_right = (total_columns - 1) * PITCH_X + ACTIVE_WIDTH
    spine_x = {net: array_right + 1.9 + k * SPINE_PITCH for k, net in enumerate(SPINE_ORDER)}
    spine_span = {net: [None, None] for net in SPINE_ORDER}

    def track(net, row):
        y = row * PITCH_Y + TRACK_Y[net]
        half = TRACK_WIDTH[net] / 2
        rect(top, METAL2, -0.2, y - half, spine_x[net] + SPINE_WIDTH, y + half)
        via2(top, spine_x[net] + SPINE_WIDTH / 2, y)
        low, high = spine_span[net]
        spine_span[net] = [y if low is None else min(low, y), y if high is None else max(high, y)]
        return y

    # Place units, ring of dummies around the map
    print(f"{CELL}: placing {total_rows} x {total_columns} units with the dummy ring")
    dummies = 0
    for row in range(total_rows):
        base_y = row * PITCH_Y
        inner_row = 1 <= row <= rows
        vss_y = track("VSS", row)
        if inner_row:
            nets_y = {net: track(net, row) for net in ("DIN", "DMAIN", "DDN", "DUP", "G")}
        for column in range(total_columns):
            x = column * PITCH_X
            group = None
            if inner_row and 1 <= column <= columns:
                group = PLACEMENT[rows - row][column - 1]
            if group is None:
                top.add(gdstk.Reference(dummy, (x, base_y)))
                via1(top, x + SOURCE_X, base_y + TRACK_Y["VSS"])
                via1(top, x + DRAIN_X, base_y + TRACK_Y["VSS"])
                dummies += 1
                continue
            top.add(gdstk.Reference(active, (x, base_y)))
            via1(top, x + SOURCE_X, vss_y)
            via1(top, x + DRAIN_X, nets_y[GROUP_NET[group]])
            rect(top, VIA1, x + 1.245, nets_y["G"] - 0.095, x + 1.435, nets_y["G"] + 0.095)

    # Join every source strip to the tie strip below it
    for row in range(total_rows):
        for column in range(total_columns):
            x = column * PITCH_X
            rect(top, METAL1, x + 0.07, row * PITCH_Y - 0.5, x + 0.23, row * PITCH_Y)

    # Draw the substrate tie ring and the strips between rows
    print(f"{CELL}: drawing substrate ties")
    left = -0.83
    right = array_right + 0.43
    for row in range(total_rows + 1):
        tie_row(top, left, right + 0.4, row * PITCH_Y - 0.83)
    tie_column(top, left, -0.83, total_rows * PITCH_Y - 0.43)
    tie_column(top, right, -0.83, total_rows * PITCH_Y - 0.43)

    # Contact the strips, rows between the columns and columns between the rows
    for row in range(total_rows + 1):
        contact_line(top, left + 0.6, right - 0.2, row * PITCH_Y - 0.71, vertical=False)
    for row in range(total_rows):
        for x in (left, right):
            contact_line(top, row * PITCH_Y - 0.23, (row + 1) * PITCH_Y - 1.03, x + 0.12, vertical=True)

    # Cover the whole array with thick gate oxide
    rect(top, THICK_OXIDE, left - 0.3, -1.15, right + 0.7, total_rows * PITCH_Y - 0.1)

    # Draw the Metal3 spines and label the ports
    print(f"{CELL}: drawing spines and port labels")
    for net in SPINE_ORDER:
        low, high = spine_span[net]
        x = spine_x[net]
        rect(top, METAL3, x, low - 0.5, x + SPINE_WIDTH, high + 0.5)
        rect(top, METAL3_PIN, x, high - 0.25, x + SPINE_WIDTH, high + 0.25)
        top.add(gdstk.Label(net, (x + SPINE_WIDTH / 2, high), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    # Report the centroid of each group against the array centre
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for group, net in GROUP_NET.items():
        places = [(r, c) for r, line in enumerate(PLACEMENT) for c, g in enumerate(line) if g == group]
        row_error = sum(r for r, _ in places) / len(places) - centre[0]
        column_error = sum(c for _, c in places) / len(places) - centre[1]
        print(f"{CELL}: {net} {len(places)} units, centroid error {column_error * PITCH_X:+.3f} um in x, "
              f"{-row_error * PITCH_Y:+.3f} um in y")

    # Write the library
    (min_x, min_y), (max_x, max_y) = top.bounding_box()
    print(f"{CELL}: {dummies} dummies, {max_x - min_x:.2f} x {max_y - min_y:.2f} um")
    out = gdstk.Library(unit=1e-6, precision=1e-9)
    out.add(top, active, dummy, *library.cells)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    out.write_gds(output)
    print(f"{CELL}: wrote {output}")


if __name__ == "__main__":
    main()
