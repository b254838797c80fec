import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/caparray.gds"

# DIMENSIONS (um)
UNIT = 17.6                # MIM side, about 0.48 pF
PITCH = 19.8
RESISTOR_WIDTH = 2.0
RESISTOR_LENGTH = 6.0
STRAP = 4.0                # TopMetal2 strap width
BUS = 4.0
SLOTS = {"left": 2.4, "centre": 7.4, "right": 12.4}
VIA_GROUPS = (2.0, 10.0)   # lower edges of a plate's two TopVia2 groups, from the plate's lower edge

# PLACEMENT
# Units of C1, C2 and C3 by row, top row first. The 13 x 4 block is centred on
# C3 and point-symmetric, and a ring of dummy units surrounds it.
ARRAY = [
    "1111123221111",
    "1111123221111",
    "1111223211111",
    "1111223211111",
]
ROWS = len(ARRAY) + 2
COLUMNS = len(ARRAY[0]) + 2

LAYERS = {
    "Metal1": (8, 0), "Metal1.pin": (8, 2), "Metal5": (67, 0), "Metal5.pin": (67, 2),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "TopMetal2.pin": (134, 2),
}


def net_at(row, column):
    """Net of a unit's top plate, or None for a dummy; row 0 is the bottom of the ring."""
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return None
    return "c" + ARRAY[ROWS - 2 - row][column - 1]


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def vias(self, layer, size, space, x1, y1, columns, rows):
        """A COLUMNS x ROWS array of square cuts; returns the array's outline."""
        for column in range(columns):
            for row in range(rows):
                x = x1 + column * (size + space)
                y = y1 + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        pitch = size + space
        return db.DBox(x1, y1, x1 + (columns - 1) * pitch + size, y1 + (rows - 1) * pitch + size)

    def pin(self, layer, net, x1, y1, x2, y2):
        self.box(layer + ".pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer + ".pin"])).insert(text)


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"caparray: the kit offers no PCell {name}")
    return cell


def strap_slots():
    """{column: {net: slot}} for every column with active units."""
    middle = (COLUMNS - 1) / 2
    slots = {}
    for column in range(1, COLUMNS - 1):
        nets = sorted({net_at(row, column) for row in range(1, ROWS - 1)})
        if len(nets) == 1:
            slots[column] = {nets[0]: "centre"}
        elif len(nets) == 2:
            # c1 takes the outer side, so that its straps pass beside the c2 bus
            if column > middle:
                nets.reverse()
            slots[column] = dict(zip(nets, ("left", "right")))
        else:
            raise SystemExit(f"caparray: column {column} holds {nets}, at most two nets fit")
    return slots


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "caparray")
    unit = pcell(layout, "cmim", w=f"{UNIT}u", l=f"{UNIT}u")
    resistor = pcell(layout, "rppd", w=f"{RESISTOR_WIDTH}u", l=f"{RESISTOR_LENGTH}u", b=0)
    tie = pcell(layout, "ptap1")
    stack_top = pcell(layout, "via_stack", b_layer="Metal1", t_layer="TopMetal2")
    stack_metal5 = pcell(layout, "via_stack", b_layer="Metal1", t_layer="Metal5")

    # UNITS
    width = (COLUMNS - 1) * PITCH + UNIT
    height = (ROWS - 1) * PITCH + UNIT
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.place(unit, column * PITCH, row * PITCH)

    # BOTTOM PLATES
    # One Metal5 sheet joins every bottom plate to vss and carries the dummies' TopVia1.
    top.box("Metal5", -2.0, -2.0, width + 2.0, height + 2.0)

    # DUMMY TOP PLATES
    # Each dummy's top plate reaches out over the sheet on the ring's outer side,
    # and TopVia1 stays 1 um clear of its MIM.
    for row in range(ROWS):
        for column in range(COLUMNS):
            if net_at(row, column):
                continue
            x, y = column * PITCH, row * PITCH
            if row == 0:
                top.box("TopMetal1", x + 1.0, y - 1.84, x + 5.0, y)
                top.vias("TopVia1", 0.42, 0.6, x + 1.6, y - 1.42, 3, 1)
            elif row == ROWS - 1:
                top.box("TopMetal1", x + 1.0, y + UNIT, x + 5.0, y + UNIT + 1.84)
                top.vias("TopVia1", 0.42, 0.6, x + 1.6, y + UNIT + 1.0, 3, 1)
            elif column == 0:
                top.box("TopMetal1", x - 1.84, y + 1.0, x, y + 5.0)
                top.vias("TopVia1", 0.42, 0.6, x - 1.42, y + 1.6, 1, 3)
            else:
                top.box("TopMetal1", x + UNIT, y + 1.0, x + UNIT + 1.84, y + 5.0)
                top.vias("TopVia1", 0.42, 0.6, x + UNIT + 1.0, y + 1.6, 1, 3)

    # STRAPS
    # TopMetal2 straps run up each column to the c1 and c2 buses above the ring.
    # The C3 strap runs down over its own plates to the resistor, so c3r crosses no other net.
    c2_bus = height + 4.0
    c1_bus = c2_bus + BUS + 3.0
    bus_top = {"c1": c1_bus + BUS, "c2": c2_bus + BUS}
    stack_y = -5.0  # TopMetal1 of the via stack clears the dummies' tabs by 2 um
    spans = {"c1": [], "c2": [], "c3": []}
    for column, slots in strap_slots().items():
        for net, slot in slots.items():
            x = column * PITCH + SLOTS[slot]
            rows = [row for row in range(1, ROWS - 1) if net_at(row, column) == net]
            # Two groups of 2 x 4 TopVia2 (0.9 um at a 2 um pitch) land on each plate.
            cuts = db.DBox()
            for row in rows:
                for y in VIA_GROUPS:
                    cuts += top.vias("TopVia2", 0.9, 1.1, x + 0.55, row * PITCH + y, 2, 4)
            if net == "c3":
                # The strap ends 0.5 um (TV2.d) past its topmost TopVia2.
                top.box("TopMetal2", x, stack_y - 1.0, x + STRAP, cuts.top + 0.5)
            else:
                top.box("TopMetal2", x, min(rows) * PITCH + 1.0, x + STRAP, bus_top[net])
            spans[net].append(x)

    if len(spans["c3"]) != 1:
        raise SystemExit("caparray: C3 must sit in one column, above its resistor")
    c2_left, c2_right = min(spans["c2"]), max(spans["c2"]) + STRAP
    crossing = [x for x in spans["c1"] if x + STRAP + 2.0 > c2_left and x < c2_right + 2.0]
    if crossing:
        raise SystemExit(f"caparray: c1 straps at {crossing} cross the c2 bus")

    # BUSES
    top.box("TopMetal2", c2_left, c2_bus, c2_right, c2_bus + BUS)
    top.box("TopMetal2", min(spans["c1"]), c1_bus, max(spans["c1"]) + STRAP, c1_bus + BUS)

    # PHASE-LEAD RESISTOR
    # The resistor stands below the C3 column, so the c3r node is the strap alone.
    middle = spans["c3"][0] + STRAP / 2
    top.place(stack_top, middle, stack_y)
    resistor_x = middle - RESISTOR_WIDTH / 2
    resistor_y = stack_y - 0.8 - RESISTOR_LENGTH - 0.43
    top.place(resistor, resistor_x, resistor_y)
    top.box("Metal1", resistor_x + 0.02, resistor_y + RESISTOR_LENGTH + 0.13, resistor_x + RESISTOR_WIDTH - 0.02, stack_y + 0.31)
    c3_pad = (resistor_x + 0.02, resistor_y - 2.43, resistor_x + RESISTOR_WIDTH - 0.02, resistor_y - 0.13)
    top.box("Metal1", *c3_pad)

    # SUBSTRATE TIE
    # The resistor's body terminal is vss, so the substrate beside it is tied to the sheet.
    tie_x = resistor_x + RESISTOR_WIDTH + 3.0
    tie_y = resistor_y
    top.place(tie, tie_x, tie_y)
    top.place(stack_metal5, tie_x + 0.39, stack_y)
    top.box("Metal1", tie_x + 0.04, tie_y + 0.14, tie_x + 0.74, stack_y + 0.31)
    top.box("Metal5", tie_x + 0.04, stack_y - 0.31, tie_x + 0.74, 0.0)

    # PORTS
    top.pin("TopMetal2", "c1", min(spans["c1"]), c1_bus, min(spans["c1"]) + STRAP, c1_bus + BUS)
    top.pin("TopMetal2", "c2", c2_left, c2_bus, c2_left + STRAP, c2_bus + BUS)
    top.pin("Metal1", "c3", *c3_pad)
    top.pin("Metal5", "vss", -2.0, -2.0, 2.0, 2.0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    size = top.cell.dbbox()
    print(f"caparray: {OUTPUT} ({size.width():.1f} x {size.height():.1f} um)")


if __name__ == "__main__":
    main()
