import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from model_records import (CORNERS, MODEL, conditions, design_changed, failure_lines,  # noqa: E402
                           one_netlist, points, run_table, split)
from records import (ROOT, RecordError, load_limits, number, record_run, revision, save_chart,  # noqa: E402
                     simulate_all, today)
from trim_sweep import finish_axes  # noqa: E402

BENCH = "model_sweep"
CODES = 64
TRANSISTOR_SWEEP = "doc/trim_sweep.md"


def curves(run):
    """f0, Q and gm at every code of one run."""
    table = points(run, ("code", "f0_mhz", "q", "gm_ms"))
    if table["code"] != list(range(CODES)):
        raise RecordError(f"{BENCH} at {run.corner} does not cover codes 0 to {CODES - 1} in order")
    if min(table["f0_mhz"]) <= 0 or min(table["q"]) <= 0:
        raise RecordError(f"{BENCH} at {run.corner} has an f0 or a Q that is not positive")
    return table


def read_transistor_sweep(path):
    """f0 and Q at every code by corner, and the commit, from the recorded transistor sweep."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"missing {path}")
    text = path.read_text()
    _, commit = record_run(path)
    tables = {}
    for title, name in (("f0 (MHz)", "f0_mhz"), ("Q", "q")):
        section = re.search(rf"^## {re.escape(title)}\n\n(\|.*\|)\n\|[-|]+\|\n((?:\|.*\|\n?)+)",
                            text, re.MULTILINE)
        if not section:
            raise RecordError(f"{path} has no table under '## {title}'")
        header = [cell.strip() for cell in section.group(1).strip("|").split("|")]
        if header[0] != "Code" or len(header) < 2:
            raise RecordError(f"{path}: the {title} table does not begin with a code column")
        rows = section.group(2).strip().splitlines()
        if len(rows) != CODES:
            raise RecordError(f"{path}: the {title} table has {len(rows)} codes, not {CODES}")
        for index, row in enumerate(rows):
            cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
            if len(cells) != len(header) or cells[0] != str(index):
                raise RecordError(f"{path}: row '{row}' of the {title} table is garbled")
            for corner, cell in zip(header[1:], cells[1:]):
                try:
                    value = float(cell)
                except ValueError:
                    raise RecordError(f"{path}: '{cell}' is not a number") from None
                tables.setdefault(corner, {}).setdefault(name, []).append(value)
    return tables, commit


def differences(model, transistors):
    """Largest f0 difference (%) and Q difference of the model from the transistors, each with its
    corner and code, over the corners that both hold."""
    shared = [corner for corner in model if corner in transistors]
    if not shared:
        raise RecordError("the model and the transistor sweeps share no corner")
    f0 = max(((model[corner]["f0_mhz"][code] / transistors[corner]["f0_mhz"][code] - 1) * 100,
              corner, code) for corner in shared for code in range(CODES))
    f0_low = min(((model[corner]["f0_mhz"][code] / transistors[corner]["f0_mhz"][code] - 1) * 100,
                  corner, code) for corner in shared for code in range(CODES))
    q = max((model[corner]["q"][code] - transistors[corner]["q"][code], corner, code)
            for corner in shared for code in range(CODES))
    q_low = min((model[corner]["q"][code] - transistors[corner]["q"][code], corner, code)
                for corner in shared for code in range(CODES))
    return (max(f0, f0_low, key=lambda item: abs(item[0])),
            max(q, q_low, key=lambda item: abs(item[0])), shared)


def side(difference):
    return "the model higher" if difference > 0 else "the model lower"


def outside_q(corner, table, limits):
    """A sentence naming the codes at which the model's Q leaves the limits, or an empty string."""
    low, high = limits
    codes = [code for code, q in enumerate(table["q"]) if not low <= q <= high]
    if not codes:
        return ""
    span = f"code {codes[0]}" if len(codes) == 1 else f"codes {codes[0]} to {codes[-1]}"
    extreme = min(table["q"]) if table["q"][codes[0]] < low else max(table["q"])
    return (f"At {corner}, Q lies outside {low:g} to {high:g} at {len(codes)} codes ({span}), "
            f"reaching {number(extreme, 3)}. The Q rows hold at the trimmed code only.")


# PLOT

def plot(model, transistors, limits, path):
    chart, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    codes = range(CODES)
    for corner, table in model.items():
        line, = top.plot(codes, table["f0_mhz"], linewidth=1, label=f"{corner}, model")
        bottom.plot(codes, table["q"], linewidth=1, color=line.get_color())
        if corner in transistors:
            top.plot(codes[::3], transistors[corner]["f0_mhz"][::3], ".", color=line.get_color(),
                     markersize=4)
            bottom.plot(codes[::3], transistors[corner]["q"][::3], ".", color=line.get_color(),
                        markersize=4)
    top.plot([], [], ".", color="0.3", label="transistors, every third code")
    finish_axes(top, bottom, limits)
    chart.tight_layout()
    save_chart(chart, path, "f0 and Q against the trim code, from the OTA model",
               "scripts/model_sweep.py (make model-sweep)")


# NOTE

def document(every_run, transistor_sweep, changed, limits, date, commit, image):
    runs, failed = split(every_run)
    model = {run.corner: curves(run) for run in runs}
    transistors, sweep_commit = transistor_sweep
    netlist = one_netlist(runs, BENCH) if runs else "no netlist, since every run failed"
    lines = [
        "<!-- Generated by scripts/model_sweep.py (make model-sweep); do not edit. -->",
        "",
        "# f0 and Q of the model over the trim range",
        "",
        "The trim DAC sets every tail current, and so f0, from its 6-bit code. We computed f0 and Q "
        f"at all 64 codes at the four sign-off corners from the filter of four Verilog-A OTAs "
        f"(`{MODEL}`). At every code one extracted OTA is characterised with its own bias generator "
        "and trim DAC, from three short AC runs as the model bench does (gm and its poles, the "
        "admittance of each output and of the inputs), and the model filter with the extracted "
        "capacitor array, photodiode and load is swept from 1 to 100 MHz and fitted as the trim "
        "search fits the transistors. This takes 64 characterisations a corner instead of 64 "
        "transistor filters. The small-signal model alone sets f0 and Q, so no DC sweep is made.",
        "",
        f"The OTA runs are on {netlist}, from `make model-sweep` on {date} with the design and the "
        f"model at commit {commit}. The shaded bands of the plot are the f0 and Q limits.",
        "",
        *conditions([run.corner for run in every_run]),
        "",
    ]
    if model:
        (f0_gap, f0_corner, f0_code), (q_gap, q_corner, q_code), shared = differences(model,
                                                                                     transistors)
        missing = [corner for corner in model if corner not in transistors]
        design = ("The design files (cells, spice and layout) are unchanged since that commit."
                  if not changed else
                  f"The design files changed since that commit ({', '.join(changed)}), so the "
                  "comparison is between two designs.")
        lines += [
            f"![f0 and Q of the model against the trim code]({image})",
            "",
            "## Against the transistors",
            "",
            f"The transistor sweep (`make trim-sweep`, design at commit {sweep_commit}) covers "
            f"{', '.join(shared)}. {design} Over those corners and all 64 codes, the model's f0 "
            f"differs from the transistors' by at most {number(abs(f0_gap), 2)}% ({side(f0_gap)}, "
            f"{f0_corner}, code {f0_code}), and its Q by at most {number(abs(q_gap), 2)} "
            f"({side(q_gap)}, {q_corner}, code {q_code}). "
            "The transistor sweep is recorded to four digits in f0 and three in Q, which bounds "
            "how small a difference can show.",
            "",
        ]
        if missing:
            lines += [f"No transistor sweep was recorded at {', '.join(missing)}, so the model stands "
                      "alone there.", ""]
        lines += ["The table gives the model less the transistors, at the code where it is largest.",
                  "", "| Corner | f0 (%) | Q |", "|---|---|---|"]
        for corner in shared:
            f0_values = [(model[corner]["f0_mhz"][code] / transistors[corner]["f0_mhz"][code] - 1) * 100
                         for code in range(CODES)]
            q_values = [model[corner]["q"][code] - transistors[corner]["q"][code] for code in range(CODES)]
            lines.append(f"| {corner} | {number(max(f0_values, key=abs), 2)} | "
                         f"{number(max(q_values, key=abs), 2)} |")
        lines.append("")
        lines += [outside_q(corner, table, limits["q"]) for corner, table in model.items()
                  if outside_q(corner, table, limits["q"])]
        lines.append("")
        header = "| Code | " + " | ".join(model) + " |"
        rule = "|---|" + "---|" * len(model)
        for title, name, digits in (("f0 (MHz)", "f0_mhz", 4), ("Q", "q", 3),
                                    ("gm of one OTA (mS)", "gm_ms", 4)):
            lines += [f"## {title}", "", header, rule]
            for code in range(CODES):
                values = " | ".join(number(table[name][code], digits) for table in model.values())
                lines.append(f"| {code} | {values} |")
            lines.append("")
    lines += failure_lines(failed)
    lines += ["## Runs", "", *run_table(every_run, date, commit)]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: model_sweep.py OUTPUT.md OUTPUT.png", file=sys.stderr)
        return 2
    markdown, image = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        limits = load_limits()
        transistor_sweep = read_transistor_sweep(ROOT / TRANSISTOR_SWEEP)
        changed = design_changed(transistor_sweep[1])
        date = today()
        commit = revision()
        every_run = simulate_all([(BENCH, corner) for corner in CORNERS])
        text = document(every_run, transistor_sweep, changed, limits, date, commit, image.name)
        runs, failed = split(every_run)
        if runs:
            plot({run.corner: curves(run) for run in runs}, transistor_sweep[0], limits, image)
        else:
            image.unlink(missing_ok=True)
    except RecordError as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1
    markdown.write_text(text)
    for run in failed:
        print(f"model_sweep: {BENCH} at {run.corner}: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
