import re
import subprocess
from pathlib import Path

from records import ROOT, RecordError, corners, describe, number

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
MODEL = "model/ota.va"

# Figures of the transistor run that every model record stands on: figure, heading, digits
STAND = (
    ("code", "Code", 2),
    ("f0_mhz", "f0, transistors (MHz)", 5),
    ("f0_model_mhz", "f0, model (MHz)", 5),
    ("q", "Q, transistors", 4),
    ("q_model", "Q, model", 4),
    ("gm_fit_ms", "gm (mS)", 4),
    ("ilim_ua", "ilim (uA)", 4),
    ("knee", "knee", 3),
    ("transfer_fit_error_pct", "transfer fit error (% of ilim)", 2),
)


def points(run, names):
    """Numbered figures NAME_0, NAME_1, ... of one run as lists, one for each name."""
    count = run.figures.get("points", 0)
    if count < 1 or count != int(count):
        raise RecordError(f"{run.bench} at {run.corner} printed no point count")
    table = {}
    for name in names:
        try:
            table[name] = [run.figures[f"{name}_{index}"] for index in range(int(count))]
        except KeyError as missing:
            raise RecordError(f"{run.bench} at {run.corner} printed no {missing.args[0]}") from None
        if f"{name}_{int(count)}" in run.figures:
            raise RecordError(f"{run.bench} at {run.corner} printed more than {int(count)} points")
    return table


def needed(run, names):
    missing = [name for name in names if name not in run.figures]
    if missing:
        raise RecordError(f"{run.bench} at {run.corner} printed no {', '.join(missing)}")


def split(runs):
    """Runs that gave figures, and those that failed."""
    return [run for run in runs if not run.error], [run for run in runs if run.error]


def one_netlist(runs, what):
    netlists = sorted({run.netlist for run in runs})
    if len(netlists) != 1:
        raise RecordError(f"{what} ran on different netlists: {'; '.join(netlists) or 'none'}")
    return netlists[0]


def conditions(names):
    known = corners()
    return ["| Corner | Conditions |", "|---|---|",
            *[f"| {name} | {describe(known[name])} |" for name in names]]


def stand_table(runs):
    """The transistor run under each corner's record: trimmed code, OTA parameters, model fit."""
    lines = ["| Corner | " + " | ".join(heading for _, heading, _ in STAND) + " |",
             "|---|" + "---|" * len(STAND)]
    for run in runs:
        needed(run, [name for name, _, _ in STAND])
        values = " | ".join(number(run.figures[name], digits) for name, _, digits in STAND)
        lines.append(f"| {run.corner} | {values} |")
    return lines


def failure_lines(failed):
    if not failed:
        return []
    return ["## Failed runs", "",
            *[f"- {run.corner}: {' '.join(run.error.split())}" for run in failed], ""]


def run_table(runs, date, commit):
    return ["| Corner | Command | Date | Commit |", "|---|---|---|---|",
            *[f"| {run.corner} | `{run.command}` | {date} | {commit} |" for run in runs]]


def design_changed(since, root=ROOT):
    """Design files (cells, spice, layout) that differ between commit SINCE and the checkout."""
    process = subprocess.run(["git", "diff", "--name-only", since, "--", "cells", "spice", "layout"],
                             cwd=root, capture_output=True, text=True)
    if process.returncode != 0:
        raise RecordError(f"git cannot compare the design with commit {since}")
    return process.stdout.split()


def recorded_figure(path, words):
    """Value and commit of one row of a generated note's figure table, found by its words."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing {path}")
    text = path.read_text()
    match = re.search(rf"^\| {re.escape(words)} \| ([-+0-9.eE]+) \|$", text, re.MULTILINE)
    commit = re.search(r"with the design at commit ([0-9a-f]{7,40})", text)
    if not match or not commit:
        raise RecordError(f"{path} does not give '{words}' with its commit")
    try:
        return float(match.group(1)), commit.group(1)
    except ValueError:
        raise RecordError(f"{path}: '{match.group(1)}' is not a number") from None
