import shutil
import subprocess
from pathlib import Path

import pytest

from mintrio import rules
from mintrio.rules import RULES, Marker, RuleError, read_report

TOP = "rulecase"
PITCH = 200.0  # um between cases, far beyond both rules' reach

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0)}
VIA = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}

VIA_INSIDE_RULES = ["V1.c", "V2.c", "V3.c", "V4.c", "TV1.c", "TV1.d", "TV2.c", "TV2.d"]
WIDE_SPACE_RULES = ["M1.e", "M1.f"] + [f"M{index}.{kind}" for index in range(2, 6) for kind in "ef"] + ["TM2.bR"]


# LAYOUTS

class Layout:
    def __init__(self):
        try:
            import klayout.db as db
        except ImportError:
            pytest.fail("the klayout Python module is missing, so no test layout can be made")
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.origin = 0.0

    def box(self, layer, x1, y1, x2, y2):
        corners = [round(value * 1000) for value in (x1 + self.origin, y1, x2 + self.origin, y2)]
        self.cell.shapes(self.layout.layer(*layer)).insert(self.db.Box(*corners))

    def write(self, folder):
        path = folder / "cases.gds"
        self.layout.write(str(path))
        return path


# RUNNING

def run_deck(deck, layout, folder, top=TOP):
    return rules.run_deck(deck, layout, folder, top)


def klayout():
    path = shutil.which("klayout")
    if path is None:
        pytest.fail("klayout is not on the PATH")
    return path


def run_cases(deck, cases, folder):
    layout = Layout()
    for index, draw in enumerate(cases.values()):
        layout.origin = index * PITCH
        draw(layout)
    report = run_deck(deck, layout.write(folder), folder)
    return report, read_report(report)


def markers_of(markers, cases, name):
    """Markers of one case, with their rule."""
    index = list(cases).index(name)
    left, right = (index - 0.5) * PITCH, (index + 0.5) * PITCH
    return {category: [marker for marker in found if left <= marker.left and marker.right < right]
            for category, found in markers.items()}


def broken(markers):
    return {category: len(found) for category, found in markers.items() if found}


# LU.B CASES

def tie(layout, x, y, contact=True, well=False):
    layout.box(ACTIV, x, y, x + 1, y + 1)
    layout.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)
    if contact:
        layout.box(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    if well:
        layout.box(NWELL, x - 1, y - 1, x + 2, y + 2)


def nplus_beside_tie(gap):
    def draw(layout):
        tie(layout, 0, 0)
        layout.box(ACTIV, 1 + gap, 0.25, 1.5 + gap, 0.75)
    return draw


def nplus_diagonal(offset):
    def draw(layout):
        tie(layout, 0, 0)
        layout.box(ACTIV, 1 + offset, 1 + offset, 1.5 + offset, 1.5 + offset)
    return draw


def long_strip(layout):
    tie(layout, 0, 0)
    layout.box(ACTIV, 3, 0, 41, 1)


def tie_without_contact(layout):
    tie(layout, 0, 0, contact=False)
    layout.box(ACTIV, 3, 0, 4, 1)


def pplus_in_nwell(layout):
    tie(layout, 0, 0, well=True)
    layout.box(ACTIV, 5, 0, 6, 1)


def nwell_tap_and_blocked_active(layout):
    tie(layout, 0, 0)
    layout.box(ACTIV, 40, 0, 41, 1)
    layout.box(NWELL, 39, -1, 42, 2)
    layout.box(ACTIV, 0, 40, 1, 41)
    layout.box(NSD_BLOCK, -0.2, 39.8, 1.2, 41.2)


LU_CASES = {
    "19 um": nplus_beside_tie(19.0),
    "21 um": nplus_beside_tie(21.0),
    "long strip": long_strip,
    "diagonal 19.8 um": nplus_diagonal(13.5),  # far corner
    "diagonal 20.5 um": nplus_diagonal(14.5),  # near corner
    "tie without contact": tie_without_contact,
    "pplus in nwell": pplus_in_nwell,
    "nwell tap and blocked active": nwell_tap_and_blocked_active,
}


@pytest.fixture(scope="module")
def lu_b(tmp_path_factory):
    return run_cases("lu_b", LU_CASES, tmp_path_factory.mktemp("lu_b"))


@pytest.mark.parametrize("name, expected, area", [
    ("19 um", {}, None),
    ("21 um", {"LU.b": 1}, 0.25),
    ("long strip", {"LU.b": 1}, 20.0),  # x from 21 to 41
    ("diagonal 19.8 um", {}, None),
    ("diagonal 20.5 um", {"LU.b": 1}, 0.25),
    ("tie without contact", {"LU.b": 1}, 1.0),
    ("pplus in nwell", {"LU.b": 1}, 1.0),
    ("nwell tap and blocked active", {}, None),
])
def test_lu_b(lu_b, name, expected, area):
    _, markers = lu_b
    found = markers_of(markers, LU_CASES, name)
    assert broken(found) == expected
    if area is not None:
        assert found["LU.b"][0].area == pytest.approx(area, abs=0.01)


# WIDE-LINE SPACING CASES

def line_pair(metal, width, space, run, other_width=0.2, length=2.0):
    """A wide line and a neighbour whose sides face each other over the run."""
    def draw(layout):
        layout.box(METAL[metal], 0, 0, width, length)
        shift = length - run
        layout.box(METAL[metal], width + space, shift, width + space + other_width, shift + length)
    return draw


def partly_wide_neighbour(layout):
    # the neighbour widens on its far side, which splits it into pieces of 0.95 um
    layout.box(METAL["M1"], 0, 0, 0.4, 3)
    layout.box(METAL["M1"], 0.61, 0, 0.81, 2.85)
    layout.box(METAL["M1"], 0.61, 0.95, 1.11, 1.9)


WIDE_CASES = {
    "M1 0.31 at 0.21": line_pair("M1", 0.31, 0.21, 2.0),
    "M1 0.31 at 0.22": line_pair("M1", 0.31, 0.22, 2.0),
    "M1 run 0.9": line_pair("M1", 0.31, 0.21, 0.9),
    "M1 run 1.0": line_pair("M1", 0.31, 0.21, 1.0),
    "M1 run 1.1": line_pair("M1", 0.31, 0.21, 1.1),
    "M1 0.30 wide": line_pair("M1", 0.30, 0.21, 2.0),
    "M1 two wide lines": line_pair("M1", 0.4, 0.2, 2.0, other_width=0.4),
    "M1 partly wide neighbour": partly_wide_neighbour,
    "M1 10.5 at 0.5": line_pair("M1", 10.5, 0.5, 12.0, length=12.0),
    "M1 10.5 at 0.6": line_pair("M1", 10.5, 0.6, 12.0, length=12.0),
    "M1 10.5 run 9.5": line_pair("M1", 10.5, 0.5, 9.5, length=12.0),
    "M3 10.5 at 0.5": line_pair("M3", 10.5, 0.5, 12.0, length=12.0),
    "TM2 at 4.0": line_pair("TM2", 5.5, 4.0, 60.0, other_width=2.0, length=60.0),
    "TM2 run 45": line_pair("TM2", 5.5, 4.0, 45.0, other_width=2.0, length=60.0),
    "TM2 at 5.0": line_pair("TM2", 5.5, 5.0, 60.0, other_width=2.0, length=60.0),
    "TM1 at 4.0": line_pair("TM1", 5.5, 4.0, 60.0, other_width=2.0, length=60.0),
}
for metal in ("M2", "M3", "M4", "M5"):
    WIDE_CASES[f"{metal} 0.40 at 0.23"] = line_pair(metal, 0.4, 0.23, 2.0)
    WIDE_CASES[f"{metal} 0.40 at 0.24"] = line_pair(metal, 0.4, 0.24, 2.0)
    WIDE_CASES[f"{metal} 0.39 at 0.23"] = line_pair(metal, 0.39, 0.23, 2.0)


@pytest.fixture(scope="module")
def wide_space(tmp_path_factory):
    return run_cases("wide_space", WIDE_CASES, tmp_path_factory.mktemp("wide_space"))


@pytest.mark.parametrize("name, expected", [
    ("M1 0.31 at 0.21", {"M1.e": 1}),
    ("M1 0.31 at 0.22", {}),
    ("M1 run 0.9", {}),
    ("M1 run 1.0", {}),
    ("M1 run 1.1", {"M1.e": 1}),
    ("M1 0.30 wide", {}),
    ("M1 two wide lines", {"M1.e": 1}),
    ("M1 partly wide neighbour", {"M1.e": 1}),
    ("M1 10.5 at 0.5", {"M1.f": 1}),
    ("M1 10.5 at 0.6", {}),
    ("M1 10.5 run 9.5", {}),
    ("M3 10.5 at 0.5", {"M3.f": 1}),
    ("TM2 at 4.0", {"TM2.bR": 1}),
    ("TM2 run 45", {}),
    ("TM2 at 5.0", {}),
    ("TM1 at 4.0", {}),
] + [(f"{metal} 0.40 at 0.23", {f"{metal}.e": 1}) for metal in ("M2", "M3", "M4", "M5")]
  + [(f"{metal} 0.40 at 0.24", {}) for metal in ("M2", "M3", "M4", "M5")]
  + [(f"{metal} 0.39 at 0.23", {}) for metal in ("M2", "M3", "M4", "M5")])
def test_wide_space(wide_space, name, expected):
    _, markers = wide_space
    assert broken(markers_of(markers, WIDE_CASES, name)) == expected


def test_wide_space_marker_covers_the_gap(wide_space):
    _, markers = wide_space
    found = markers_of(markers, WIDE_CASES, "M1 0.31 at 0.21")["M1.e"]
    origin = list(WIDE_CASES).index("M1 0.31 at 0.21") * PITCH
    assert found[0] == Marker(pytest.approx(0.42, abs=1e-3), pytest.approx(origin + 0.31), pytest.approx(origin + 0.52))


# VIA CASES

# via, its side, lower metal, upper metal, rule of the lower metal, rule of the upper metal or None
VIAS = [
    ("Via1", 0.19, "M1", "M2", "V1.c", None),
    ("Via2", 0.19, "M2", "M3", "V2.c", None),
    ("Via3", 0.19, "M3", "M4", "V3.c", None),
    ("Via4", 0.19, "M4", "M5", "V4.c", None),
    ("TopVia1", 0.42, "M5", "TM1", "TV1.c", "TV1.d"),
    ("TopVia2", 0.9, "TM1", "TM2", "TV2.c", "TV2.d"),
]


def via_on_strap(via, side, lower, upper, reach, on="upper"):
    """A via near the end of a 4 um strap on metal ON, REACH um past that end (negative: inside it);
    the other metal covers the via with 2 um to spare."""
    def draw(layout):
        top = 10.0 + reach
        layout.box(VIA[via], 1.0, top - side, 1.0 + side, top)
        strap, cover = (upper, lower) if on == "upper" else (lower, upper)
        layout.box(METAL[strap], 0.0, 0.0, 4.0, 10.0)
        layout.box(METAL[cover], -1.0, -1.0, 5.0, 12.0 + side)
    return draw


def via_beyond_strap(layout):
    # a TopVia2 wholly above its TopMetal2 strap, on a TopMetal1 sheet
    layout.box(METAL["TM2"], 0.0, 0.0, 4.0, 10.0)
    layout.box(METAL["TM1"], -1.0, -1.0, 5.0, 14.0)
    layout.box(VIA["TopVia2"], 1.0, 11.0, 1.9, 11.9)


VIA_CASES = {}
for via, side, lower, upper, _, _ in VIAS:
    VIA_CASES[f"{via} 0.3 past {upper}"] = via_on_strap(via, side, lower, upper, 0.3)
    VIA_CASES[f"{via} 0.3 past {lower}"] = via_on_strap(via, side, lower, upper, 0.3, on="lower")
    VIA_CASES[f"{via} flush with {upper}"] = via_on_strap(via, side, lower, upper, 0.0)
    VIA_CASES[f"{via} 0.001 inside {upper}"] = via_on_strap(via, side, lower, upper, -0.001)
VIA_CASES["TopVia2 beyond TM2"] = via_beyond_strap


@pytest.fixture(scope="module")
def via_inside(tmp_path_factory):
    return run_cases("via_inside", VIA_CASES, tmp_path_factory.mktemp("via_inside"))


@pytest.mark.parametrize("name, expected", [
    case for via, _, lower, upper, lower_rule, upper_rule in VIAS for case in [
        (f"{via} 0.3 past {upper}", {upper_rule: 1} if upper_rule else {}),
        (f"{via} 0.3 past {lower}", {lower_rule: 1}),
        (f"{via} flush with {upper}", {}),
        (f"{via} 0.001 inside {upper}", {}),
    ]
] + [("TopVia2 beyond TM2", {"TV2.d": 1})])
def test_via_inside(via_inside, name, expected):
    _, markers = via_inside
    assert broken(markers_of(markers, VIA_CASES, name)) == expected


@pytest.mark.parametrize("name, rule, area", [
    ("TopVia2 0.3 past TM2", "TV2.d", 0.27),
    ("TopVia2 0.3 past TM1", "TV2.c", 0.27),
    ("TopVia1 0.3 past TM1", "TV1.d", 0.126),
    ("Via1 0.3 past M1", "V1.c", 0.0361),  # the whole via, which is 0.19 um wide
    ("TopVia2 beyond TM2", "TV2.d", 0.81),
])
def test_via_inside_marks_the_part_outside(via_inside, name, rule, area):
    _, markers = via_inside
    found = markers_of(markers, VIA_CASES, name)[rule]
    assert found[0].area == pytest.approx(area, abs=1e-3)



@pytest.mark.parametrize("deck, declared", [
    ("lu_b", ["LU.b"]),
    ("wide_space", WIDE_SPACE_RULES),
    ("via_inside", VIA_INSIDE_RULES),
])
def test_deck_declares_its_rules(request, deck, declared):
    _, markers = request.getfixturevalue(deck)
    assert sorted(markers) == sorted(declared)

# FAILURES

@pytest.mark.parametrize("deck", ["lu_b", "wide_space", "via_inside"])
def test_missing_layout_fails(tmp_path, deck):
    with pytest.raises(RuntimeError, match="exited"):
        run_deck(deck, tmp_path / "absent.gds", tmp_path)


@pytest.mark.parametrize("deck", ["lu_b", "wide_space", "via_inside"])
def test_deck_without_report_path_fails(tmp_path, deck):
    layout = Layout()
    tie(layout, 0, 0)
    command = [klayout(), "-b", "-r", str(RULES / f"{deck}.drc"),
               "-rd", f"input={layout.write(tmp_path)}", "-rd", f"top_cell={TOP}"]
    assert subprocess.run(command, capture_output=True).returncode != 0


def test_garbled_layout_fails(tmp_path):
    layout = tmp_path / "garbled.gds"
    layout.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(RuntimeError, match="exited"):
        run_deck("lu_b", layout, tmp_path)


def test_unknown_top_cell_fails(tmp_path):
    layout = Layout()
    tie(layout, 0, 0)
    with pytest.raises(RuntimeError, match="exited"):
        run_deck("wide_space", layout.write(tmp_path), tmp_path, top="nocell")


def test_absent_report_is_refused(tmp_path):
    with pytest.raises(RuleError, match="unreadable"):
        read_report(tmp_path / "absent.lyrdb")


def test_garbled_report_is_refused(wide_space, tmp_path):
    report, _ = wide_space
    text = report.read_text()
    garbled = tmp_path / "garbled.lyrdb"

    garbled.write_text(text[: len(text) // 2])
    with pytest.raises(RuleError, match="unreadable"):
        read_report(garbled)

    garbled.write_text(text.replace("polygon: (", "polygon: ", 1))
    with pytest.raises(RuleError, match="unexpected marker"):
        read_report(garbled)

    garbled.write_text(text.replace("<name>M1.e</name>", "<name>M9.e</name>"))
    with pytest.raises(RuleError, match="undeclared"):
        read_report(garbled)
