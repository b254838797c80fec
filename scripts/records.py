import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "benches/records.toml"
LIMIT_FILES = ("signoff/mintrio.limits.toml", "signoff/mintrio.toml")
PARALLEL = 2            # other work shares the machine
SOURCES = ("cells", "spice", "model", "mintrio", "benches", "signoff")


class RecordError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    bench: str
    corner: str
    command: str
    netlist: str = ""
    figures: dict = field(default_factory=dict)
    error: str = ""


# READING SIGNOFF SIM

def read_pairs(text, where):
    """name = value lines, or name=value items, into a dict."""
    figures = {}
    for item in text:
        name, equals, value = item.partition("=")
        try:
            if not equals or not name.strip():
                raise ValueError
            figures[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{where}: '{item.strip()}' is not a figure") from None
    return figures


def figures_of(output, bench, corner, folder=None):
    """Figures from the line 'BENCH CORNER: name=value, ...' that signoff sim prints.

    signoff sim shortens a long line to its first figures and 'and N more'. The whole list is
    then read from the command's log in FOLDER, and the figures shown must agree with it.
    """
    match = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.MULTILINE)
    if not match:
        raise RecordError(f"signoff sim printed no {bench} figures at {corner}")
    line = match.group(1).strip()
    more = re.search(r" and (\d+) more$", line)
    try:
        items = (line[:more.start()] if more else line).split(", ")
        shown = read_pairs(items, f"{bench} at {corner}")
    except RecordError:
        raise RecordError(f"{bench} at {corner}: {line}") from None
    if not more:
        return shown
    if folder is None:
        raise RecordError(f"{bench} at {corner} printed more figures than the line shows")

    log = run_folder(folder, bench, corner) / "command.log"
    if not log.is_file():
        raise RecordError(f"missing {log}")
    figures = read_pairs(log.read_text().splitlines(), str(log))
    if len(figures) != len(shown) + int(more.group(1)):
        raise RecordError(f"{log} holds {len(figures)} figures, not {len(shown) + int(more.group(1))}")
    for name, value in shown.items():
        if name not in figures or abs(figures[name] - value) > 1e-4 * abs(value):
            raise RecordError(f"{log} does not agree with the printed {name}={value:g}")
    return figures


def netlist_words(extracted, schematic):
    """'the extracted a and b with the schematic c', from lists of cell names."""
    parts = []
    if extracted:
        parts.append("the extracted " + series(extracted))
    if schematic:
        parts.append("the schematic " + series(schematic))
    return " with ".join(parts)


def netlist_of(output, folder, bench, corner):
    """Which cells ran extracted and which from the schematic, in words.

    signoff sim names the schematic cells ('Not a sign-off. Schematic of bias, trimdac; ...'), and
    the netlist that it hands the bench marks each extracted cell in a comment.
    """
    match = re.search(r"^Not a sign-off\.(?: Schematic of ([^;]+);)?", output, re.MULTILINE)
    if not match:
        raise RecordError("signoff sim did not say which netlist it simulated")
    schematic = match.group(1).split(", ") if match.group(1) else []
    cells = run_folder(folder, bench, corner) / "cells.spice"
    if not cells.is_file():
        raise RecordError(f"missing {cells}")
    extracted = re.findall(r"^\* (\w+), extracted by", cells.read_text(), re.MULTILINE)
    if not schematic and not extracted:
        raise RecordError(f"{cells} names no cell")
    return netlist_words(extracted, schematic)


def run_folder(folder, bench, corner):
    """Folder of one run; a corner with settings ('tt temp=85.0') has them joined by underscores."""
    return Path(folder) / "spec" / bench / re.sub(r"[ =]", "_", corner)


def series(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


# RUNNING

def out_folder(bench, corner, at=None):
    """Folder of signoff sim's output for one record run, from the project's root."""
    out = f"build/signoff/records.{bench}.{corner}"
    return out + "." + re.sub(r"\W", "_", at) if at else out


def simulate(bench, corner, at=None):
    """One bench at one corner; AT ('temp=85') is handed to --at, and the run is then named as
    signoff sim prints it ('tt temp=85.0')."""
    out = out_folder(bench, corner, at)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", out]
    if at:
        command += ["--at", at]
    process = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = process.stdout + process.stderr
    text = " ".join(command)
    if at:
        match = re.search(rf"^{re.escape(bench)} ({re.escape(corner)} [^:]+): ", output, re.MULTILINE)
        if not match:
            return Run(bench, f"{corner} {at}", text, error=f"signoff sim printed no {bench} figures "
                       f"at {corner} with {at}")
        corner = match.group(1)
    try:
        figures = figures_of(output, bench, corner, ROOT / out)
        netlist = netlist_of(output, ROOT / out, bench, corner)
        if process.returncode != 0:
            raise RecordError(f"signoff sim exited with {process.returncode}")
    except RecordError as error:
        return Run(bench, corner, text, error=str(error))
    return Run(bench, corner, text, netlist, figures)


def simulate_all(jobs):
    """Run (bench, corner) or (bench, corner, at) jobs, two at a time, in the order given."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        return list(pool.map(lambda job: simulate(*job), jobs))


def corners():
    """Corners of the records configuration by name."""
    with open(ROOT / CONFIG, "rb") as file:
        return {corner["name"]: corner for corner in tomllib.load(file)["corner"]}


def load_limits(root=ROOT):
    """min and max of every specification row by name."""
    limits = {}
    for name in LIMIT_FILES:
        with open(root / name, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                limits[row["name"]] = (row.get("min"), row.get("max"))
    return limits


def describe(corner):
    passives = corner.get("res", "typ")
    if corner.get("cap", "typ") != passives:
        passives = f"res {passives}, cap {corner.get('cap', 'typ')}"
    return f"{corner['process']}, {corner['vdd']:.1f} V, {corner['temp']} C, passives {passives}"


def today():
    process = subprocess.run(["date", "+%Y-%m-%d"], capture_output=True, text=True)
    if process.returncode != 0 or not process.stdout.strip():
        raise RecordError("date gave no date")
    return process.stdout.strip()


def revision():
    """Short commit of the checkout, with any changed file that the figures depend on."""
    process = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                             capture_output=True, text=True)
    if process.returncode != 0:
        raise RecordError("the project is not a git checkout")
    commit = process.stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                              *SOURCES], cwd=ROOT, capture_output=True, text=True).stdout
    names = [line[3:] for line in changed.splitlines() if line.strip()]
    return f"{commit} with local changes to {', '.join(names)}" if names else commit


def number(value, digits=4):
    return f"{value:.{digits}g}"


# NOTES AND CHARTS

RUN = re.compile(r"on (\d{4}-\d{2}-\d{2})(?:,| with [^.]*?| at)? commit ([0-9a-f]{7,40})")


def record_run(path):
    """Date and commit of the run that a record names, taken from its Runs section if it has one."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing {path}")
    text = path.read_text()
    runs = re.search(r"^## Runs?\s*$", text, re.MULTILINE)
    match = RUN.search(text[runs.start():]) if runs else None
    match = match or RUN.search(text)
    if not match:
        raise RecordError(f"{path} names no run with its date and commit")
    return match.groups()


def save_chart(chart, path, title, generator):
    """Write a small PNG that names its generator, and free the figure."""
    from matplotlib import pyplot
    chart.savefig(path, dpi=100, metadata={"Title": title, "Description": f"Generated by {generator}"})
    pyplot.close(chart)
