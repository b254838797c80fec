import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

from records import (RecordError, corners, load_limits, number, revision, save_chart,  # noqa: E402
                     series, simulate_all, today)

# Process and the sign-off corner that gives its supply and passives
PROCESSES = {"tt": "tt", "ss": "ss_cold", "ff": "ff_cold"}
MODES = ("iref", "track")
CODES = (9, 21, 33)
TEMPERATURES = (-40, -15, 10, 27, 35, 60, 85)
REFERENCE = 27
PLOTTED_CODE = 21
TARGET_MHZ = 10.0
TRACK_GOAL_PCT = 1.0    # half of the 2% budget of one code, the rest is trim quantisation
GENERATOR = "scripts/track_sweep.py (make track-sweep)"


def bench_of(mode):
    return f"track_sweep_{mode}"


def label(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


# MEASURES

def points(run):
    """gm (mS) and tail current (uA) by code and temperature from one run's figures."""
    if run.error:
        raise RecordError(f"{run.bench} at {run.corner}: {run.error}")
    table = {}
    for code in CODES:
        for temperature in TEMPERATURES:
            names = [f"{figure}_{code}_{label(temperature)}" for figure in ("gm_ms", "tail_ua")]
            missing = [name for name in names if name not in run.figures]
            if missing:
                raise RecordError(f"{run.bench} at {run.corner} printed no {', '.join(missing)}")
            gm, tail = (run.figures[name] for name in names)
            if not (gm > 0 and tail > 0):
                raise RecordError(f"{run.bench} at {run.corner}: gm {gm:g} mS and tail {tail:g} uA "
                                  f"at code {code}, {temperature} C")
            table.setdefault(code, {})[temperature] = (gm, tail)
    return table


def drift_pct(gm):
    """gm(T)/gm(27 C) - 1 in % by temperature, from gm by temperature."""
    if REFERENCE not in gm:
        raise RecordError(f"no point at {REFERENCE} C to refer the drift to")
    reference = gm[REFERENCE]
    if not reference > 0:
        raise RecordError(f"gm at {REFERENCE} C is {reference:g}")
    return {temperature: (value / reference - 1) * 100 for temperature, value in gm.items()}


def largest(drift):
    """Temperature and value of the largest drift in magnitude."""
    if not drift:
        raise RecordError("no drift to judge")
    temperature = max(drift, key=lambda key: abs(drift[key]))
    return temperature, drift[temperature]


def read_runs(runs):
    """Tables of the runs that gave every point, by process and mode, and the runs that failed
    with their reasons. Every process and mode must have exactly one run."""
    process_of = {corner: process for process, corner in PROCESSES.items()}
    mode_of = {bench_of(mode): mode for mode in MODES}
    tables, failed, seen = {}, [], set()
    for run in runs:
        key = (process_of.get(run.corner), mode_of.get(run.bench))
        if None in key:
            raise RecordError(f"{run.bench} at {run.corner} is no run of this record")
        if key in seen:
            raise RecordError(f"{run.bench} at {run.corner} ran twice")
        seen.add(key)
        try:
            tables[key] = points(run)
        except RecordError as error:
            failed.append((key, run, str(error)))
    missing = [f"{bench_of(mode)} at {corner}" for process, corner in PROCESSES.items()
               for mode in MODES if (process, mode) not in seen]
    if missing:
        raise RecordError(f"no run of {series(missing)}")
    return tables, failed


def gm_of(table, code):
    return {temperature: values[0] for temperature, values in table[code].items()}


def f0_window(limits):
    """The f0 row's limits as changes from the target in %."""
    low, high = limits["f0"]
    return (low / TARGET_MHZ - 1) * 100, (high / TARGET_MHZ - 1) * 100


# PLOT

def plot(tables, window, path):
    chart, axes = pyplot.subplots(1, 2, figsize=(6, 3.5), sharey=True)
    handles = {}
    for axis, mode in zip(axes, MODES):
        handles["f0 row"] = axis.axhspan(*window, color="0.9", zorder=0)
        for index, process in enumerate(PROCESSES):
            if (process, mode) in tables:
                drift = drift_pct(gm_of(tables[process, mode], PLOTTED_CODE))
                handles[process], = axis.plot(
                    TEMPERATURES, [drift[temperature] for temperature in TEMPERATURES],
                    color=f"C{index}", marker="o", markersize=3, linewidth=1)
        axis.set_title(f"{mode} mode", fontsize="medium")
        axis.set_xlabel("temperature (C)")
        axis.set_xticks([-40, 0, 40, 85])
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel(f"f0 change at code {PLOTTED_CODE} (%)\ngm(T)/gm({REFERENCE} C) - 1",
                       fontsize="small")
    axes[0].legend(handles.values(), handles.keys(), loc="upper right", fontsize="small")
    chart.tight_layout()
    save_chart(chart, path, f"f0 change at code {PLOTTED_CODE} against temperature", GENERATOR)


# NOTE

def conditions(process):
    corner = corners()[PROCESSES[process]]
    passives = corner.get("res", "typ")
    if corner.get("cap", "typ") != passives:
        passives = f"res {passives}, cap {corner.get('cap', 'typ')}"
    return f"{corner['process']}, {corner['vdd']:.1f} V, passives {passives}"


def percent(value):
    # a drift that rounds to zero reads +0.00, never -0.00
    return f"{round(value, 2) + 0.0:+.2f}"


def drift_table(tables):
    ends = (TEMPERATURES[0], TEMPERATURES[-1])
    header = ["Process", "Code"]
    header += [f"{mode}, {temperature} C (%)" for mode in MODES for temperature in ends]
    header += ["track, largest (%)"]
    lines = ["| " + " | ".join(header) + " |", "|---|" + "---|" * (len(header) - 1)]
    for process in PROCESSES:
        for code in CODES:
            cells = [process, str(code)]
            for mode in MODES:
                if (process, mode) not in tables:
                    cells += ["failed"] * len(ends)
                    continue
                drift = drift_pct(gm_of(tables[process, mode], code))
                cells += [percent(drift[temperature]) for temperature in ends]
            if (process, "track") in tables:
                temperature, value = largest(drift_pct(gm_of(tables[process, "track"], code)))
                cells.append(f"{percent(value)} at {temperature} C")
            else:
                cells.append("failed")
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def tail_table(tables):
    shown = (TEMPERATURES[0], REFERENCE, TEMPERATURES[-1])
    header = ["Process", "Code"]
    header += [f"{mode}, {temperature} C (uA)" for mode in MODES for temperature in shown]
    lines = ["| " + " | ".join(header) + " |", "|---|" + "---|" * (len(header) - 1)]
    for process in PROCESSES:
        for code in CODES:
            cells = [process, str(code)]
            for mode in MODES:
                if (process, mode) not in tables:
                    cells += ["failed"] * len(shown)
                    continue
                cells += [number(tables[process, mode][code][temperature][1]) for temperature in shown]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def run_table(table):
    header = ["Temperature (C)"]
    header += [f"gm {code} (mS)" for code in CODES]
    header += [f"drift {code} (%)" for code in CODES]
    header += [f"tail {code} (uA)" for code in CODES]
    lines = ["| " + " | ".join(header) + " |", "|---|" + "---|" * (len(header) - 1)]
    drifts = {code: drift_pct(gm_of(table, code)) for code in CODES}
    for temperature in TEMPERATURES:
        cells = [f"{temperature}"]
        cells += [number(table[code][temperature][0]) for code in CODES]
        cells += [percent(drifts[code][temperature]) for code in CODES]
        cells += [number(table[code][temperature][1]) for code in CODES]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def tail_span(tables, mode):
    """Sentence on the least and the largest tail current of one mode over every point."""
    found = [(values[1], process, code, temperature)
             for (process, each), table in tables.items() if each == mode
             for code, row in table.items() for temperature, values in row.items()]
    if not found:
        return f"Every {mode}-mode run failed, so its tails were not measured."
    low, high = min(found), max(found)
    return (f"In {mode} mode the tails run from {number(low[0])} uA ({low[1]}, code {low[2]}, "
            f"{low[3]} C) to {number(high[0])} uA ({high[1]}, code {high[2]}, {high[3]} C).")


def verdict(tables):
    """Sentences on the track mode's drift at the plotted code against its goal."""
    found = []
    for process in PROCESSES:
        if (process, "track") in tables:
            drift = drift_pct(gm_of(tables[process, "track"], PLOTTED_CODE))
            temperature, value = largest(drift)
            found.append((abs(value), process, temperature, value))
    if not found:
        return "Every track-mode run failed, so the reference's drift was not measured."
    _, process, temperature, value = max(found)
    beyond = [entry[1] for entry in found if entry[0] > TRACK_GOAL_PCT]
    words = (f"In track mode at code {PLOTTED_CODE} the largest drift is {percent(value)}% "
             f"({process} at {temperature} C), ")
    if beyond:
        words += (f"so the reference misses the +/-{TRACK_GOAL_PCT:g}% goal at "
                  f"{series(beyond)}.")
    else:
        words += f"within the +/-{TRACK_GOAL_PCT:g}% goal at every process."
    return words


def document(runs, limits, date, commit, image):
    tables, failed = read_runs(runs)
    netlists = sorted({run.netlist for run in runs if run.netlist})
    if len(netlists) > 1:
        raise RecordError(f"the sweep ran on different netlists: {'; '.join(netlists)}")
    netlist = netlists[0] if netlists else "no netlist, since every run failed"
    low, high = f0_window(limits)
    lines = [
        f"<!-- Generated by {GENERATOR}; do not edit. -->",
        "",
        "# Track mode over temperature",
        "",
        "With track = 0 the tail currents follow the iref pin, so at one code gm falls with the "
        "mobility and with gm/Id as the temperature rises. With track = 1 the trim DAC's input "
        "current comes from the constant-gm reference inside bias, whose gm device is a quarter of "
        "one pair device at the pair's current density at code 21, against an rppd resistor with "
        "a series rhigh section. gm then follows the resistor, and the rhigh fraction sets the "
        "resistor's temperature coefficient.",
        "",
        "We swept one extracted OTA on its own bias generator and trim DAC in both modes at "
        f"codes {series(str(code) for code in CODES)}, from {TEMPERATURES[0]} to "
        f"{TEMPERATURES[-1]} C, at the three processes with the supplies and passives of their "
        "sign-off corners. Both inputs sit at vcm, out is held at vcm by a buffered copy of it, "
        "and outx is held at 1.65 V. gm is the current into the held out at 10 MHz per volt on "
        "the + input, and the tail current is the sum of the tail device's fingers at the "
        "operating point. The bench's PMOS mirror sources 10 uA into iref in both modes, and in "
        "track mode bias sinks it to vss. pd is at 0, and the power-down clamp's drain is on vss "
        "since no filter sits on it.",
        "",
        "Each run sets every temperature in its control block and checks in the log that every "
        f"analysis ran at the temperature set. A start-up from zero at {TEMPERATURES[0]} C must "
        "settle on the operating point's tail within 1%, since the constant-gm loop can also "
        "rest at zero current.",
        "",
        "f0 scales with the common gm of the four OTAs at fixed capacitors, so the f0 change at "
        f"one code is read here as gm(T)/gm({REFERENCE} C) - 1. The plot shows it at code "
        f"{PLOTTED_CODE}, with the window of the f0 row ({limits['f0'][0]:g} to "
        f"{limits['f0'][1]:g} MHz, {low:+.0f}% to {high:+.0f}% of {TARGET_MHZ:g} MHz) shaded. One "
        "code is budgeted at 2% over the temperature range for trim quantisation and drift "
        f"together, so the drift in track mode should stay within about +/-{TRACK_GOAL_PCT:g}%.",
        "",
        f"Figures are on {netlist}, from `make track-sweep` on {date} with the design at commit "
        f"{commit}.",
        "",
        "| Process | Conditions |",
        "|---|---|",
        *[f"| {process} | {conditions(process)} |" for process in PROCESSES],
        "",
        f"![f0 change at code {PLOTTED_CODE} against temperature]({image})",
        "",
        "## Drift",
        "",
        f"The change of gm from its value at {REFERENCE} C at both ends of the range, and the "
        "largest change in track mode at any temperature.",
        "",
        *drift_table(tables),
        "",
        verdict(tables),
        "",
        "## Tail current",
        "",
        *tail_table(tables),
        "",
        " ".join(tail_span(tables, mode) for mode in MODES),
        "",
    ]
    for process in PROCESSES:
        for mode in MODES:
            if (process, mode) in tables:
                lines += [f"## {process}, {mode} mode", "", *run_table(tables[process, mode]), ""]
    if failed:
        lines += ["## Failed runs", "",
                  *[f"- {process}, {mode} mode: {' '.join(reason.split())}"
                    for (process, mode), _, reason in failed], ""]
    lines += ["## Runs", "", *[f"- `{run.command}`" for run in runs]]
    return "\n".join(lines) + "\n", tables, failed


def main():
    if len(sys.argv) != 3:
        print("usage: track_sweep.py OUTPUT.md OUTPUT.png", file=sys.stderr)
        return 2
    markdown, image = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        limits = load_limits()
        date = today()
        commit = revision()
        runs = simulate_all([(bench_of(mode), corner) for corner in PROCESSES.values()
                             for mode in MODES])
        text, tables, failed = document(runs, limits, date, commit, image.name)
        if tables:
            plot(tables, f0_window(limits), image)
        else:
            image.unlink(missing_ok=True)
    except RecordError as error:
        print(f"track_sweep: {error}", file=sys.stderr)
        return 1
    markdown.write_text(text)
    for (process, mode), _, reason in failed:
        print(f"track_sweep: {process}, {mode} mode: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
