import csv
import io
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

from record_signoff import read_record  # noqa: E402
from records import (LIMIT_FILES, RecordError, describe, number, record_run, save_chart,  # noqa: E402
                     series)

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF_RECORD = "runs/signoff_mintrio.csv"
CURVES_RECORD = "runs/curves.csv"
RC_RECORD = "runs/rc_record.csv"
PENDING = "signoff/pending"
LAYOUT_PICTURES = (("ota", "ota_layout.png"), ("caparray", "caparray_layout.png"),
                   ("filter", "filter_layout.png"))
SOURCES = {
    "extracted": "the simulated netlist named above",
    "model": "the Verilog-A model of the OTA in the filter, from the model bench",
    "budget": "the Monte Carlo error budget of f0 and Q, from the budget bench",
    "layout": "the bounding box of the drawn cell",
}


@dataclass(frozen=True)
class SpecRow:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    about: str
    stretch: bool
    own: bool


# LIMITS AND PENDING ROWS

def read_toml(path):
    if not path.is_file():
        raise RecordError(f"missing {path}")
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path} is garbled: {error}") from None


def spec_rows(root=ROOT):
    """Every [[spec]] row of the locked limits and of the project's own configuration, in order."""
    rows = []
    for index, name in enumerate(LIMIT_FILES):
        path = Path(root) / name
        for entry in read_toml(path).get("spec", []):
            if not entry.get("name") or not entry.get("figure"):
                raise RecordError(f"{path} has a [[spec]] row without a name or a figure")
            rows.append(SpecRow(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                                entry.get("unit", ""), entry.get("about", entry["name"]),
                                bool(entry.get("stretch")), own=index > 0))
    if not rows:
        raise RecordError("no [[spec]] row in the limits files")
    return rows


@dataclass(frozen=True)
class Goal:
    figure: str
    numerator: str
    denominator: str
    low: float | None
    high: float | None


def goal_rows(root=ROOT):
    """Every [[goal]] of the locked limits. Only ratios of two spec rows are known here."""
    path = Path(root) / LIMIT_FILES[0]
    goals = []
    for entry in read_toml(path).get("goal", []):
        match = re.fullmatch(r"\s*spec\.(\w+)\s*/\s*spec\.(\w+)\s*", entry.get("value", ""))
        if not entry.get("figure") or not match:
            raise RecordError(f"{path} has a goal that is not a ratio of two rows: {entry}")
        goals.append(Goal(entry["figure"], *match.groups(), entry.get("min"), entry.get("max")))
    return goals


def goal_value(goal, record):
    """The goal's ratio from the one recorded value of each of its rows, or None if one is missing."""
    values = []
    for name in (goal.numerator, goal.denominator):
        found = [entry["value"] for entry in record if entry["row"] == name]
        if not found:
            return None
        if len(found) != 1:
            raise RecordError(f"goal {goal.figure} needs one value of {name}, the record has {len(found)}")
        values.append(found[0])
    if values[1] == 0:
        raise RecordError(f"goal {goal.figure} divides by a zero {goal.denominator}")
    return values[0] / values[1]


def goals_table(goals, record, link):
    lines = ["| Goal | Value | Bounds | Status | Run |", "|---|---|---|---|---|"]
    for goal in goals:
        ratio = goal_value(goal, record)
        bounds = SpecRow(goal.figure, "", goal.low, goal.high, "", "", False, False)
        if ratio is None:
            value, status = "not measured", "open"
        else:
            inside = ((goal.low is None or ratio >= goal.low)
                      and (goal.high is None or ratio <= goal.high))
            value, status = number(ratio), "met" if inside else "missed"
        lines.append(f"| {goal.figure} = {goal.numerator} / {goal.denominator} | {value} | "
                     f"{limit_text(bounds)} | {status} | {link} |")
    return lines


def sign_off_corners(root=ROOT):
    path = Path(root) / LIMIT_FILES[0]
    found = read_toml(path).get("corner", [])
    if not found:
        raise RecordError(f"{path} lists no corner")
    return {corner["name"]: corner for corner in found}


def read_pending(path):
    """(key, reason) of every row of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise RecordError(f"{path}: '{line.strip()}' gives no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


# WORST VALUES

def worst(values, low=None, high=None):
    """Index of the value nearest its limit, or of the greatest value when the row has none."""
    if not values:
        raise RecordError("no value to pick from")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins) if margins else -value

    return min(range(len(values)), key=lambda index: margin(values[index]))


def value_text(value):
    return f"{value:.0f}" if abs(value) >= 1e4 else number(value)


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}{unit}"
    elif row.low is not None:
        text = f"at least {row.low:g}{unit}"
    elif row.high is not None:
        text = f"at most {row.high:g}{unit}"
    else:
        text = f"reported{' in ' + row.unit if row.unit else ''}"
    marks = [mark for mark, flag in (("own", row.own), ("stretch", row.stretch)) if flag]
    return text + (f" ({', '.join(marks)})" if marks else "")


def source_of(row):
    bench = row.figure.split(".", 1)[0]
    if bench in ("model", "budget"):
        return bench
    if row.figure.endswith((".area_um2", ".width_um", ".height_um")):
        return "layout"
    return "extracted"


def readable(where):
    return re.sub(r"temp=(-?\d+)(?:\.0)?\b", r"\1 C", where)


def split_where(where, corners):
    """(corner, the rest) of a place such as 'tt temp=85' or 'tt, sigma/mean', or (None, where)."""
    match = re.match(r"(\w+)(?:,?\s+(.*))?$", where)
    if match and match.group(1) in corners:
        return match.group(1), match.group(2) or ""
    return None, where


def corner_cell(entries):
    if not entries:
        return ""
    if len(entries) == 1:
        return value_text(entries[0][1])
    if len(entries) <= 3:
        return ", ".join(f"{value_text(value)} ({readable(rest)})" for rest, value in entries)
    values = [value for _, value in entries]
    return f"{value_text(min(values))} to {value_text(max(values))} ({len(values)} values)"


def results_table(rows, record, corners, link):
    """Markdown lines of the results table, and the names of the rows that the record lacks."""
    by_row = {}
    for entry in record:
        by_row.setdefault(entry["row"], []).append(entry)
    unknown = set(by_row) - {row.name for row in rows}
    if unknown:
        raise RecordError(f"the record holds rows that no limits file has: {', '.join(sorted(unknown))}")

    lines = ["| Row | Limit | " + " | ".join(corners) + " | Worst | Where | Source | Run |",
             "|---|---|" + "---|" * len(corners) + "---|---|---|---|"]
    missing = []
    for row in rows:
        entries = by_row.get(row.name, [])
        for entry in entries:
            if entry["unit"] != row.unit:
                raise RecordError(f"{row.name} is recorded in '{entry['unit']}', not '{row.unit}'")
        cells = {corner: [] for corner in corners}
        for entry in entries:
            corner, rest = split_where(entry["where"], corners)
            if corner:
                cells[corner].append((rest, entry["value"]))
        if entries:
            index = worst([entry["value"] for entry in entries], row.low, row.high)
            worst_text = value_text(entries[index]["value"])
            where = readable(entries[index]["where"])
        else:
            missing.append(row.name)
            worst_text, where = "not measured", ""
        lines.append(f"| {row.about} (`{row.name}`) | {limit_text(row)} | "
                     + " | ".join(corner_cell(cells[corner]) for corner in corners)
                     + f" | {worst_text} | {where} | {source_of(row)} | {link} |")
    return lines, missing


# CURVES AND PICTURES

CURVE_FIELDS = ("curve", "corner", "command", "date", "commit", "netlist", "code", "f0_mhz", "q",
                "peak_db", "noise_f0_pa")
CURVE_FIGURES = {"ac_response": ("q", "peak_db"), "noise_spectrum": ("noise_f0_pa",)}


def read_curves(path):
    """Runs of the curve record by curve name, each a dict of its columns."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing record {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Generated by scripts/curves.py"):
        raise RecordError(f"{path} is not a curve record")
    reader = csv.DictReader(io.StringIO("\n".join(lines[1:])))
    if tuple(reader.fieldnames or ()) != CURVE_FIELDS:
        raise RecordError(f"{path} does not have the columns {','.join(CURVE_FIELDS)}")
    runs = {}
    for row in reader:
        if None in row or any(not row[name] for name in CURVE_FIELDS[:8]):
            raise RecordError(f"{path}: a row is garbled")
        try:
            row["code"] = int(row["code"])
            row["f0_mhz"] = float(row["f0_mhz"])
        except ValueError:
            raise RecordError(f"{path}: a code or an f0 is not a number") from None
        runs.setdefault(row["curve"], []).append(row)
    for curve, names in CURVE_FIGURES.items():
        if curve not in runs:
            raise RecordError(f"{path} holds no {curve} run")
        for row in runs[curve]:
            if any(not row[name] for name in names):
                raise RecordError(f"{path}: the {curve} run at {row['corner']} lacks a figure")
    return runs


def curve_runs(runs):
    """One sentence naming the runs of a curve: where, when and at which commit."""
    places = series(readable(run["corner"]) for run in runs)
    dates = sorted({run["date"] for run in runs})
    commits = sorted({run["commit"] for run in runs})
    netlists = sorted({run["netlist"] for run in runs})
    return (f"Recorded by `make curves` ({runs[0]['command'].split(' --corner')[0]}) at {places} "
            f"on {', '.join(dates)} with the design at commit {', '.join(commits)}, on "
            f"{'; '.join(netlists)}.")


def trim_sweep_run(path):
    """Date, commit and corners of the recorded trim sweep, from its note."""
    date, commit = record_run(path)
    corners = re.findall(r"^\| (\w+) \| \w+, [\d.]+ V, ", Path(path).read_text(), re.MULTILINE)
    if not corners:
        raise RecordError(f"{path} names no corner")
    return date, commit, corners


def git_commit(path):
    """Short commit and date of the last commit that changed PATH."""
    process = subprocess.run(["git", "log", "-1", "--format=%h %ad", "--date=short", "--", str(path)],
                             cwd=ROOT, capture_output=True, text=True)
    if process.returncode != 0 or not process.stdout.strip():
        raise RecordError(f"{path} is not committed")
    commit, date = process.stdout.split()
    return commit, date


# BLOCK DIAGRAM

def draw_ota(axis, x, y, name, pins, facing=1):
    """Triangle of an OTA at (x, y), pointing right (facing 1) or left (-1); pins top, bottom."""
    back = x - 0.7 * facing
    axis.add_patch(Polygon([(back, y + 0.75), (back, y - 0.75), (x + 0.7 * facing, y)],
                           closed=True, fill=False, linewidth=1.2))
    axis.text(x - 0.15 * facing, y, name, ha="center", va="center", fontsize=9)
    for offset, sign in zip((0.35, -0.35), pins):
        axis.text(back + 0.15 * facing, y + offset, sign, ha="center", va="center", fontsize=7)
    return (back, y + 0.35), (back, y - 0.35), (x + 0.7 * facing, y)


def draw_capacitor(axis, x, top, name):
    axis.plot([x, x], [top, top - 0.75], color="black", linewidth=1)
    axis.plot([x - 0.35, x + 0.35], [top - 0.75] * 2, color="black", linewidth=2)
    axis.plot([x - 0.35, x + 0.35], [top - 0.95] * 2, color="black", linewidth=2)
    axis.plot([x, x], [top - 0.95, top - 1.6], color="black", linewidth=1)
    draw_ground(axis, x, top - 1.6)
    axis.text(x + 0.45, top - 0.85, name, va="center", fontsize=8)


def draw_ground(axis, x, y):
    for width, drop in ((0.3, 0.0), (0.2, 0.1), (0.1, 0.2)):
        axis.plot([x - width, x + width], [y - drop] * 2, color="black", linewidth=1)


def wire(axis, *points):
    xs, ys = zip(*points)
    axis.plot(xs, ys, color="black", linewidth=1)


def dot(axis, x, y):
    axis.plot(x, y, "o", color="black", markersize=3)


def block_diagram(path):
    chart, axis = pyplot.subplots(figsize=(7.6, 4.2))
    bus = 8.0

    # n1 and the input
    wire(axis, (0.6, bus), (12.2, bus))
    axis.text(0.4, bus + 0.35, "n1", fontsize=9)
    axis.annotate("", xy=(0.6, bus - 1.4), xytext=(0.6, bus - 0.2),
                  arrowprops={"arrowstyle": "->", "linewidth": 1})
    axis.text(0.75, bus - 0.9, "iin", fontsize=9)
    wire(axis, (0.6, bus), (0.6, bus - 0.2))
    draw_capacitor(axis, 2.0, bus, "C1\n36 units")

    # g2, the resistor
    minus, plus, out = draw_ota(axis, 4.2, 5.0, "g2", ("-", "+"))
    wire(axis, (3.2, bus), (3.2, minus[1]), minus)
    wire(axis, (2.9, plus[1]), plus)
    axis.text(2.85, plus[1], "vcm", ha="right", va="center", fontsize=8)
    wire(axis, out, (5.3, out[1]), (5.3, bus))

    # g3, C3 and g4, the inductor
    positive, negative, n3 = draw_ota(axis, 7.6, 5.0, "g3", ("+", "-"))
    wire(axis, (6.6, bus), (6.6, positive[1]), positive)
    wire(axis, (6.3, negative[1]), negative)
    axis.text(6.25, negative[1], "vcm", ha="right", va="center", fontsize=8)
    wire(axis, n3, (9.6, n3[1]))
    axis.text(8.9, n3[1] + 0.2, "n3", fontsize=9)
    draw_capacitor(axis, 9.6, n3[1], "C3\n4 units")
    minus, plus, out = draw_ota(axis, 7.6, 1.8, "g4", ("-", "+"), facing=-1)
    wire(axis, (9.0, n3[1]), (9.0, minus[1]), minus)
    dot(axis, 9.0, n3[1])
    wire(axis, (8.9, plus[1]), plus)
    axis.text(9.05, plus[1], "vcm", ha="left", va="center", fontsize=8)
    wire(axis, out, (5.8, out[1]), (5.8, bus))

    # g1 onto C2, with the output
    positive, negative, n2 = draw_ota(axis, 13.2, bus - 0.35, "g1", ("+", "-"))
    wire(axis, (12.2, bus), positive)
    wire(axis, n2, (15.0, n2[1]))
    axis.text(14.3, n2[1] + 0.2, "n2", fontsize=9)
    draw_capacitor(axis, 15.0, n2[1], "C2\n12 units")
    wire(axis, (14.4, n2[1]), (14.4, 6.0), (12.2, 6.0), (12.2, negative[1]), negative)
    dot(axis, 14.4, n2[1])
    wire(axis, (13.6, bus - 0.15), (13.6, 9.6))
    axis.annotate("", xy=(13.6, 10.0), xytext=(13.6, 9.5),
                  arrowprops={"arrowstyle": "->", "linewidth": 1})
    axis.text(13.75, 9.75, "iout (extra output of g1)", va="center", fontsize=9)
    for x in (2.0, 3.2, 5.3, 5.8, 6.6):
        dot(axis, x, bus)

    # bias and trim
    axis.text(8.2, -0.6, "bias and 6-bit trim DAC (iref, trim0 to trim5): tail currents of g1 to g4 "
              "and vcm", ha="center", va="center", fontsize=8,
              bbox={"boxstyle": "square", "fill": False, "linewidth": 0.8})

    axis.set_xlim(-0.2, 16.8)
    axis.set_ylim(-1.2, 10.6)
    axis.set_aspect("equal")
    axis.axis("off")
    chart.tight_layout()
    save_chart(chart, path, "Mintrio filter: four OTAs and three capacitors",
               "scripts/datasheet.py (make datasheet)")


# DOCUMENT

PORTS = [
    "| Port | Direction | Range | Description |",
    "|---|---|---|---|",
    "| iin | input | held at vcm | photodiode cathode, node n1 (the photodiode's current leaves n1) |",
    "| iout | output | 1.3 to 2.0 V | band-pass current into the next stage's low-impedance input, "
    "which must hold iout within this range |",
    "| iref | input | 10 uA | reference current sourced into the pin |",
    "| trim0 to trim5 | input | 0 or vdd | static trim code, trim5 is the MSB, nominal code 21 |",
    "| track | input | 0 or vdd | static mode pin: 0 for tails that follow iref, 1 for tails from "
    "the on-chip constant-gm reference |",
    "| pd | input | 0 or vdd | static power-down pin: 1 turns every current off |",
    "| vdd, vss | supply | 3.0 to 3.6 V | supply, over -40 to 85 C |",
]

MODES = [
    "| track | pd | Mode |",
    "|---|---|---|",
    "| 0 | 0 | iref mode, as specified: the tails follow the 10 uA into iref, and the code is "
    "trimmed at each temperature |",
    "| 1 | 0 | track mode: the trim DAC's input comes from the constant-gm reference in bias, and one "
    "code trimmed at 27 C holds f0 over -40 to 85 C. The current sourced into iref is sunk to vss. |",
    "| x | 1 | power-down: every current off, n1 clamped to vss, and the current sourced into iref "
    "sunk to vss inside bias. The IP starts again through its start-ups when pd falls. |",
]


def run_sentence(info, record):
    return (f"{info['command']} at commit {info['commit']} on {info['date']}, verdict "
            f"SIGNOFF {info['verdict']} (record [{Path(record).name}]({record}))")


def curve_table(runs, columns):
    lines = ["| " + " | ".join(title for title, _ in columns) + " |",
             "|" + "---|" * len(columns)]
    for run in runs:
        lines.append("| " + " | ".join(str(render(run)) for _, render in columns) + " |")
    return lines


RECORDS = (
    ("model_params.md", "OTA model parameters and the model against the transistors, four corners"),
    ("error_budget.md", "Monte Carlo error budget of f0 and Q"),
    ("thd_amplitude.md", "THD against the input amplitude from the model, four corners"),
    ("ambient_step.md", "response to a 10 uA ambient step from the model, four corners"),
    ("model_sweep.md", "f0 and Q at all 64 codes from the model, four corners"),
    ("trim_sweep.md", "f0 and Q at all 64 codes on the transistors, tt, ss_hot and ff_cold"),
    ("track_sweep.md", "gm and tail of one OTA against temperature in both modes, codes 9, 21 "
     "and 33, tt, ss and ff"),
    ("crossings.md", "trim, start-up and power at the crossings of the ranges"),
    ("ota_hd3.md", "HD3 of g4 at 41 mV peak at ff_cold on the transistors"),
    ("rc_record.md", "trim and one_code at the four corners, the filter extracted with "
     "capacitance only and with its wiring's resistance"),
)
PSRR_BEFORE = (
    "Supply rejection before the pair cascodes and the two-section vcm filter: the psrr bench gave "
    "5.25 to 5.65 nA/mV at the four corners and 5.18 nA/mV in track mode at tt, on the extracted "
    "filter at commit aa80b95 with the bench added (`signoff sim signoff/mintrio.toml psrr` and "
    "`psrr_track`, [design notes](design_notes.md), Supply ripple at f0 before the pair cascodes). "
    "The psrr rows above are the design as it stands.")

# The commit that gave the pair drains their cascodes. Records made on an earlier design say so.
PAIR_CASCODES = "2de18ca"


def holds(commit, ancestor=PAIR_CASCODES):
    """Whether the design at COMMIT already holds the change made at ANCESTOR."""
    process = subprocess.run(["git", "merge-base", "--is-ancestor", ancestor, commit], cwd=ROOT,
                             capture_output=True, text=True)
    if process.returncode not in (0, 1):
        raise RecordError(f"git cannot place commit {commit}: {process.stderr.strip()}")
    return process.returncode == 0


def records_table(folder):
    lines = ["| Record | Contents | Run |", "|---|---|---|"]
    for name, contents in RECORDS:
        date, commit = record_run(Path(folder) / name)
        design = "" if holds(commit) else ", on the OTA before its pair cascodes, not rerun"
        lines.append(f"| [{name}]({name}) | {contents} | {date}, commit {commit}{design} |")
    return lines


# WIRING RESISTANCE

RC_COLUMNS = ("code", "f0_mhz", "q", "f0_code21_mhz", "q_code21", "track_code", "track_f0_mhz",
              "track_q")
RC_HEADINGS = ("Trimmed code", "f0 (MHz)", "Q", "f0 at code 21 (MHz)", "Q at code 21",
               "Track code", "Track f0 (MHz)", "Track Q")


def read_rc_record(path):
    """Date, commit and {(corner, parasitics): row} of the record of make rc-record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing {path}")
    lines = path.read_text().splitlines()
    header = {}
    for line in lines:
        match = re.match(r"# (date|commit|tree): (.+)", line)
        if match:
            header[match[1]] = match[2].strip()
    if "date" not in header or "commit" not in header:
        raise RecordError(f"{path} names no date or commit")
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    missing = [name for name in ("corner", "parasitics", *RC_COLUMNS, "error")
               if name not in (reader.fieldnames or [])]
    if missing:
        raise RecordError(f"{path} has no column {', '.join(missing)}")
    rows = {}
    for row in reader:
        if row["parasitics"] not in ("c", "rc"):
            raise RecordError(f"{path}: unknown extraction '{row['parasitics']}'")
        if not row["error"]:
            for name in RC_COLUMNS:
                try:
                    float(row[name])
                except (TypeError, ValueError):
                    raise RecordError(f"{path}: {name} at {row['corner']} is "
                                      f"'{row[name]}', not a number") from None
        rows[row["corner"], row["parasitics"]] = row
    return header["date"], header["commit"], rows


def rc_section(record, corners):
    """Lines of the datasheet's section on the wiring's resistance, from read_rc_record."""
    date, commit, rows = record
    lines = [
        "## Wiring resistance",
        "",
        "Every result above simulates the filter extracted with capacitance only. The rc record "
        f"(`make rc-record` on {date} with the design at commit {commit}, "
        "[rc_record.md](rc_record.md)) runs the trim and one_code benches at each corner on that "
        "extraction (c) and on one with the wiring's resistance (rc), with the mismatch rows left "
        "out. Each cell gives c / rc.",
        "",
        "| Corner | " + " | ".join(RC_HEADINGS) + " |",
        "|---" * (len(RC_HEADINGS) + 1) + "|",
    ]
    for corner in corners:
        pair = [rows.get((corner, parasitics)) for parasitics in ("c", "rc")]
        if None in pair:
            raise RecordError(f"the rc record has no run of both extractions at {corner}")
        cells = []
        for name in RC_COLUMNS:
            values = ["failed" if row["error"] else number(float(row[name])) for row in pair]
            cells.append(" / ".join(values))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return lines


def document(info, record, rows, corners, curves, sweep, pending, pictures, thd_note, goals=(),
             records=(), track_sweep=("unknown", "unknown"), rc=None):
    link = f"[{info['commit']}]({SIGNOFF_RECORD})"
    table, missing = results_table(rows, record, list(corners), link)
    lines = [
        "<!-- Generated by scripts/datasheet.py (make datasheet) from the recorded runs in doc/runs "
        "and the recorded curves beside this file; do not edit. -->",
        "",
        "# Mintrio datasheet",
        "",
        "Mintrio is a current-mode third-order band-pass filter for a modulated-light sensor, built "
        "at transistor level in IHP SG13G2 with sg13_hv MOS and cap_cmim capacitors. It takes a "
        "photodiode current, passes its 10 MHz modulation with Q = 3 and rejects ambient light. It "
        "runs from 3.0 to 3.6 V over -40 to 85 C.",
        "",
        "The filter is the BP3 structure of a dual-output OTA in the two-admittance configuration. "
        "Four identical OTAs (g1 to g4) and a 9:3:1 array of MIM units (36, 12 and 4 units for C1, C2 "
        "and C3) form a parallel resonator on the input node n1 and a follower g1 onto C2, whose "
        "extra output is iout. A 6-bit DAC trims the tail current of every OTA, and so every gm, "
        "to set f0. The results table gives the least tail with track = 0 and exactly 10 uA into "
        "iref at codes 0, 21 and 63 (`tail_code0`, `tail_code21` and `tail_code63`).",
        "",
        "## Block diagram",
        "",
        "![The filter's four OTAs and three capacitors](block_diagram.png)",
        "",
        "g2 is a resistor on n1, and g3, C3 and g4 form a grounded inductor. With iin leaving n1 and "
        "iout leaving the pin,",
        "",
        "    H(s) = iout/iin = -(g1/C1) s^2 / ((s + g1/C2)(s^2 + s g2/C1 + g3 g4/(C1 C3)))",
        "",
        "f0 is (wr wp^2)^(1/3)/2pi from the fitted real pole wr and complex pair wp, and Q is f0 over "
        "the -3 dB bandwidth of the fitted response.",
        "",
        "## Ports",
        "",
        *PORTS,
        "",
        "The iout range is held by the own rows f0_iout_low, f0_iout_high, q_iout_low, q_iout_high "
        "and the two margins of the iout branch below, which repeat the trimmed response with iout "
        "at 1.3 V and at 2.0 V.",
        "",
        "## Modes",
        "",
        "Every row of the specification is judged with track = 0 and pd = 0. The rows of track "
        "mode and power-down are the project's own.",
        "",
        *MODES,
        "",
        "## Results",
        "",
        f"Figures come from {run_sentence(info, SIGNOFF_RECORD)}. Every bench simulated "
        f"{info['netlists']}. signoff labels every figure of this kind of configuration "
        "\"schematic\" in its own table, and the netlists named here are the ones it simulated. "
        "Those extract the drawn filter with capacitance only; the section Wiring resistance "
        "gives the trim and one_code figures with its resistance as well.",
        "",
        "| Corner | Conditions |",
        "|---|---|",
        *[f"| {name} | {describe(corner)} |" for name, corner in corners.items()],
        "",
        "The worst value is the one nearest its limit, or the greatest where a row has no limit. "
        "Rows marked own are the project's, and the others are the specification's. Stretch rows "
        "are printed and gate nothing. The source is one of:",
        "",
        *[f"- {name}: {words}" for name, words in SOURCES.items()],
        "",
        "The stability bench wires the extracted ota and caparray into its own copy of the filter "
        "level and builds a copy of bias from its netlist, and these copies hold its loop probes.",
        "",
        *table,
        "",
        "The THD row is measured with no ambient current. With 10 uA of ambient current under the "
        "same 5 uA tone, the THD exceeds 1% at tt, ss_cold and ff_cold.",
        "",
    ]
    if missing:
        lines += [f"Not measured in this run: {', '.join(missing)}. Those that are not met stand in "
                  "the open items below.", ""]
    lines += [PSRR_BEFORE, ""]
    if rc is not None:
        lines += [*rc_section(rc, list(corners)), ""]
    if goals:
        lines += ["The goals of the specification compare the error budget with the 10-sample "
                  "transistor run. Each is the ratio of two recorded rows.", "",
                  *goals_table(goals, record, link), ""]

    # curves
    ac_runs, noise_runs = curves["ac_response"], curves["noise_spectrum"]
    sweep_date, sweep_commit, sweep_corners = sweep
    track_date, track_commit = track_sweep
    lines += [
        "## Curves",
        "",
        "### AC response",
        "",
        "iout/iin from 1 to 100 MHz at the trimmed code. " + curve_runs(ac_runs),
        "",
        "![AC response](ac_response.png)",
        "",
        *curve_table(ac_runs, [("Corner", lambda run: run["corner"]),
                               ("Code", lambda run: run["code"]),
                               ("f0 (MHz)", lambda run: number(run["f0_mhz"])),
                               ("Q", lambda run: run["q"]),
                               ("Peak (dB)", lambda run: run["peak_db"])]),
        "",
        "### f0 and Q against the trim code",
        "",
        f"All 64 codes at {series(sweep_corners)}, recorded by `make trim-sweep` on {sweep_date} "
        f"with the design at commit {sweep_commit} ([trim_sweep.md](trim_sweep.md)). The shaded "
        "bands are the f0 and Q limits.",
        "",
        "![f0 and Q against the trim code](trim_sweep.png)",
        "",
        "### f0 at one code against temperature",
        "",
        f"One extracted OTA on its own bias and trim DAC in both modes, recorded by `make "
        f"track-sweep` on {track_date} with the design at commit {track_commit} "
        "([track_sweep.md](track_sweep.md)). The f0 change is read as the change of the OTA's gm "
        "from 27 C, since f0 follows the common gm of the four OTAs at fixed capacitors. The "
        "filter's own figures with one code trimmed at 27 C are the track rows above.",
        "",
        "![f0 at one code against temperature](track_sweep.png)",
        "",
        "### Noise spectrum",
        "",
        "Input-referred current noise from `.noise` at each temperature's own trimmed code. The red "
        "bar is the limit, which holds at f0 only. " + curve_runs(noise_runs),
        "",
        "![Noise spectrum](noise_spectrum.png)",
        "",
        *curve_table(noise_runs, [("Corner", lambda run: readable(run["corner"])),
                                  ("Code", lambda run: run["code"]),
                                  ("f0 (MHz)", lambda run: number(run["f0_mhz"])),
                                  ("Noise at f0 (pA/rtHz)", lambda run: run["noise_f0_pa"])]),
        "",
        "### THD against the input amplitude",
        "",
    ]
    if thd_note is None:
        lines += ["THD against the input amplitude is not recorded yet. Like every record too long "
                  "for CI, it will come from the Verilog-A model. The results above give THD at "
                  "5 uA peak only.", ""]
    else:
        lines += [f"Recorded from the Verilog-A model. The run is named in [{thd_note}]({thd_note}).",
                  "", "![THD against the input amplitude](thd_amplitude.png)", ""]

    lines += ["### Layout", ""]
    for cell, picture in LAYOUT_PICTURES:
        commit, date = pictures[picture]
        lines += [f"The {cell} cell as drawn by `layout/{cell}.py`, in a picture made by "
                  f"`make doc/{picture}` and committed at {commit} on {date}.", "",
                  f"![{cell} layout]({picture})", ""]

    if records:
        lines += ["## Records", "",
                  "Records too long for CI are made by make targets outside it, and each document "
                  "names its commands. Those from the model stand on characterisations of the "
                  "extracted OTA in the same runs.", "", *records, ""]

    lines += ["## Open items", ""]
    if pending:
        lines += ["Every row of the pending list (`signoff/pending`) stands open, with its reason.",
                  "", "| Item | Reason |", "|---|---|"]
        lines += [f"| `{key}` | {reason.replace('|', '/')} |" for key, reason in pending]
    else:
        lines.append("The pending list is empty.")
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 2:
        print("usage: datasheet.py DOC_FOLDER", file=sys.stderr)
        return 2
    folder = Path(sys.argv[1])
    try:
        info, record = read_record(folder / SIGNOFF_RECORD)
        rows = spec_rows()
        corners = sign_off_corners()
        curves = read_curves(folder / CURVES_RECORD)
        sweep = trim_sweep_run(folder / "trim_sweep.md")
        track_sweep = record_run(folder / "track_sweep.md")
        pending = read_pending(ROOT / PENDING)
        pictures = {}
        for _, picture in LAYOUT_PICTURES:
            pictures[picture] = git_commit(folder / picture)
        thd_note = None
        if (folder / "thd_amplitude.png").is_file():
            thd_note = "thd_amplitude.md"
            if not (folder / thd_note).is_file():
                raise RecordError(f"{folder / 'thd_amplitude.png'} has no note {thd_note} naming its run")
        for name in ("ac_response.png", "noise_spectrum.png", "trim_sweep.png", "track_sweep.png"):
            if not (folder / name).is_file():
                raise RecordError(f"missing {folder / name}")
        text = document(info, record, rows, corners, curves, sweep, pending, pictures, thd_note,
                        goal_rows(), records_table(folder), track_sweep,
                        read_rc_record(folder / RC_RECORD))
    except RecordError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    block_diagram(folder / "block_diagram.png")
    (folder / "datasheet.md").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
