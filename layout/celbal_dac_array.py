# Celbal DAC unit array

import os
import sys

import gdstk

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path.append(os.path.join(TECH, "python"))
sys.path.append(os.path.join(TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# Unit geometry in nm, diffusion from (0, 0) to (6060, 4000)
SOURCE_COLUMN = (40, 260)
MIDDLE_COLUMN = (4420, 4640)
DRAIN_COLUMN = (5800, 6020)
LONG_GATE = (340, 4340)
SHORT_GATE = (4720, 5720)
TOP_PAD = (4350, 4650)
BOTTOM_PAD = (-640, -340)
RAIL = (-1200, -900)
TAP = (-1230, -870)
PITCH_X = 6600
PITCH_Y = 6200

# Bit tracks over the diffusion, two a bit, source node below the drain
SLOT_BOTTOM = 250
SLOT_PITCH = 460
TRACK_WIDTH = 240
TRUNK_WIDTH = 400
TRUNK_PITCH = 900
MARGIN = 1500

# Placement, top row first: bit number or D for a dummy inside the array
PLACEMENT = [
    "2 4 3 4 2 4 3 4",
    "4 3 4 D 4 1 4 3",
    "3 4 1 4 0 4 3 4",
    "4 3 4 2 4 3 4 2",
]
ROWS = len(PLACEMENT)
COLUMNS = len(PLACEMENT[0].split())
BITS = 5


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def cut_row(cell, layer, x0, x1, y0, size, space):
    # Centre as many cuts as fit between x0 and x1
    count = (x1 - x0 + space) // (size + space)
    start = x0 + (x1 - x0 - count * size - (count - 1) * space) // 2
    for index in range(count):
        x = start + index * (size + space)
        box(cell, layer, x, y0, x + size, y0 + size)


def draw_devices():
    # Draw both PCells in KLayout and copy their shapes
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    devices = [("4u", 0), ("1u", 4380)]
    polygons = []
    for length, offset in devices:
        pcell = layout.create_cell("pmosHV", "SG13_dev", {"w": "4u", "l": length, "ng": "1"})
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) == (63, 0):
                continue
            for shape in pcell.shapes(index).each():
                if not (shape.is_box() or shape.is_polygon()):
                    continue
                points = [((point.x + offset) / 1000, point.y / 1000) for point in shape.polygon.each_point_hull()]
                polygons.append(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    return polygons


def draw_unit(library, devices):
    unit = library.new_cell("celbal_dac_unit")
    unit.add(*[polygon.copy() for polygon in devices])

    # Widen the diffusion columns so that Via1 lands on them
    for x0, x1 in (SOURCE_COLUMN, MIDDLE_COLUMN, DRAIN_COLUMN):
        box(unit, METAL1, x0, 0, x1, 4000)

    # Contact the long gate from above
    box(unit, GATPOLY, LONG_GATE[0], 4000, LONG_GATE[1], TOP_PAD[1])
    cut_row(unit, CONT, LONG_GATE[0] + 70, LONG_GATE[1] - 70, TOP_PAD[0] + 70, 160, 180)
    box(unit, METAL1, LONG_GATE[0] + 20, TOP_PAD[0], LONG_GATE[1] - 20, TOP_PAD[1])

    # Contact the cascode gate from below
    box(unit, GATPOLY, SHORT_GATE[0], BOTTOM_PAD[0], SHORT_GATE[1], 0)
    cut_row(unit, CONT, SHORT_GATE[0] + 70, SHORT_GATE[1] - 70, BOTTOM_PAD[0] + 70, 160, 180)
    box(unit, METAL1, SHORT_GATE[0] + 20, BOTTOM_PAD[0], SHORT_GATE[1] - 20, BOTTOM_PAD[1])

    # Run the source down to the supply rail
    box(unit, METAL1, SOURCE_COLUMN[0], RAIL[0], SOURCE_COLUMN[1], 0)
    return unit


def draw_dummy(library, devices):
    dummy = library.new_cell("celbal_dac_dummy")
    dummy.add(*[polygon.copy() for polygon in devices])
    box(dummy, GATPOLY, LONG_GATE[0], 4000, LONG_GATE[1], TOP_PAD[1])
    cut_row(dummy, CONT, LONG_GATE[0] + 70, LONG_GATE[1] - 70, TOP_PAD[0] + 70, 160, 180)
    box(dummy, GATPOLY, SHORT_GATE[0], BOTTOM_PAD[0], SHORT_GATE[1], 0)
    cut_row(dummy, CONT, SHORT_GATE[0] + 70, SHORT_GATE[1] - 70, BOTTOM_PAD[0] + 70, 160, 180)

    # Tie gates, source, inner node and drain to the rail under one sheet
    # of Metal1, so that the dummy pair is shorted on every terminal.
    box(dummy, METAL1, SOURCE_COLUMN[0], RAIL[0], DRAIN_COLUMN[1], TOP_PAD[1])
    return dummy


def via1(cell, x0, x1, y):
    x = (x0 + x1) // 2
    box(cell, VIA1, x - 95, y - 95, x + 95, y + 95)


def via2(cell, x, y):
    box(cell, VIA2, x - 95, y - 95, x + 95, y + 95)
    box(cell, METAL2, x - 150, y - TRACK_WIDTH // 2, x + 150, y + TRACK_WIDTH // 2)


def report_centroids(grid):
    # Print each group's centroid against the array centre
    centre_x = (COLUMNS - 1) / 2 * PITCH_X
    centre_y = (ROWS - 1) / 2 * PITCH_Y
    for name in ["4", "3", "2", "1", "0", "D"]:
        places = [(column, row) for row in range(ROWS) for column in range(COLUMNS) if grid[row][column] == name]
        error_x = sum(column * PITCH_X for column, _ in places) / len(places) - centre_x
        error_y = sum(row * PITCH_Y for _, row in places) / len(places) - centre_y
        group = "dummy" if name == "D" else f"bit {name}"
        units = "unit" if len(places) == 1 else "units"
        print(f"{group}: {len(places)} {units}, centroid off by {error_x / 1000:+.2f} um in x, {error_y / 1000:+.2f} um in y")


def main(path):
    library = gdstk.Library("celbal_dac_array", unit=1e-6, precision=1e-9)
    devices = draw_devices()
    unit = draw_unit(library, devices)
    dummy = draw_dummy(library, devices)
    top = library.new_cell("celbal_dac_array")

    # Read the map with row 0 at the bottom; the ring adds a row and a column each side
    grid = [row.split() for row in reversed(PLACEMENT)]
    print(f"placing {ROWS} x {COLUMNS} units with a ring of dummies")
    report_centroids(grid)

    def origin(row, column):
        return column * PITCH_X, row * PITCH_Y

    left = -PITCH_X
    right = (COLUMNS + 1) * PITCH_X
    bottom = -PITCH_Y
    top_edge = (ROWS + 1) * PITCH_Y

    # Place dummies on the ring and in the array
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            ring = row in (-1, ROWS) or column in (-1, COLUMNS)
            if ring or grid[row][column] == "D":
                top.add(gdstk.Reference(dummy, [value / 1000 for value in origin(row, column)]))

    # Place the units and their track slots
    slots = {}
    reach = {}
    count = 0
    for row in range(ROWS):
        bits = sorted({int(name) for name in grid[row] if name != "D"}, reverse=True)
        for slot, bit in enumerate(bits):
            slots[row, bit] = slot
        for column, name in enumerate(grid[row]):
            if name == "D":
                continue
            bit = int(name)
            x, y = origin(row, column)
            top.add(gdstk.Reference(unit, (x / 1000, y / 1000)))
            count += 1
            source_y = y + SLOT_BOTTOM + 2 * slots[row, bit] * SLOT_PITCH
            drain_y = source_y + SLOT_PITCH
            via1(top, x + MIDDLE_COLUMN[0], x + MIDDLE_COLUMN[1], source_y)
            via1(top, x + DRAIN_COLUMN[0], x + DRAIN_COLUMN[1], drain_y)
            via1(top, x + LONG_GATE[0], x + LONG_GATE[1], y + (TOP_PAD[0] + TOP_PAD[1]) // 2)
            via1(top, x + SHORT_GATE[0], x + SHORT_GATE[1], y + (BOTTOM_PAD[0] + BOTTOM_PAD[1]) // 2)
            for net in (f"source{bit}", f"O{bit}", "VBP", "VCP"):
                low, high = reach.get((net, row), (x, x))
                reach[net, row] = (min(low, x), max(high, x + PITCH_X))

    # Trunks: source nodes and VBP on the left, outputs and VCP on the right
    left_nets = [f"source{bit}" for bit in range(BITS)] + ["VBP"]
    right_nets = [f"O{bit}" for bit in range(BITS)] + ["VCP"]
    trunk_x = {}
    for index, net in enumerate(left_nets):
        trunk_x[net] = left - MARGIN - index * TRUNK_PITCH
    for index, net in enumerate(right_nets):
        trunk_x[net] = right + MARGIN + index * TRUNK_PITCH
    trunk_rows = {net: [] for net in trunk_x}

    # Run one straight Metal2 track a net and row, from the array to its trunk
    for row in range(ROWS):
        y = row * PITCH_Y
        tracks = [("VBP", y + (TOP_PAD[0] + TOP_PAD[1]) // 2, TOP_PAD[1] - TOP_PAD[0]),
                  ("VCP", y + (BOTTOM_PAD[0] + BOTTOM_PAD[1]) // 2, BOTTOM_PAD[1] - BOTTOM_PAD[0])]
        for (slot_row, bit), slot in slots.items():
            if slot_row == row:
                source_y = y + SLOT_BOTTOM + 2 * slot * SLOT_PITCH
                tracks.append((f"source{bit}", source_y, TRACK_WIDTH))
                tracks.append((f"O{bit}", source_y + SLOT_PITCH, TRACK_WIDTH))
        for net, track_y, width in tracks:
            x_trunk = trunk_x[net]
            low, high = reach[net, row]
            x0 = min(x_trunk - 150, low)
            x1 = max(x_trunk + 150, high)
            box(top, METAL2, x0, track_y - width // 2, x1, track_y + width // 2)
            via2(top, x_trunk, track_y)
            trunk_rows[net].append(track_y)

    # Join each net's tracks with a Metal3 trunk
    for net, rows in trunk_rows.items():
        x = trunk_x[net]
        box(top, METAL3, x - TRUNK_WIDTH // 2, min(rows) - 200, x + TRUNK_WIDTH // 2, max(rows) + 200)

    # Draw the supply rails on an n-tap strip under each row of units
    rail_left = trunk_x[left_nets[-1]] - MARGIN
    rail_right = trunk_x[right_nets[-1]] + MARGIN
    for row in range(-1, ROWS + 1):
        y = row * PITCH_Y

        # Merge the p+ implant along the row, because the gaps that the
        # PCells leave between units are under the minimum pSD space.
        box(top, PSD, left - 180, y - 400, right - PITCH_X + 6240, y + 4400)

        box(top, ACTIV, left, y + TAP[0], right - PITCH_X + 6060, y + TAP[1])
        cut_row(top, CONT, left + 100, right - PITCH_X + 5960, y + TAP[0] + 100, 160, 180)
        box(top, METAL1, rail_left, y + RAIL[0], rail_right, y + RAIL[1])

    # Join the rails at both ends
    for x in (rail_left, rail_right - 600):
        box(top, METAL1, x, bottom + RAIL[0], x + 600, ROWS * PITCH_Y + RAIL[1])

    # Cover everything with one well and one thick-oxide region
    x0, y0 = left - 620, bottom + TAP[0] - 620
    x1, y1 = right - PITCH_X + 6060 + 620, top_edge - PITCH_Y + TOP_PAD[1] + 620
    box(top, NWELL, x0, y0, x1, y1)
    box(top, THICK_OXIDE, x0, y0, x1, y1)

    # Label the ports on metal
    for net in ["VBP"] + [f"O{bit}" for bit in range(BITS)] + ["VCP"]:
        x = trunk_x[net]
        y = max(trunk_rows[net]) + 200
        box(top, METAL3_PIN, x - TRUNK_WIDTH // 2, y - 400, x + TRUNK_WIDTH // 2, y)
        top.add(gdstk.Label(net, (x / 1000, (y - 200) / 1000), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))
    x, y = rail_left + 300, ROWS * PITCH_Y + RAIL[1] - 150
    box(top, METAL1_PIN, rail_left, y - 150, rail_left + 600, y + 150)
    top.add(gdstk.Label("VDD", (x / 1000, y / 1000), layer=METAL1_PIN[0], texttype=METAL1_PIN[1]))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    width = (x1 - x0) / 1000
    height = (y1 - y0) / 1000
    print(f"wrote {path}: {count} units, {width:.2f} x {height:.2f} um of well")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/celbal_dac_array.gds")
