import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

RULES = Path(__file__).resolve().parents[1] / "rules"
DECKS = ("lu_b", "wide_space", "via_inside")


class RuleError(RuntimeError):
    pass


# REPORTS

@dataclass
class Marker:
    area: float
    left: float
    right: float


def parse_marker(text):
    match = re.fullmatch(r"polygon: \(([-0-9.e,;]+)\)", text or "")
    if not match:
        raise RuleError(f"unexpected marker {text!r}")
    points = [tuple(map(float, point.split(","))) for point in match.group(1).split(";")]
    twice = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))
    xs = [x for x, _ in points]
    return Marker(abs(twice) / 2, min(xs), max(xs))


def read_report(path):
    """Markers of a KLayout report by category."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"unreadable report {path}: {error}") from None
    if root.tag != "report-database":
        raise RuleError(f"{path} is no KLayout report")
    markers = {name.text: [] for name in root.findall("./categories/category/name")}
    if not markers:
        raise RuleError(f"{path} declares no rule")
    for item in root.findall("./items/item"):
        category = item.findtext("category", "").strip("'")
        if category not in markers:
            raise RuleError(f"{path}: marker in undeclared category {category!r}")
        values = [value.text for value in item.findall("./values/value")]
        if len(values) != 1:
            raise RuleError(f"{path}: marker with {len(values)} values")
        markers[category].append(parse_marker(values[0]))
    return markers


# RUNNING

def run_deck(deck, layout, folder, top):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuleError("klayout is not on the PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{top}.{deck}.lyrdb"
    report.unlink(missing_ok=True)

    # KLayout takes a relative report path from the layout's folder
    command = [klayout, "-b", "-r", str(RULES / f"{deck}.drc"), "-rd", f"input={Path(layout).resolve()}",
               "-rd", f"top_cell={top}", "-rd", f"report={report}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuleError(f"{deck}.drc exited with {result.returncode}: {result.stdout}{result.stderr}")
    if not report.is_file():
        raise RuleError(f"{deck}.drc wrote no report for {top}")
    return report


def main(arguments):
    """Check each LAYOUT:TOP against the own decks; exit 1 on any marker or failed run."""
    if not arguments:
        print("usage: python3 -m mintrio.rules LAYOUT:TOP ...", file=sys.stderr)
        return 2
    status = 0
    for argument in arguments:
        layout, _, top = argument.rpartition(":")
        if not layout or not Path(layout).is_file():
            print(f"own rules: missing layout {layout or argument}", file=sys.stderr)
            status = 1
            continue
        for deck in DECKS:
            try:
                markers = read_report(run_deck(deck, layout, Path("build/rules"), top))
            except RuleError as error:
                print(f"own rules: {top}: {error}", file=sys.stderr)
                status = 1
                continue
            for rule, found in markers.items():
                verdict = "pass" if not found else "FAIL"
                print(f"{verdict} own/{deck}/{rule} {top}: {len(found)} markers")
                if found:
                    status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
