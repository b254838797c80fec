import os
import sys
from pathlib import Path

import klayout.db as db

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/ota.gds"

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal2.pin": (10, 2),
    "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
}

# UNITS
# PCell, total width, length and fingers of one instance (um)
UNITS = {
    "pair": ("nmosHV", 13.0, 0.5, 2),
    "paircascode": ("nmosHV", 6.5, 0.5, 1),
    "tail": ("nmosHV", 20.0, 2.0, 2),
    "mirror": ("nmosHV", 1.5, 1.0, 1),
    "ncascode": ("nmosHV", 12.0, 1.0, 4),
    "load": ("pmosHV", 6.0, 0.6, 2),
    "pcascode": ("pmosHV", 24.0, 0.6, 8),
}

# DIMENSIONS (um)
PITCH = 0.6                # Metal2 tracks
TRACK = 0.3
STUB = 0.26                # Metal1 stubs from the strips to the tracks
MARGIN = 1.0               # from a device or rail to the nearest track

# PLACEMENT
# Bottom to top. A row gives the side of its sources and gates, the space between
# devices, and each device as (unit, source, drain, gate), or (unit, net) for a dummy.
# A fifth entry moves the row off the cell's centre line by that many um.
# Sources and gates leave on one side, drains on the other, each on a Metal1 stub to
# its net's track in the band next to the row, or into the tap rail beyond it.
# Devices line up on the source side, which keeps the mirror's gate net nd short.
# An empty name leaves a track free, so that d1 and d2 never run side by side.
# The pair cascodes keep the pair's unit pitch of 2.56 um and sit 0.44 um right of
# centre, so that each one's source strip lies under the drain strip of its own pair
# unit and the two meet on one straight Metal1 stub. Their end dummies are tied to
# vbpair, since the band beside them holds no vss track.
PAIR_A = ("pair", "tail", "drain1", "inp")
PAIR_B = ("pair", "tail", "drain2", "inn")
CASCODE_A = ("paircascode", "drain1", "d1", "vbpair")
CASCODE_B = ("paircascode", "drain2", "d2", "vbpair")
TAIL = ("tail", "vss", "tail", "vbn")
STACK = [
    ("rail", "ptap1", "vss"),
    ("band", ["d2", "", "d1"]),
    ("row", "up", 1.38, [("paircascode", "vbpair"), CASCODE_A, CASCODE_B, CASCODE_B, CASCODE_A,
                         CASCODE_B, CASCODE_A, CASCODE_A, CASCODE_B, ("paircascode", "vbpair")], 0.44),
    ("band", ["drain2", "vbpair", "drain1"]),
    ("row", "up", 0.5, [("pair", "tail"), PAIR_A, PAIR_B, PAIR_B, PAIR_A,
                        PAIR_B, PAIR_A, PAIR_A, PAIR_B, ("pair", "tail")]),
    ("band", ["inp", "inn", "tail", "n7", "n10", "n8"]),
    ("row", "up", 0.5, [TAIL, ("mirror", "vss"), ("mirror", "vss", "n7", "nd"),
                        ("mirror", "vss", "n10", "nd"), ("mirror", "vss", "n8", "nd"),
                        ("mirror", "vss"), TAIL]),
    ("band", ["vbn", "nd"]),
    ("rail", "ptap1", "vss"),
    ("band", ["n7", "n10", "n8", "vbnc"]),
    ("row", "down", 1.0, [("ncascode", "n7", "out", "vbnc"), ("ncascode", "n10", "nd", "vbnc"),
                          ("ncascode", "n8", "outx", "vbnc")]),
    ("band", ["out", "nd", "outx"]),
    ("row", "up", 0.3, [("pcascode", "p5", "out", "vbpc"), ("pcascode", "p9", "nd", "vbpc"),
                        ("pcascode", "p6", "outx", "vbpc")]),
    ("band", ["vbpc", "p5", "p9", "p6", "d1", "", "d2"]),
    ("row", "up", 0.3, [("load", "vdd"), ("load", "vdd", "p5", "d1"), ("load", "vdd", "d1", "d1"),
                        ("load", "vdd", "d2", "d2"), ("load", "vdd", "p9", "d2"),
                        ("load", "vdd", "d2", "d2"), ("load", "vdd", "d1", "d1"),
                        ("load", "vdd", "p6", "d1"), ("load", "vdd")]),
    ("band", ["d1", "", "d2"]),
    ("rail", "ntap1", "vdd"),
]

# Metal3 risers for nets with tracks in several bands
RISERS = {"d1": -1.6, "d2": 1.6, "n7": -3.4, "n10": -0.4, "n8": 3.4, "nd": 0.4}
# Inputs and bias lines run across the whole cell, so the filter can reach them from
# either side. Each is labelled at its left end.
PORTS = {"inp": "both", "inn": "both", "vbn": "both", "vbnc": "both", "vbpc": "both",
         "vbpair": "both", "out": "right", "outx": "right"}


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.cuts = {}

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def place(self, child, x, y):
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def cut(self, bottom, top, x, y):
        if (bottom, top) not in self.cuts:
            self.cuts[bottom, top] = pcell(self.layout, "via_stack", b_layer=bottom, t_layer=top,
                                           vn_columns=1, vn_rows=1)
        self.place(self.cuts[bottom, top], x, y)

    def pin(self, net, x1, y1, x2, y2):
        self.box("Metal2.pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layout.layer(*LAYERS["Metal2.pin"])).insert(text)


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"ota: the kit offers no PCell {name}")
    return cell


class Device:
    """One PCell instance; strip j is a source for even j and a drain for odd j."""

    def __init__(self, unit, x, y, nets):
        self.unit = unit
        _, width, self.length, self.fingers = UNITS[unit]
        self.height = width / self.fingers
        self.pitch = self.length + 0.38
        self.x, self.y = x, y
        self.width = self.fingers * self.pitch + 0.30
        self.nets = nets

    def strip(self, j):
        return self.x + 0.15 + j * self.pitch

    def edge(self, side):
        return self.y + self.height if side == "up" else self.y


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "ota")
    units = {}
    for name, (model, width, length, fingers) in UNITS.items():
        units[name] = pcell(layout, model, w=f"{width}u", l=f"{length}u", ng=fingers)

    # VERTICAL STACK
    y = 0.0
    levels = []
    for entry in STACK:
        if entry[0] == "rail":
            height = 0.78 if entry[1] == "ptap1" else 1.0
            levels.append({"kind": "rail", "tap": entry[1], "net": entry[2], "y": y, "height": height})
            y += height
        elif entry[0] == "band":
            tracks = {net: y + MARGIN + k * PITCH for k, net in enumerate(entry[1]) if net}
            levels.append({"kind": "band", "tracks": tracks})
            y += 2 * MARGIN + (len(entry[1]) - 1) * PITCH
        else:
            _, side, gap, members = entry[:4]
            shift = entry[4] if len(entry) > 4 else 0.0
            widths = [Device(member[0], 0, 0, None).width for member in members]
            x = round(-(sum(widths) + gap * (len(members) - 1)) / 2 + shift, 2)
            height = max(Device(member[0], 0, 0, None).height for member in members)
            devices = []
            for member, width in zip(members, widths):
                device = Device(member[0], x, y, member[1:])
                if side == "up":
                    device.y = y + height - device.height
                devices.append(device)
                x += width + gap
            levels.append({"kind": "row", "side": side, "devices": devices})
            y += height

    rows = [level for level in levels if level["kind"] == "row"]
    left = min(device.x for row in rows for device in row["devices"]) - 1.0
    right = max(device.x + device.width for row in rows for device in row["devices"]) + 1.0
    used = {}  # net -> {band index: [x, ...]}

    def target(index, side, net):
        """Track or rail of net beside level index, as (y, band index or None)."""
        step = 1 if side == "up" else -1
        band = levels[index + step]
        if net in band["tracks"]:
            return band["tracks"][net], index + step
        rail = levels[index + 2 * step]
        if rail["kind"] == "rail" and rail["net"] == net:
            return rail["y"] + rail["height"] / 2, None
        raise SystemExit(f"ota: no track for {net} beside level {index}")

    def stub(index, side, net, x, y1):
        y2, band = target(index, side, net)
        end = y2 + (0.155 if side == "up" else -0.155)
        top.box("Metal1", x - STUB / 2, y1, x + STUB / 2, end)
        if band is not None:
            used.setdefault(net, {}).setdefault(band, []).append(x)

    # DEVICES
    for index, level in enumerate(levels):
        if level["kind"] != "row":
            continue
        up = level["side"]
        down = "down" if up == "up" else "up"
        sign = 1 if up == "up" else -1
        for device in level["devices"]:
            top.place(units[device.unit], device.x, device.y)
            strips = range(device.fingers + 1)

            # gate bar and contacts
            edge = device.edge(up)
            bar = edge + sign * 0.25, edge + sign * 0.55
            for finger in range(device.fingers):
                x = device.x + 0.34 + finger * device.pitch
                top.box("GatPoly", x, edge, x + device.length, bar[1])
            top.box("GatPoly", device.x + 0.34, bar[0], device.x + device.width, bar[1])
            contact = edge + sign * 0.32, edge + sign * 0.48
            for j in strips[1::2]:
                x = device.strip(j)
                top.box("Cont", x - 0.08, contact[0], x + 0.08, contact[1])

            if len(device.nets) == 1:
                # dummy, shorted to the source net
                net = device.nets[0]
                x1, x2 = device.strip(0) - STUB / 2, device.strip(device.fingers) + STUB / 2
                top.box("Metal1", x1, edge + sign * 0.27, x2, edge + sign * 0.53)
                for j in strips[::2]:
                    stub(index, up, net, device.strip(j), edge - sign * 0.2)
                far = device.edge(down)
                top.box("Metal1", x1, far - sign * 0.19, x2, far - sign * 0.45)
                for j in strips:
                    x = device.strip(j)
                    top.box("Metal1", x - STUB / 2, far + sign * 0.2, x + STUB / 2, far - sign * 0.3)
                continue

            source, drain, gate = device.nets
            for j in strips[::2]:
                stub(index, up, source, device.strip(j), edge - sign * 0.2)
            for j in strips[1::2]:
                stub(index, up, gate, device.strip(j), edge + sign * 0.27)
                stub(index, down, drain, device.strip(j), device.edge(down) + sign * 0.2)

    # VIAS TO THE TRACKS
    # Stubs of a shared track that land closer than a via pitch are bridged on Metal1
    # and share one via, since two vias there would overlap.
    for net, bands in used.items():
        for band, xs in bands.items():
            y = levels[band]["tracks"][net]
            xs.sort()
            groups = [[xs[0]]]
            for x in xs[1:]:
                if x - groups[-1][-1] < 0.5:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                top.cut("Metal1", "Metal2", group[0], y)
                if len(group) > 1:
                    top.box("Metal1", group[0] - STUB / 2, y - 0.155, group[-1] + STUB / 2, y + 0.155)

    # RISERS
    for net, x in RISERS.items():
        bands = used[net]
        ys = [levels[band]["tracks"][net] for band in bands]
        for band, y in zip(bands, ys):
            bands[band].append(x)
            top.cut("Metal2", "Metal3", x, y)
        top.box("Metal3", x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)

    # TRACKS AND PORTS
    for net, bands in used.items():
        for band, xs in bands.items():
            y = levels[band]["tracks"][net]
            x1, x2 = min(xs) - TRACK / 2, max(xs) + TRACK / 2
            if net in PORTS:
                if PORTS[net] == "both":
                    x1, x2 = left, right
                    top.pin(net, x1, y - TRACK / 2, x1 + TRACK, y + TRACK / 2)
                else:
                    x2 = right
                    top.pin(net, x2 - TRACK, y - TRACK / 2, x2, y + TRACK / 2)
            top.box("Metal2", x1, y - TRACK / 2, x2, y + TRACK / 2)

    # TAP RAILS
    rails = [level for level in levels if level["kind"] == "rail"]
    for rail in rails:
        tap = pcell(layout, rail["tap"], w=f"{right - left:.2f}u", l=f"{rail['height']}u")
        top.place(tap, left, rail["y"])
        y1, y2 = rail["y"], rail["y"] + rail["height"]
        top.box("Metal1", left, y1, right, y2)
        top.box("Metal2", left, y1 + 0.1, right, y2 - 0.1)
        steps = int(right - left - 1.0)
        start = round((left + right - steps) / 2, 2)
        for k in range(steps + 1):
            top.cut("Metal1", "Metal2", start + k, round((y1 + y2) / 2, 3))
    top.pin("vss", left, rails[0]["y"] + 0.1, left + 0.6, rails[0]["y"] + 0.68)
    top.pin("vdd", left, rails[-1]["y"] + 0.1, left + 0.6, rails[-1]["y"] + 0.9)

    # The two substrate rails meet on a Metal3 strap at the right end.
    strap = right - 0.5
    ys = [rail["y"] + rail["height"] / 2 for rail in rails[:2]]
    for y in ys:
        top.cut("Metal2", "Metal3", strap, y)
    top.box("Metal3", strap - 0.15, ys[0] - 0.15, strap + 0.15, ys[1] + 0.15)

    # WELLS
    # One n-well holds both PMOS rows and the n-tap rail, and the thick oxide covers
    # the whole cell, so every spacing is to the thick-oxide rules.
    pmos = [level for level in levels if level["kind"] == "row"
            and UNITS[level["devices"][0].unit][0] == "pmosHV"]
    well_bottom = min(device.y for device in pmos[0]["devices"]) - MARGIN
    well_top = rails[-1]["y"] + rails[-1]["height"] + 0.62
    top.box("NWell", left - 0.62, well_bottom, right + 0.62, well_top)
    top.box("ThickGateOx", left - 0.62, -0.4, right + 0.62, well_top)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    size = top.cell.dbbox()
    print(f"ota: {OUTPUT} ({size.width():.1f} x {size.height():.1f} um)")


if __name__ == "__main__":
    main()
