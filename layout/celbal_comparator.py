# Celbal window comparator layout

import os
import sys

import gdstk

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ.setdefault("KLAYOUT_PATH", TECH)
sys.path.append(os.path.join(TECH, "python"))
sys.path.append(os.path.join(TECH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

CELL = "celbal_comparator"

# GDS layers (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)
METAL5 = (67, 0)
TOP_METAL1 = (126, 0)

# Lengths in nm. A MOS PCell has its diffusion from x 0 to L + 680 and y 0 to
# W, with source and drain strips centred at x 150 and L + 530.
TRACK_WIDTH = 240
TRACK_PITCH = 500
SPINE_WIDTH = 400
PAD = 290
GATE_CONTACT = 240

# Vertical Metal3 spines, x of each net; A nets left of the axis, B nets right
SPINE_X = {
    "VSS": -31000, "DA": -29600, "OUTB": -14500, "PA": -13500, "YA": -12500,
    "STB": 0,
    "YB": 12500, "PB": 13500, "OUT": 14500, "DB": 29600,
}
VSS_RIGHT = 31000

# Mirror images of the nets
MIRROR = {"DA": "DB", "PA": "PB", "YA": "YB", "OUTB": "OUT", "INP": "INN"}
MIRROR.update({b: a for a, b in MIRROR.items()})

# Input pair, one finger a unit: A is XMINP (DA, INP), B is XMINN (DB, INN), D a
# dummy on IBIAS. The right half mirrors the left, so A faces B across the axis.
PAIR = "D A B B A B A A B D"
PAIR_PITCH = 5300

# Rows of devices, bottom to top. Each block names its tie net, its tracks below
# the devices (source and drain) and above them (gates), and the devices of its
# left half as (name, W, L, centre x, source net, gate net, drain net). The right
# half is the mirror image with the mirrored nets. Nets in one tuple share a
# track height, one left and one right of the axis.
BLOCKS = [
    {
        "name": "pair", "type": "pmos", "tie": "IBIAS",
        "inside": {"DA": 6000, "DB": 10000},
        "gate_tracks": ["INP", "INN"],
    },
    {
        "name": "loads", "type": "nmos", "tie": "VSS",
        "source_tracks": [("DA", "DB")],
        "gate_tracks": ["DA", "DB"],
        "devices": [
            ("dummy", 1200, 8000, -23700, "VSS", "VSS", "VSS"),
            ("XMDA", 1200, 8000, -14220, "VSS", "DA", "DA"),
            ("XMXA", 960, 8000, -4740, "VSS", "DB", "DA"),
        ],
    },
    {
        "name": "latch", "type": "nmos", "tie": "VSS",
        "source_tracks": ["TL", ("PA", "PB"), ("YA", "YB"), ("OUTB", "OUT")],
        "gate_tracks": [("DA", "DB"), "STB", "YA", "YB"],
        "devices": [
            ("XMOBN", 1000, 450, -7490, "VSS", "YA", "OUTB"),
            ("XMNA", 2000, 1000, -5085, "PA", "YB", "YA"),
            ("XMLA", 4000, 1000, -2405, "TL", "DA", "PA"),
        ],
        "centre": ("XMTAIL", 2000, 450, 0, "VSS", "STB", "TL"),
    },
    {
        "name": "latch_load", "type": "pmos", "tie": "VDD",
        "source_tracks": [("PA", "PB"), ("YA", "YB"), ("OUTB", "OUT")],
        "gate_tracks": ["STB", "YA", "YB"],
        "devices": [
            ("XMOBP", 2000, 450, -8005, "VDD", "YA", "OUTB"),
            ("XMRPA", 1000, 450, -5875, "VDD", "STB", "PA"),
            ("XMRYA", 2000, 450, -3745, "VDD", "STB", "YA"),
            ("XMPA", 2000, 1000, -1340, "VDD", "YB", "YA"),
        ],
    },
]
BLOCK_GAP = 2500

# Capacitors: name, side, net, MIM left edge and bottom, size; bottoms on VSS
CAPACITORS = [
    ("XCDA", "DA", -40000, 24000),
    ("XCYA", "YA", -14500, 6000),
    ("XCYB", "YB", 8500, 6000),
    ("XCDB", "DB", 16000, 24000),
]
CAP_GAP = 3500

# Strobe resistor, rhigh w 0.5u l 60u, laid along x below the pair
RESISTOR_LENGTH = 60000


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def pcell_shapes(layout, name, params):
    # Make one kit PCell in KLayout and return its shapes as gdstk polygons
    pcell = layout.create_cell(name, "SG13_dev", params)
    polygons = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == (63, 0):
            continue
        for shape in pcell.shapes(index).each():
            if not (shape.is_box() or shape.is_polygon()):
                continue
            points = [(point.x / 1000, point.y / 1000) for point in shape.polygon.each_point_hull()]
            polygons.append(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
    return polygons


class Drawing:
    """Top cell with the vias and the track and spine reach of every net."""

    def __init__(self, library):
        self.library = library
        self.top = library.new_cell(CELL)
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.cells = {}
        self.spine_reach = {}

    def kit_cell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.library.new_cell(f"{CELL}_{name}_{len(self.cells)}")
            cell.add(*pcell_shapes(self.layout, name, params))
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirrored=False, rotation=0):
        if mirrored:
            self.top.add(gdstk.Reference(cell, (x / 1000, y / 1000), rotation=3.141592653589793, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (x / 1000, y / 1000), rotation=rotation))

    def via1(self, x, y):
        box(self.top, VIA1, x - 95, y - 95, x + 95, y + 95)
        box(self.top, METAL1, x - PAD // 2, y - 105, x + PAD // 2, y + 105)

    def via2(self, net, x, y, pad=300):
        box(self.top, VIA2, x - 95, y - 95, x + 95, y + 95)
        box(self.top, METAL2, x - pad // 2, y - 150, x + pad // 2, y + 150)
        low, high = self.spine_reach.get(net, (y, y))
        self.spine_reach[net] = (min(low, y), max(high, y))

    def track(self, net, y, xs):
        # One straight Metal2 track through every via of the net, to its spine
        if net in SPINE_X:
            spine = SPINE_X[net]
            xs = list(xs) + [spine]
            self.via2(net, spine, y)
        # A short track is widened to the Metal2 minimum area
        reach = max(250, (800 - max(xs) + min(xs)) // 2)
        box(self.top, METAL2, min(xs) - reach, y - TRACK_WIDTH // 2, max(xs) + reach, y + TRACK_WIDTH // 2)


def draw_mos(drawing, kind, width, length, centre, base, mirrored, nets, source_y, gate_y, tie_top):
    """Place one MOS and return the via x positions by net and track."""
    model = "pmosHV" if kind == "pmos" else "nmosHV"
    size = {"w": f"{width / 1000:g}u", "ws": f"{width / 1000:g}u", "l": f"{length / 1000:g}u", "ng": "1"}
    device = drawing.kit_cell(model, size)
    active = length + 680
    left = centre - active // 2
    if mirrored:
        drawing.place(device, left + active, base, mirrored=True)
    else:
        drawing.place(device, left, base)
    source_net, gate_net, drain_net = nets

    # Strip centres: the source strip is on the outer side of a mirrored device
    first, second = left + 150, left + length + 530
    if mirrored:
        first, second = second, first
    gate_x = left + 340 + length // 2

    # Contact the gate from above
    box(drawing.top, GATPOLY, left + 340, base + width, left + 340 + length, base + width + 470)
    box(drawing.top, CONT, gate_x - 80, base + width + GATE_CONTACT, gate_x + 80, base + width + GATE_CONTACT + 160)
    box(drawing.top, METAL1, gate_x - PAD // 2, base + width + 190, gate_x + PAD // 2, base + width + 470)

    if source_net == gate_net == drain_net:
        # Dummy: one Metal1 sheet over gate, source and drain, run down to the tie
        box(drawing.top, METAL1, left + 70, base + width + 470, left + length + 610, base)
        box(drawing.top, METAL1, left + 70, base, left + 230, tie_top)
        box(drawing.top, METAL1, left + length + 450, base, left + length + 610, tie_top)
        return []

    vias = []
    for x, net in ((first, source_net), (second, drain_net)):
        if net not in source_y:
            # Tie net: run the strip down into the tie
            box(drawing.top, METAL1, x - 80, base, x + 80, tie_top)
            continue
        y = base + source_y[net]
        if y < base + 300:
            box(drawing.top, METAL1, x - 80, base + 100, x + 80, y)
        drawing.via1(x, y)
        vias.append((net, "source", x))

    y = base + gate_y[gate_net]
    box(drawing.top, METAL1, gate_x - PAD // 2, base + width + 190, gate_x + PAD // 2, y + 105)
    drawing.via1(gate_x, y)
    vias.append((gate_net, "gate", gate_x))
    return vias


def draw_tie(drawing, kind, net, x0, x1, y):
    """Tie strip along x, active from y - 200 to y + 200, Metal1 over its contacts."""
    box(drawing.top, ACTIV, x0, y - 200, x1, y + 200)
    if kind == "nmos":
        box(drawing.top, PSD, x0 - 30, y - 230, x1 + 30, y + 230)
    count = (x1 - x0 - 200) // 500
    start = (x0 + x1) // 2 - (count * 500 - 340) // 2
    for index in range(count):
        x = start + index * 500
        box(drawing.top, CONT, x, y - 80, x + 160, y + 80)
    box(drawing.top, METAL1, x0 + 50, y - 130, x1 - 50, y + 130)
    if net == "VSS":
        for x in (SPINE_X["VSS"], VSS_RIGHT):
            box(drawing.top, VIA1, x - 95, y - 95, x + 95, y + 95)
            drawing.via2("VSS" if x < 0 else "VSS_RIGHT", x, y, pad=600)


def pair_devices():
    """Left half of the pair row in the form of the device table."""
    devices = []
    names = PAIR.split()
    for index, unit in enumerate(names[:len(names) // 2]):
        centre = int((index - (len(names) - 1) / 2) * PAIR_PITCH)
        if unit == "D":
            devices.append(("dummy", 16000, 4000, centre, "IBIAS", "IBIAS", "IBIAS"))
        else:
            gate, drain = ("INP", "DA") if unit == "A" else ("INN", "DB")
            devices.append(("XMINP" if unit == "A" else "XMINN", 16000, 4000, centre, "IBIAS", gate, drain))
    return devices


def heights(entries, first, pitch):
    """Track height of every net, nets of one tuple at one height."""
    table = {}
    for index, entry in enumerate(entries):
        for net in (entry if isinstance(entry, tuple) else (entry,)):
            table[net] = first + pitch * index
    return table


def report_pair():
    # Print each input device's centroid against the axis
    names = PAIR.split()
    for unit, device in (("A", "XMINP"), ("B", "XMINN")):
        places = [(index - (len(names) - 1) / 2) * PAIR_PITCH for index, name in enumerate(names) if name == unit]
        print(f"{CELL}: {device} {len(places)} fingers, centroid error {sum(places) / len(places) / 1000:+.3f} um in x")
    swap = {"A": "B", "B": "A"}
    if names != [swap.get(name, name) for name in reversed(names)]:
        sys.exit(f"{CELL}: the pair map is not its own mirror image with A and B exchanged")


def main(path):
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    drawing = Drawing(library)
    top = drawing.top
    report_pair()

    # Strobe resistor along x, STROBE at its left end and STB at its right
    print(f"{CELL}: drawing the strobe resistor")
    resistor = drawing.kit_cell("rhigh", {"w": "0.5u", "l": f"{RESISTOR_LENGTH / 1000:g}u", "b": "0"})
    base = 0
    right_end = RESISTOR_LENGTH // 2
    drawing.place(resistor, right_end, base, rotation=3.141592653589793 / 2)
    strobe_x = right_end - RESISTOR_LENGTH - 280
    stb_x = right_end + 280
    for x, net in ((strobe_x, "STROBE"), (stb_x, "STB")):
        box(top, VIA1, x - 95, base + 155, x + 95, base + 345)
    drawing.track("STB", base + 250, [stb_x])
    box(top, METAL2, strobe_x - 1500, base + 130, strobe_x + 250, base + 370)
    ports = [("STROBE", METAL2_PIN, METAL2_TEXT, strobe_x - 1500, base + 130, strobe_x - 900, base + 370)]

    # Rows of devices
    base = 3000
    oxide_bottom = None
    for block in BLOCKS:
        kind = block["type"]
        devices = pair_devices() if block["name"] == "pair" else block["devices"]
        widths = [device[1] for device in devices]
        if "inside" in block:
            source_y = dict(block["inside"])
            tie_y = -1200
        else:
            source_y = heights(block["source_tracks"], -600, -TRACK_PITCH)
            tie_y = min(source_y.values()) - 700
        gate_y = heights(block["gate_tracks"], max(widths) + 800, TRACK_PITCH)
        base += -tie_y + 200
        print(f"{CELL}: placing the {block['name']} row at y {base / 1000:.2f} um")

        # Place the left half, its mirror image, and a device on the axis
        placed = []
        for name, width, length, centre, source, gate, drain in devices:
            placed.append((width, length, centre, False, (source, gate, drain)))
            placed.append((width, length, -centre, True, tuple(MIRROR.get(net, net) for net in (source, gate, drain))))
        if "centre" in block:
            name, width, length, centre, source, gate, drain = block["centre"]
            placed.append((width, length, centre, False, (source, gate, drain)))
        vias = []
        for width, length, centre, mirrored, nets in placed:
            vias += draw_mos(drawing, kind, width, length, centre, base, mirrored, nets,
                             source_y, gate_y, base + tie_y + 130)
        lefts = [centre - (length + 680) // 2 for _, length, centre, _, _ in placed]
        rights = [centre + (length + 680) // 2 for _, length, centre, _, _ in placed]

        # Run the tracks of the row, the pair's inputs out to their labels
        ends = {}
        if block["name"] == "pair":
            ends = {"INP": min(lefts) - 1000, "INN": max(rights) + 1000}
        for track_kind, table in (("source", source_y), ("gate", gate_y)):
            for net, y in table.items():
                xs = [x for via_net, via_kind, x in vias if via_net == net and via_kind == track_kind]
                if net in ends:
                    xs.append(ends[net])
                    x = ends[net]
                    ports.append((net, METAL2_PIN, METAL2_TEXT, x - 250, base + y - 120, x + 250, base + y + 120))
                if xs:
                    drawing.track(net, base + y, xs)

        # Tie strip, well and implant of the row
        x0, x1 = min(lefts) - 400, max(rights) + 400
        if block["tie"] == "VSS":
            x0, x1 = SPINE_X["VSS"] - 300, VSS_RIGHT + 300
        draw_tie(drawing, kind, block["tie"], x0, x1, base + tie_y)
        if kind == "pmos":
            box(top, NWELL, x0 - 620, base + tie_y - 820, x1 + 620, base + max(widths) + 1100)
            box(top, PSD, min(lefts) - 180, base - 400, max(rights) + 180, base + max(widths) + 700)
            ports.append((block["tie"], METAL1_PIN, METAL1_TEXT, x0 + 50, base + tie_y - 130, x0 + 1050,
                          base + tie_y + 130))
        if oxide_bottom is None:
            oxide_bottom = base + tie_y - 1000
        base += max(gate_y.values()) + 400 + BLOCK_GAP
    box(top, THICK_OXIDE, -32000, oxide_bottom, 32000, base - BLOCK_GAP + 200)

    # Capacitors, bottom plates on one Metal5 sheet on VSS
    print(f"{CELL}: placing the capacitors at y {base / 1000:.2f} um")
    stack_top = drawing.kit_cell("via_stack", {"b_layer": "Metal3", "t_layer": "TopMetal1",
                                               "vn_columns": 2, "vn_rows": 2, "vt1_columns": 1, "vt1_rows": 1})
    stack_metal5 = drawing.kit_cell("via_stack", {"b_layer": "Metal3", "t_layer": "Metal5",
                                                  "vn_columns": 2, "vn_rows": 2})
    stack_y = base
    cap_bottom = base + 1900
    lefts, rights, sizes = [], [], []
    for name, net, left, size in CAPACITORS:
        cap = drawing.kit_cell("cmim", {"w": f"{size / 1000:g}u", "l": f"{size / 1000:g}u"})
        drawing.place(cap, left, cap_bottom)
        x = SPINE_X[net]
        drawing.place(stack_top, x, stack_y)
        box(top, TOP_METAL1, x - 820, stack_y, x + 820, cap_bottom + size // 2)
        drawing.spine_reach[net] = (min(drawing.spine_reach[net][0], stack_y), max(drawing.spine_reach[net][1], stack_y))
        lefts.append(left)
        rights.append(left + size)
        sizes.append(size)
    box(top, METAL5, min(lefts) - 600, cap_bottom - 600, max(rights) + 600, cap_bottom + max(sizes) + 600)
    for net, x in (("VSS", SPINE_X["VSS"]), ("VSS_RIGHT", VSS_RIGHT)):
        y = cap_bottom + 2000
        drawing.place(stack_metal5, x, y)
        drawing.spine_reach[net] = (min(drawing.spine_reach[net][0], y), max(drawing.spine_reach[net][1], y))

    # Spines
    for net, (low, high) in drawing.spine_reach.items():
        x = VSS_RIGHT if net == "VSS_RIGHT" else SPINE_X[net]
        box(top, METAL3, x - SPINE_WIDTH // 2, low - 250, x + SPINE_WIDTH // 2, high + 250)
    for net in ("VSS", "OUT", "OUTB"):
        low, high = drawing.spine_reach[net]
        x = SPINE_X[net]
        ports.append((net, METAL3_PIN, METAL3_TEXT, x - SPINE_WIDTH // 2, low - 250, x + SPINE_WIDTH // 2, low + 350))

    # Label the ports on metal
    for net, pin, text, x0, y0, x1, y1 in ports:
        box(top, pin, x0, y0, x1, y1)
        top.add(gdstk.Label(net, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=text[0], texttype=text[1]))

    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write_gds(path)
    (min_x, min_y), (max_x, max_y) = top.bounding_box()
    print(f"{CELL}: wrote {path}, {max_x - min_x:.2f} x {max_y - min_y:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gds", CELL + ".gds"))
