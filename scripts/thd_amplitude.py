import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

from model_records import (CORNERS, MODEL, conditions, failure_lines, needed, one_netlist, points,  # noqa: E402
                           recorded_figure, run_table, split, stand_table)
from record_signoff import read_record  # noqa: E402
from records import (RecordError, load_limits, number, revision, save_chart, simulate_all,  # noqa: E402
                     today)

ROOT = Path(__file__).resolve().parents[1]
LIMIT_AMPLITUDE_UA = 5
HD3_NOTE = "doc/ota_hd3.md"
HD3_WORDS = "HD3 of the output current (%)"
HD3_CORNER = "ff_cold"
SIGNOFF_RECORD = "doc/runs/signoff_mintrio.csv"
PLAIN = FuncFormatter(lambda value, _: f"{value:g}")
FIGURES = ("thd_linear_pct", "g4_hd2_pct", "g4_hd3_pct", "transfer_span_mv")


def curves(runs):
    """Amplitude, THD and output peak of every run that gave figures, by corner."""
    tables = {}
    for run in runs:
        needed(run, FIGURES)
        table = points(run, ("amplitude_ua", "thd_pct", "peak_ua", "n3_swing_mv"))
        amplitudes = table["amplitude_ua"]
        if amplitudes[0] <= 0 or any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
            raise RecordError(f"model_thd at {run.corner}: the amplitudes do not rise from above 0")
        if LIMIT_AMPLITUDE_UA not in amplitudes:
            raise RecordError(f"model_thd at {run.corner} has no point at {LIMIT_AMPLITUDE_UA} uA")
        tables[run.corner] = table
    return tables


def at_limit(table):
    return table["thd_pct"][table["amplitude_ua"].index(LIMIT_AMPLITUDE_UA)]


def transistor_thd(path):
    """THD at 5 uA peak on the transistors, by corner, from the recorded sign-off run."""
    info, rows = read_record(path)
    values = {row["where"]: row["value"] for row in rows if row["row"] == "thd"}
    if not values:
        raise RecordError(f"{path} holds no thd row")
    return info, values


def percent(value):
    return "below 0.001%" if abs(value) < 1e-3 else f"{number(value, 2)}%"


# PLOT

def plot(tables, transistors, limit, path):
    chart, axis = pyplot.subplots(figsize=(6.4, 4.4))
    for corner, table in tables.items():
        line, = axis.loglog(table["amplitude_ua"], table["thd_pct"], marker="o", markersize=3,
                            linewidth=1, label=f"{corner}, model")
        if corner in transistors:
            axis.plot(LIMIT_AMPLITUDE_UA, transistors[corner], "x", color=line.get_color(),
                      markersize=7)
    axis.plot([], [], "x", color="0.3", label="transistors at 5 uA (CI)")
    axis.plot([LIMIT_AMPLITUDE_UA / 1.15, LIMIT_AMPLITUDE_UA * 1.15], [limit, limit], color="red",
              linewidth=2)
    axis.annotate(f"limit {limit:g}% at {LIMIT_AMPLITUDE_UA} uA", (LIMIT_AMPLITUDE_UA * 1.15, limit),
                  xytext=(4, 2), textcoords="offset points", color="red", fontsize="small")
    axis.xaxis.set_major_formatter(PLAIN)
    axis.yaxis.set_major_formatter(PLAIN)
    axis.set_xlabel("input amplitude at f0 (uA peak)")
    axis.set_ylabel("THD of iout (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="upper left", fontsize="small")
    chart.tight_layout()
    save_chart(chart, path, "THD of iout against the input amplitude, from the OTA model",
               "scripts/thd_amplitude.py (make thd-amplitude)")


# NOTE

def comparison(tables, transistors, hd3_runs, hd3_transistors, signoff_info):
    """Lines that hold the model's large-signal part against the transistors."""
    hd3_value, hd3_commit = hd3_transistors
    lines = ["## Model against the transistors", ""]
    hd3_run = hd3_runs.get(HD3_CORNER)
    if hd3_run is None:
        lines += [f"The {HD3_CORNER} run failed, so g4's HD3 was not compared.", ""]
    else:
        model_hd3 = hd3_run.figures["g4_hd3_pct"]
        lines += [
            f"One model OTA wired as g4 in the fixture of the transistors' HD3 bench (41 mV peak at "
            f"10 MHz on the + input, code {int(hd3_run.figures['code'])} at {HD3_CORNER}) gives HD3 "
            f"of {number(model_hd3, 3)}%, against {number(hd3_value, 4)}% on the transistors "
            f"(`make ota-hd3`, design at commit {hd3_commit}), a ratio of "
            f"{model_hd3 / hd3_value:.3f}. The model's transfer is odd, so it leaves out the "
            f"transistors' HD2 (the model gives {percent(hd3_run.figures['g4_hd2_pct'])}).",
            "",
        ]
    lines += [
        f"The output THD at {LIMIT_AMPLITUDE_UA} uA peak is compared below with the thd row of "
        f"{signoff_info['command']} at commit {signoff_info['commit']} on {signoff_info['date']}, on "
        "the transistors.",
        "",
        "| Corner | THD, model (%) | THD, transistors (%) | Model / transistors |",
        "|---|---|---|---|",
    ]
    ratios = []
    for corner, table in tables.items():
        model_thd = at_limit(table)
        if corner not in transistors:
            lines.append(f"| {corner} | {number(model_thd, 3)} | not recorded | |")
            continue
        ratio = model_thd / transistors[corner]
        ratios.append((ratio, corner))
        lines.append(f"| {corner} | {number(model_thd, 3)} | {number(transistors[corner], 3)} | "
                     f"{number(ratio, 3)} |")
    lines.append("")
    if ratios:
        low, high = min(ratios), max(ratios)
        lines += [f"The model gives {number(low[0], 2)} ({low[1]}) to {number(high[0], 2)} "
                  f"({high[1]}) times the transistors' THD at {LIMIT_AMPLITUDE_UA} uA peak. Its "
                  "distortion comes only from the compression of the four transconductances, so "
                  "what the transistors add beyond it (the even order of the pair and the "
                  "mirrors, and the swing of the output branches) is missing from the model.", ""]
    return lines


def document(every_run, limits, signoff, hd3_transistors, date, commit):
    runs, failed = split(every_run)
    signoff_info, transistors = signoff
    limit = limits["thd"][1]
    tables = curves(runs)
    by_corner = {run.corner: run for run in runs}
    netlist = one_netlist(runs, "model_thd") if runs else "no netlist, since every run failed"
    amplitudes = next(iter(tables.values()))["amplitude_ua"] if tables else []
    lines = [
        "<!-- Generated by scripts/thd_amplitude.py (make thd-amplitude); do not edit. -->",
        "",
        "# THD against the input amplitude",
        "",
        f"We recorded the THD of iout for a tone at f0 from {number(amplitudes[0]) if amplitudes else 1} "
        f"to {number(amplitudes[-1]) if amplitudes else 20} uA peak from the filter of four Verilog-A "
        f"OTAs (`{MODEL}`), since a transistor run of every amplitude at every corner is too long "
        "for CI. The model's signal current is ilim tanh(u + knee u^3) with u = gm v / ilim. Its "
        "slope at the centre is the small-signal gm, so f0 and Q are those of the model bench.",
        "",
        "Each corner's run trims the extracted filter with the project's trim search, and "
        "characterises one extracted OTA with its own bias generator and trim DAC at the trimmed "
        "code: gm, poles and admittances from short AC runs, as the model bench does, and ilim and "
        "knee from a DC sweep of the differential input with out held at vcm. The "
        "fit holds gm at the sweep's slope at the centre. The model filter then runs 40 cycles of "
        "the tone at its own fitted f0, and THD is taken over the last 20 with harmonics 2 to 9, "
        "as the thd bench does on the transistors.",
        "",
        f"The specification limits THD to {limit:g}% at {LIMIT_AMPLITUDE_UA} uA peak, marked red in "
        "the plot. The other amplitudes are recorded for the datasheet and have no limit.",
        "",
        f"The OTA runs are on {netlist}, from `make thd-amplitude` on {date} with the design and the "
        f"model at commit {commit}.",
        "",
        *conditions([run.corner for run in every_run]),
        "",
        "![THD against the input amplitude](thd_amplitude.png)",
        "",
    ]
    if tables:
        header = "| Amplitude (uA peak) | " + " | ".join(tables) + " |"
        rule = "|---|" + "---|" * len(tables)
        for title, name, digits in (("THD (%)", "thd_pct", 3), ("Output amplitude (uA peak)", "peak_ua", 4),
                                    ("Swing of n3 about vcm (mV peak)", "n3_swing_mv", 3)):
            lines += [f"## {title}", "", header, rule]
            for index, amplitude in enumerate(amplitudes):
                values = " | ".join(number(table[name][index], digits) for table in tables.values())
                lines.append(f"| {number(amplitude)} | {values} |")
            lines.append("")
        widest = max(max(table["n3_swing_mv"]) for table in tables.values())
        span = min(run.figures["transfer_span_mv"] for run in runs)
        lines += [f"n3, the input of g4, swings by up to {number(widest, 3)} mV. The transfer was "
                  f"fitted over +/-{number(span)} mV"
                  + (", which covers every run." if widest <= span else
                     ". Beyond that the fitted transfer stays at its limit, as the pair does once it "
                     "is steered fully to one side."), ""]
        misses = [corner for corner, table in tables.items() if at_limit(table) > limit]
        lines += [("The model filter meets the limit at " + ", ".join(tables) + "." if not misses else
                   "The model filter misses the limit at " + ", ".join(misses) + "."), ""]
        floors = ", ".join(f"{number(run.figures['thd_linear_pct'], 2)}% at {run.corner}" for run in runs)
        share = max(run.figures["thd_linear_pct"] / at_limit(tables[run.corner]) for run in runs)
        lines += [f"With the compression removed (ilim of 1 A), the same runs give THD of {floors} at "
                  f"{LIMIT_AMPLITUDE_UA} uA peak. This part does not come from the OTAs' transfer, "
                  "since the bias, the trim DAC and the load stay transistors, and it is at most "
                  f"{number(share * 100, 2)}% of the model's THD there.", ""]
        lines += comparison(tables, transistors, by_corner, hd3_transistors, signoff_info)
        lines += ["## Transistor runs", "",
                  "Each record stands on these runs of the extracted OTA, made in the same record run. "
                  "The transfer fit error is the largest difference between the fitted and the "
                  "simulated current over the sweep.", "",
                  *stand_table(runs), ""]
    lines += failure_lines(failed)
    lines += ["## Runs", "", *run_table(every_run, date, commit)]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: thd_amplitude.py OUTPUT.md OUTPUT.png", file=sys.stderr)
        return 2
    markdown, image = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        limits = load_limits()
        signoff = transistor_thd(ROOT / SIGNOFF_RECORD)
        hd3_transistors = recorded_figure(ROOT / HD3_NOTE, HD3_WORDS)
        date = today()
        commit = revision()
        every_run = simulate_all([("model_thd", corner) for corner in CORNERS])
        text = document(every_run, limits, signoff, hd3_transistors, date, commit)
        runs, failed = split(every_run)
        if runs:
            plot(curves(runs), signoff[1], limits["thd"][1], image)
        else:
            image.unlink(missing_ok=True)
    except RecordError as error:
        print(f"thd_amplitude: {error}", file=sys.stderr)
        return 1
    markdown.write_text(text)
    for run in failed:
        print(f"thd_amplitude: model_thd at {run.corner}: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
