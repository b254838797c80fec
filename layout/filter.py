import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/filter.gds"
OTA = ROOT / "build/layout/ota.gds"
CAPARRAY = ROOT / "build/layout/caparray.gds"

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal3.pin": (30, 2), "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
WIRE = 0.3
FORCE = 1.0                # Metal4 width of a line that carries an OTA's output current

# Cut above each metal as (layer, size, space, enclosure by both metals)
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 0.5),
}
ARRAYED = ("Via1", "Via2", "Via3", "Via4")
ARRAY_SPACE = 0.29

# PLACEMENT
# The four OTAs stand in one row under the array, all mirrored top to bottom so that
# their rails line up under the supply straps. g2 is turned by 180 degrees so that its
# output meets g4's across one gap. g3 and g4 flank the C3 resistor.
ROW = -3.4
OTAS = {
    "g1": db.DTrans(db.DTrans.M0, 90.46, ROW),
    "g3": db.DTrans(db.DTrans.M0, 130.8, ROW),
    "g4": db.DTrans(db.DTrans.M0, 170.2, ROW),
    "g2": db.DTrans(db.DTrans.R180, 204.5, ROW),
}

# SUPPLY STRAPS
# TopMetal2 (11 mOhm/sq) from the pins at the left edge, where bias will join them, over the
# OTAs' middle vss rails and their vdd rails, each under 30 um wide so that it needs no slits.
# The four OTAs draw 1.6 mA in all at code 63 and tt, against 16 mA/um for TopMetal2, 10 mA a
# TopVia2, 1.4 mA a TopVia1 and 0.4 mA a Via2 to Via4 (SG13G2 Process Specification, section
# 2.15, 11 years at 105 C).
LEFT = -2.0
RIGHT = 219.0
STRAPS = {
    "vss": (-52.5, -23.0),     # 29.5 um over the OTAs, 7.5 squares to g2's far end, 0.08 Ohm
    "vdd": (-79.5, -57.5),     # 22 um over the bias buses, 10 squares to g2's far end, 0.11 Ohm
}

# OTA RAILS
# Each landing is a stack of cut arrays from a rail of the OTA to its strap, over a stretch
# of the rail that no Metal3 of the OTA crosses: the middle vss rail, which the tails' and
# mirrors' sources reach, and the vdd rail. The rails are read from the OTA as drawn (its
# Metal2 strips across the whole cell over the tap rows). Each landing's Metal2 pad overlaps
# the rail and grows by up to REACH on either side, 0.24 um short of the OTA's other Metal2,
# and takes as many rows of Via2, Via3 and Via4 as it holds: 5 rows of 20 Via2 at 9 Ohm
# each are 0.09 Ohm a stretch.
STRETCHES = [(-12.5, -4.2), (4.2, 12.5)]
REACH = 2.0
SPACE = 0.24                       # beside Metal2 wider than 0.39 um, over a run above 1 um
UPPER_ROWS = [3, 2]                # TopVia1 (2.2 Ohm each), TopVia2 (1.1 Ohm each)

# BOTTOM PLATES
# The array's Metal5 sheet reaches down over the vss strap on its left in three 20 um strips
# (Metal5 wider than 30 um needs slits), each joining the strap through TopVia1 and TopVia2
# arrays: 2.3 squares of 88 mOhm/sq in each strip, about 0.1 Ohm to the vss pin.
PLATES = [(-2.0, 18.0), (24.0, 44.0), (50.0, 70.0)]

# BIAS BUSES
# Metal4 along the bottom edge, as (net, y, width). The tail and cascode lines rise at
# g1's left end and run through every OTA on their tracks, bridged across the gaps.
BUSES = [("vbn", -73.0, 0.5), ("vbnc", -74.25, 0.5), ("vbpc", -75.5, 0.5), ("vbpair", -76.75, 0.5),
         ("vcm", -78.0, 0.5)]
CHAINED = {"vbn": 75.5, "vbnc": 74.5, "vbpc": 73.5, "vbpair": 72.5}
BOTTOM = -80.0


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def path(self, layer, points, width=WIRE):
        points = [db.DPoint(x, y) for x, y in points]
        self.shapes(layer).insert(db.DPath(points, width, width / 2, width / 2))

    def place(self, cell, trans):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def cuts(self, metal, x1, x2, y, rows):
        """Cut array above METAL across x1..x2, centred on y; returns its extent grown by the enclosure."""
        layer, size, space, enclosure = CUTS[metal]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        # Via1 to Via4 in an array of more than 3 rows and columns keep 0.29 um in one direction
        row_pitch = size + ARRAY_SPACE if layer in ARRAYED and min(rows, columns) > 3 else pitch
        left = (x1 + x2) / 2 - (columns - 1) * pitch / 2 - size / 2
        low = y - (rows - 1) * row_pitch / 2 - size / 2
        for column in range(columns):
            for row in range(rows):
                x, y0 = left + column * pitch, low + row * row_pitch
                self.box(layer, x, y0, x + size, y0 + size)
        right = left + (columns - 1) * pitch + size
        high = low + (rows - 1) * row_pitch + size
        return db.DBox(left - enclosure, low - enclosure, right + enclosure, high + enclosure)

    def stack(self, bottom, top, x1, x2, y, rows=None):
        """Cut arrays from BOTTOM to TOP metal over x1..x2 at y, with a pad on every metal."""
        metals = METALS[METALS.index(bottom):METALS.index(top)]
        rows = rows or [2 if metal in ("Metal1", "Metal2", "Metal3", "Metal4") else 1 for metal in metals]
        extents = [self.cuts(metal, x1, x2, y, count) for metal, count in zip(metals, rows)]
        pads = [extents[0], *(below + above for below, above in zip(extents, extents[1:])), extents[-1]]
        for metal, pad in zip(metals + [top], pads):
            self.box(metal, pad.left, pad.bottom, pad.right, pad.top)

    def pin(self, layer, net, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.shapes(layer + ".pin").insert(text)


def labels(layout, cell):
    """{text: (point, pin box)} of the labels on pin layers in cell."""
    found = {}
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for text in shapes.each(db.Shapes.STexts):
            point = db.DPoint(text.dtext.x, text.dtext.y)
            box = next((shape.dbox for shape in shapes.each(db.Shapes.SBoxes)
                        if shape.dbox.contains(point)), None)
            found[text.text_string] = (point, box)
    return found


def ota_rails(layout, ota, ports):
    """vss and vdd -> the Metal2 strip over the OTA's middle vss rail and over its vdd rail, and
    the OTA's Metal2 as boxes, all in its own frame."""
    metal2 = db.Region(ota.begin_shapes_rec(layout.layer(*LAYERS["Metal2"]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in metal2.each()]
    width = max(box.width() for box in boxes)
    rails = sorted((box for box in boxes if box.width() > width - 0.01 and box.height() > 0.5),
                   key=lambda box: box.bottom)
    if len(rails) != 3 or not rails[0].contains(ports["vss"][0]) or not rails[2].contains(ports["vdd"][0]):
        raise SystemExit("filter: the ota does not have its vss, middle vss and vdd rails as drawn")
    return {"vss": rails[1], "vdd": rails[2]}, boxes


def landing(rail, boxes, x1, x2):
    """Centre and rows of cuts of a Metal2 pad over RAIL between x1 and x2 (OTA frame)."""
    low, high = rail.bottom - REACH, rail.top + REACH
    for box in boxes:
        if box == rail or box.right <= x1 - SPACE or box.left >= x2 + SPACE:
            continue
        if box.bottom >= rail.top:
            high = min(high, box.bottom - SPACE)
        elif box.top <= rail.bottom:
            low = max(low, box.top + SPACE)
        else:
            raise SystemExit(f"filter: OTA Metal2 at {box} crosses the rail at {rail}")
    size, space, enclosure = CUTS["Metal2"][1:]
    rows = 1
    while (rows + 1) * size + rows * (ARRAY_SPACE if rows + 1 > 3 else space) + 2 * enclosure <= high - low:
        rows += 1
    return (low + high) / 2, rows


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
    layout.read(str(OTA), options)
    layout.read(str(CAPARRAY), options)
    ota = layout.cell("ota")
    caparray = layout.cell("caparray")
    top = Cell(layout, "filter")

    ota_ports = labels(layout, ota)
    array_ports = labels(layout, caparray)
    rails, ota_metal2 = ota_rails(layout, ota, ota_ports)
    edge = -ota_ports["inp"][1].left  # track ends sit at +-edge in the OTA's own frame

    def end(instance, port, side):
        """Track end of an OTA port, on the OTA's own left (-1) or right (+1)."""
        point = OTAS[instance] * db.DPoint(side * edge, ota_ports[port][0].y)
        return round(point.x, 3), round(point.y, 3)

    def at(instance, x, y):
        point = OTAS[instance] * db.DPoint(x, y)
        return round(point.x, 3), round(point.y, 3)

    metal = db.Region(caparray.begin_shapes_rec(layout.layer(*LAYERS["TopMetal2"]))).merged()

    def bus(port, x):
        """Centre of the array's bus at x, which must lie on it with room for a stack."""
        y = array_ports[port][0].y
        probe = db.Region(db.DBox(x - 1.5, y - 1.0, x + 1.5, y + 1.0).to_itype(layout.dbu))
        if not (probe - metal).is_empty():
            raise SystemExit(f"filter: the {port} bus does not reach x = {x}")
        return x, y

    def lane(layer, start, x, points=(), width=WIRE):
        """A Metal2 stub from an OTA track end to x, then a vertical wire on LAYER through POINTS."""
        top.path("Metal2", [start, (x, start[1])])
        top.stack("Metal2", layer, x - 0.3, x + 0.3, start[1], [1] * (METALS.index(layer) - 1))
        top.path(layer, [(x, start[1]), *points], width)

    def join(layer, point, port):
        """Cut arrays from a wire end on LAYER up to the array's TopMetal2 bus PORT."""
        x, y = bus(port, point[0])
        top.stack(layer, "TopMetal2", x - 0.5, x + 0.5, y)

    # CELLS
    top.place(caparray, db.DTrans())
    for trans in OTAS.values():
        top.place(ota, trans)

    # BRIDGES
    # Equal nets face each other across the gaps and are bridged on Metal2.
    for left, right in (("g1", "g3"), ("g3", "g4"), ("g4", "g2")):
        side = 1 if right == "g2" else -1
        for port in CHAINED:
            top.path("Metal2", [end(left, port, 1), end(right, port, side)])
    for port in ("inp", "out", "outx"):
        top.path("Metal2", [end("g4", port, 1), end("g2", port, 1)])

    # N1
    # A star at the c1 bus. The joined outputs of g4 and g2 rise on a wide Metal4 line to
    # their own stack, and each group of inputs on a Metal3 line to a stack of its own, so
    # that no input shares the wire that carries the inductor's current.
    force = end("g4", "out", 1)
    lane("Metal4", force, 185.4, [(185.4, 129.6)], FORCE)
    join("Metal4", (185.4, 129.6), "c1")
    lane("Metal3", end("g2", "inn", 1), 189.2, [(189.2, 129.6)])
    join("Metal3", (189.2, 129.6), "c1")
    top.path("Metal2", [end("g1", "inp", 1), end("g3", "inp", -1)])
    lane("Metal3", end("g1", "inp", 1), 106.4, [(106.4, 129.6)])
    join("Metal3", (106.4, 129.6), "c1")
    x, y = bus("c1", 185.4)
    top.pin("TopMetal2", "n1", x - 1.0, y - 1.0, x + 1.0, y + 1.0)

    # N2
    # g1's output and its inverting input each reach the c2 bus on a line of their own.
    lane("Metal4", end("g1", "out", 1), 113.0, [(113.0, 122.6)], FORCE)
    join("Metal4", (113.0, 122.6), "c2")
    lane("Metal3", end("g1", "inn", 1), 116.0, [(116.0, 118.0), (118.5, 118.0), (118.5, 122.6)])
    join("Metal3", (118.5, 122.6), "c2")

    # N3
    # g3's output and g4's inverting input land apart on the C3 resistor's Metal1 pad.
    c3 = array_ports["c3"][1]
    lane("Metal3", end("g3", "out", 1), 147.45, [(147.45, c3.bottom + 0.6)])
    top.stack("Metal1", "Metal3", 147.15, 147.75, c3.bottom + 0.6, [1, 1])
    lane("Metal3", end("g4", "inn", -1), 148.55, [(148.55, c3.top - 0.6)])
    top.stack("Metal1", "Metal3", 148.25, 148.85, c3.top - 0.6, [1, 1])

    # IOUT
    outx1 = end("g1", "outx", 1)
    lane("Metal3", outx1, 105.4, [(105.4, BOTTOM)])
    top.pin("Metal3", "iout", 105.25, BOTTOM, 105.55, BOTTOM + 0.5)

    # SPARE OUTPUTS
    # outx of g3, g4 and g2 sits on vdd: a Metal3 jog down to the end of the vdd rail.
    vdd_y = at("g3", 0, rails["vdd"].center().y)[1]
    for start, x, rail in ((end("g3", "outx", 1), 146.5, end("g3", "outx", 1)[0]),
                           (end("g4", "outx", 1), 187.6, end("g4", "outx", 1)[0])):
        lane("Metal3", start, x, [(x, vdd_y)], 0.5)
        top.stack("Metal2", "Metal3", x - 0.3, x + 0.3, vdd_y, [1])
        top.box("Metal2", rail, vdd_y - 0.4, x + 0.3, vdd_y + 0.4)
    top.box("Metal2", end("g4", "outx", 1)[0], vdd_y - 0.4, end("g2", "outx", 1)[0], vdd_y + 0.4)

    # BIAS BUSES
    for net, y, width in BUSES:
        right = 187.0 if net == "vcm" else max(CHAINED.values()) + 0.5
        top.path("Metal4", [(LEFT, y), (right, y)], width)
        top.pin("Metal4", net, LEFT, y - width / 2, LEFT + 0.5, y + width / 2)
    bus_y = {net: y for net, y, _ in BUSES}
    for net, x in CHAINED.items():
        port = end("g1", net, -1)
        top.stack("Metal3", "Metal4", x - 0.3, x + 0.3, bus_y[net], [1])
        top.path("Metal3", [(x, bus_y[net]), (x, port[1])])
        top.stack("Metal2", "Metal3", x - 0.3, x + 0.3, port[1], [1])
        top.path("Metal2", [(x, port[1]), port])

    # VCM
    # vcm rises in the C3 gap to g3's inverting input and in the output gap to the
    # joined inputs of g4 and g2.
    for port, x in ((end("g3", "inn", 1), 145.6), (end("g4", "inp", 1), 186.6)):
        top.stack("Metal3", "Metal4", x - 0.3, x + 0.3, bus_y["vcm"], [1])
        top.path("Metal3", [(x, bus_y["vcm"]), (x, port[1])])
        top.stack("Metal2", "Metal3", x - 0.3, x + 0.3, port[1], [1])
        top.path("Metal2", [(x, port[1]), port])

    # SUPPLY STRAPS AND LANDINGS
    for net, (y1, y2) in STRAPS.items():
        top.box("TopMetal2", LEFT, y1, RIGHT, y2)
        top.pin("TopMetal2", net, LEFT, y1, LEFT + 2.0, y2)
        for x1, x2 in STRETCHES:
            centre, rows = landing(rails[net], ota_metal2, x1, x2)
            for name in OTAS:
                (a, y), (b, _) = at(name, x1, centre), at(name, x2, centre)
                top.stack("Metal2", "TopMetal2", min(a, b), max(a, b), y, [rows] * 3 + UPPER_ROWS)

    # BOTTOM PLATES
    y1, y2 = STRAPS["vss"]
    for x1, x2 in PLATES:
        top.box("Metal5", x1, y1, x2, -1.5)
        top.stack("Metal5", "TopMetal2", x1 + 1.0, x2 - 1.0, (y1 + y2) / 2, [8, 3])

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    size = top.cell.dbbox()
    print(f"filter: {OUTPUT} ({size.width():.1f} x {size.height():.1f} um)")


if __name__ == "__main__":
    main()
