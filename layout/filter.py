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
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal4.pin": (50, 2),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
WIRE = 0.3

# PLACEMENT
# The array sits at the origin. g3 and g4 flank the C3 resistor below it, g3 with its
# output and g4 with its inverting input towards c3, so g4 is mirrored top to bottom.
# g2 is turned by 180 degrees beside g4, so that their outputs, bias lines and rails
# meet across one gap. g1 stands above the buses, next to the end of the C2 bus.
OTAS = {
    "g1": db.DTrans(130.8, 135.0),
    "g2": db.DTrans(db.DTrans.R180, 204.5, -3.4),
    "g3": db.DTrans(130.8, -67.98),
    "g4": db.DTrans(db.DTrans.M0, 170.2, -3.4),
}

# BIAS AND SUPPLY BUSES
# Along the bottom edge, as (net, y, width), with risers beside g3 (shared with g1)
# and beside g2 (shared with g4 through the gap).
BUSES = [("vdd", -70.7, 1.0), ("vss", -72.7, 1.0), ("vbn", -74.45, 0.5), ("vbnc", -75.7, 0.5),
         ("vbpc", -76.95, 0.5), ("vbpair", -78.2, 0.5), ("vcm", -79.45, 0.5)]
BUS_LEFT, BUS_RIGHT = -2.0, 226.0
RISERS_LEFT = {"vss": 109.5, "vdd": 110.5, "vbn": 111.5, "vbnc": 112.5, "vbpc": 113.5, "vbpair": 114.5,
               "vcm": 115.5}
RISERS_RIGHT = {"vss": 219.5, "vdd": 220.5, "vbn": 221.5, "vbnc": 222.5, "vbpc": 223.5, "vbpair": 224.5,
                "vcm": 225.5}


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.stacks = {}

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*LAYERS[layer]))

    def box(self, layer, x1, y1, x2, y2):
        self.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def path(self, layer, points, width=WIRE):
        points = [db.DPoint(x, y) for x, y in points]
        self.shapes(layer).insert(db.DPath(points, width, width / 2, width / 2))

    def place(self, cell, trans):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def stack(self, bottom, top, x, y):
        """Vias from bottom to top metal at x, y.

        The kit's single stack leaves pads of 0.29 x 0.2 um on the metals between,
        under their minimum area, so larger pads are added there.
        """
        if (bottom, top) not in self.stacks:
            self.stacks[bottom, top] = self.layout.create_cell(
                "via_stack", "SG13_dev", {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1})
        self.place(self.stacks[bottom, top], db.DTrans(x, y))
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            if metal in ("Metal2", "Metal3", "Metal4"):
                self.box(metal, x - 0.21, y - 0.21, x + 0.21, y + 0.21)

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
    edge = -ota_ports["inp"][1].left  # track ends sit at +-edge in the OTA's own frame

    def end(instance, port, side):
        """Track end of an OTA port, on the OTA's own left (-1) or right (+1)."""
        point = OTAS[instance] * db.DPoint(side * edge, ota_ports[port][0].y)
        return round(point.x, 3), round(point.y, 3)

    metal = db.Region(caparray.begin_shapes_rec(layout.layer(*LAYERS["TopMetal2"])))

    def bus(port, x):
        """Centre of the array's bus at x, which must lie on it."""
        y = array_ports[port][0].y
        if metal.interacting(db.Region(db.DBox(x, y, x, y).enlarged(1.0, 1.0).to_itype(layout.dbu))).is_empty():
            raise SystemExit(f"filter: the {port} bus does not reach x = {x}")
        return x, y

    # CELLS
    top.place(caparray, db.DTrans())
    for trans in OTAS.values():
        top.place(ota, trans)

    # N3
    # c3 drops on Metal1 to a Metal2 line that runs from g3's output to g4's input.
    c3 = array_ports["c3"][1]
    out3 = end("g3", "out", 1)
    inn4 = end("g4", "inn", -1)
    column = out3[0] + 2.25
    top.path("Metal2", [out3, (column, out3[1])])
    top.path("Metal3", [(column, out3[1]), (column, inn4[1])])
    top.path("Metal2", [(column, inn4[1]), inn4])
    for y in (out3[1], inn4[1]):
        top.stack("Metal2", "Metal3", column, y)
    x = c3.center().x
    top.box("Metal1", x - 0.4, c3.bottom + 0.2, x + 0.4, inn4[1] - 0.15)
    top.stack("Metal1", "Metal2", x, inn4[1])

    # SPARE OUTPUT OF G3
    outx3 = end("g3", "outx", 1)
    vdd3 = end("g3", "vdd", 1)
    column = outx3[0] + 1.25
    for point in (outx3, vdd3):
        top.path("Metal2", [point, (column, point[1])])
        top.stack("Metal2", "Metal3", column, point[1])
    top.path("Metal3", [(column, outx3[1]), (column, vdd3[1])])

    # GAP BETWEEN G4 AND G2
    # Equal nets face each other across the gap and are bridged on Metal2.
    for port in ("vbn", "vbnc", "vbpc", "vbpair", "inp", "out", "outx"):
        top.path("Metal2", [end("g4", port, 1), end("g2", port, 1)])
    for port in ("vss", "vdd"):
        (x1, y), (x2, _) = end("g4", port, 1), end("g2", port, 1)
        height = ota_ports[port][1].height()
        top.box("Metal2", x1, y - height / 2, x2, y + height / 2)
    outx = end("g4", "outx", 1)
    vdd = end("g4", "vdd", 1)
    column = outx[0] + 3.6
    for point in (outx, vdd):
        top.stack("Metal2", "Metal3", column, point[1])
    top.path("Metal3", [(column, outx[1]), (column, vdd[1])])

    # N1
    # A Metal4 trunk from the c1 bus passes under the array into the gap, takes g2's
    # input and the joined outputs of g4 and g2, and crosses g4 to reach g3's input.
    inn2 = end("g2", "inn", 1)
    out2 = end("g2", "out", 1)
    inp3 = end("g3", "inp", 1)
    c1 = bus("c1", end("g4", "out", 1)[0] + 2.25)
    trunk = c1[0]
    column = inp3[0] + 1.15
    top.stack("Metal4", "TopMetal2", *c1)
    top.path("Metal4", [c1, (trunk, min(inn2[1], out2[1], inp3[1]))])
    top.path("Metal4", [(trunk, inp3[1]), (column, inp3[1])])
    top.path("Metal2", [inn2, (trunk, inn2[1])])
    for y in (inn2[1], out2[1]):
        top.stack("Metal2", "Metal4", trunk, y)
    top.path("Metal2", [inp3, (column, inp3[1])])
    top.stack("Metal2", "Metal4", column, inp3[1])
    top.pin("TopMetal2", "n1", trunk - 1.0, c1[1] - 1.0, trunk + 1.0, c1[1] + 1.0)

    # G1
    # n1 comes up from the c1 bus, and n2 from the c2 bus below it to both of its pins.
    inp1 = end("g1", "inp", 1)
    c1 = bus("c1", inp1[0] + 1.15)
    top.stack("Metal3", "TopMetal2", *c1)
    top.path("Metal3", [c1, (c1[0], inp1[1])])
    top.stack("Metal2", "Metal3", c1[0], inp1[1])
    top.path("Metal2", [inp1, (c1[0], inp1[1])])
    inn1 = end("g1", "inn", 1)
    out1 = end("g1", "out", 1)
    c2 = bus("c2", inp1[0] + 2.65)
    top.stack("Metal3", "TopMetal2", *c2)
    top.path("Metal3", [c2, (c2[0], out1[1])])
    for point in (inn1, out1):
        top.stack("Metal2", "Metal3", c2[0], point[1])
        top.path("Metal2", [point, (c2[0], point[1])])

    # IOUT
    outx1 = end("g1", "outx", 1)
    x = outx1[0] + 7.65
    top.path("Metal2", [outx1, (x, outx1[1])])
    top.pin("Metal2", "iout", x - WIRE, outx1[1] - WIRE / 2, x, outx1[1] + WIRE / 2)

    # BUSES
    for net, y, width in BUSES:
        top.path("Metal4", [(BUS_LEFT, y), (BUS_RIGHT, y)], width)
        top.pin("Metal4", net, BUS_LEFT, y - width / 2, BUS_LEFT + 0.5, y + width / 2)
    bus_y = {net: y for net, y, _ in BUSES}

    # RISERS
    # Each riser rises from its bus to the highest pin that it feeds.
    feeds = {net: [] for net in bus_y}
    for net, x in RISERS_LEFT.items():
        pins = [end(name, "inn" if net == "vcm" else net, -1)
                for name in (("g3",) if net == "vcm" else ("g3", "g1"))]
        feeds[net].append((x, pins))
    for net, x in RISERS_RIGHT.items():
        pins = [end("g2", "inp" if net == "vcm" else net, -1)]
        feeds[net].append((x, pins))
    for net, risers in feeds.items():
        for x, pins in risers:
            top.stack("Metal3", "Metal4", x, bus_y[net])
            top.path("Metal3", [(x, bus_y[net]), (x, max(pin[1] for pin in pins))])
            for pin in pins:
                top.stack("Metal2", "Metal3", x, pin[1])
                top.path("Metal2", [pin, (x, pin[1])])

    # BOTTOM PLATES
    corner = array_ports["vss"][0]
    top.stack("Metal3", "Metal5", corner.x - 1.0, corner.y - 1.0)
    top.path("Metal3", [(corner.x - 1.0, corner.y - 1.0), (corner.x - 1.0, bus_y["vss"])])
    top.stack("Metal3", "Metal4", corner.x - 1.0, bus_y["vss"])

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    size = top.cell.dbbox()
    print(f"filter: {OUTPUT} ({size.width():.1f} x {size.height():.1f} um)")


if __name__ == "__main__":
    main()
