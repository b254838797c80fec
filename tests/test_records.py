import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
import ota_hd3  # noqa: E402
import trim_sweep  # noqa: E402
from records import RecordError, Run, figures_of, load_limits, netlist_of  # noqa: E402

OUTPUT = ("power ff_hot_3v0: idd21=-0.00097545, idd63=-0.0019853, power_mw=2.9263, "
          "power_top_mw=5.956\n"
          "Not a sign-off. Schematic of bias, trimdac; runs in build/x/spec\n")
FAILED = ("trim ss_hot_bcs: the command of bench trim exited with 1: BenchError: supply current "
          "0.474 mA: the bias did not come up; see build/x/command.log\n"
          "Not a sign-off. Schematic of ota, caparray, bias, trimdac; runs in build/x/spec\n")


# SIGNOFF SIM OUTPUT

def test_figures_are_read():
    assert figures_of(OUTPUT, "power", "ff_hot_3v0") == {
        "idd21": -0.00097545, "idd63": -0.0019853, "power_mw": 2.9263, "power_top_mw": 5.956}


def test_other_bench_or_corner_is_not_taken():
    with pytest.raises(RecordError):
        figures_of(OUTPUT, "power", "ff_hot")
    with pytest.raises(RecordError):
        figures_of(OUTPUT, "trim", "ff_hot_3v0")


def test_failed_bench_fails_with_its_reason():
    with pytest.raises(RecordError, match="bias did not come up"):
        figures_of(FAILED, "trim", "ss_hot_bcs")


def test_garbled_or_empty_output_fails():
    with pytest.raises(RecordError):
        figures_of(OUTPUT.replace("2.9263", "2.9x63"), "power", "ff_hot_3v0")
    with pytest.raises(RecordError):
        figures_of(OUTPUT.replace("power_mw=", "power_mw "), "power", "ff_hot_3v0")
    with pytest.raises(RecordError):
        figures_of("", "power", "ff_hot_3v0")


def bench_cells(folder, text):
    path = folder / "spec" / "power" / "ff_hot_3v0" / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


CELLS = ("* The cells of bench power\n* filter, extracted by Magic\n.subckt filter n1\n.ends\n"
         "* bias\n.subckt bias iref\n.ends\n")


def test_netlist_names_extracted_and_schematic_cells(tmp_path):
    bench_cells(tmp_path, CELLS)
    assert (netlist_of(OUTPUT, tmp_path, "power", "ff_hot_3v0")
            == "the extracted filter with the schematic bias and trimdac")
    bench_cells(tmp_path, CELLS.replace("* filter, extracted by Magic", "* filter"))
    assert netlist_of(OUTPUT, tmp_path, "power", "ff_hot_3v0") == "the schematic bias and trimdac"
    bench_cells(tmp_path, CELLS)
    only_layout = OUTPUT.replace("Schematic of bias, trimdac; runs", "Runs")
    assert netlist_of(only_layout, tmp_path, "power", "ff_hot_3v0") == "the extracted filter"


def test_netlist_that_is_not_named_fails(tmp_path):
    with pytest.raises(RecordError):
        netlist_of(OUTPUT, tmp_path, "power", "ff_hot_3v0")
    bench_cells(tmp_path, CELLS)
    with pytest.raises(RecordError):
        netlist_of(OUTPUT.splitlines()[0], tmp_path, "power", "ff_hot_3v0")
    bench_cells(tmp_path, "* bias\n")
    with pytest.raises(RecordError):
        netlist_of(OUTPUT.replace("Schematic of bias, trimdac; runs", "Runs"), tmp_path, "power",
                   "ff_hot_3v0")


# CROSSINGS

def crossing_runs(**changes):
    figures = {
        "trim": {"code": 30, "f0_untrimmed_mhz": 9.0, "f0_mhz": 10.0, "q": 3.0, "fit_error_db": 0.5,
                 "rejection_1mhz_db": 45.0, "sat_margin_mv": 120.0, "f0_iout_low_mhz": 10.0,
                 "f0_iout_high_mhz": 10.0, "q_iout_low": 3.0, "q_iout_high": 3.0,
                 "sat_margin_iout_low_mv": 100.0, "sat_margin_iout_high_mv": 90.0},
        "startup": {"settle_us": 12.0},
        "power": {"power_mw": 4.3, "power_top_mw": 8.7},
    }
    for name, value in changes.items():
        for bench in figures.values():
            if name in bench:
                bench[name] = value
    return {bench: Run(bench, "ss_hot_bcs", f"signoff sim {bench}", "the schematic", values)
            for bench, values in figures.items()}


def test_limits_come_from_the_specification():
    limits = load_limits()
    assert limits["f0"] == (9.7, 10.3)
    assert limits["sat_margin"] == (50, None)
    assert limits["trim_code"] == (4, 59)


def test_crossing_that_meets_every_limit_has_no_miss():
    lines, misses = crossings.crossing_table(crossing_runs(), load_limits())
    assert misses == []
    assert len(lines) == 2 + len(crossings.FIGURES)


@pytest.mark.parametrize("name, value", [
    ("f0_mhz", 9.52), ("f0_mhz", 10.4), ("q", 2.24), ("q", 3.5), ("fit_error_db", 1.2),
    ("rejection_1mhz_db", 20.0), ("sat_margin_mv", -290.0), ("code", 3), ("code", 60),
    ("settle_us", 25.0), ("power_mw", 9.5), ("sat_margin_iout_high_mv", 10.0),
])
def test_each_miss_is_stated(name, value):
    _, misses = crossings.crossing_table(crossing_runs(**{name: value}), load_limits())
    assert len(misses) == 1


def test_codes_at_the_window_edges_pass():
    limits = load_limits()
    for code in (4, 59):
        assert crossings.crossing_table(crossing_runs(code=code), limits)[1] == []


def test_failed_bench_is_stated():
    runs = crossing_runs()
    runs["startup"] = Run("startup", "ss_hot_bcs", "signoff sim startup", error="ngspice failed")
    lines, misses = crossings.crossing_table(runs, load_limits())
    assert any("not measured" in line and "settling" in line for line in lines)
    assert misses == ["the startup bench failed: ngspice failed"]


def test_missing_figure_fails():
    runs = crossing_runs()
    del runs["trim"].figures["q"]
    with pytest.raises(RecordError):
        crossings.crossing_table(runs, load_limits())


# TRIM SWEEP

def sweep_run(f0, q=3.0, fit=0.4):
    figures = {}
    for code, value in enumerate(f0):
        figures[f"f0_mhz_{code}"] = value
        figures[f"q_{code}"] = q
        figures[f"fit_error_db_{code}"] = fit
    return Run("sweep", "ss_hot", "signoff sim sweep", "schematic", figures)


RISING = [7.0 + 0.09 * code for code in range(64)]


def test_sweep_curves_are_read():
    table = trim_sweep.curves(sweep_run(RISING))
    assert table["f0_mhz"][33] == pytest.approx(9.97)
    assert len(table["q"]) == 64


def test_sweep_with_a_missing_code_or_a_failure_fails():
    run = sweep_run(RISING)
    del run.figures["q_40"]
    with pytest.raises(RecordError):
        trim_sweep.curves(run)
    with pytest.raises(RecordError):
        trim_sweep.curves(Run("sweep", "tt", "signoff sim sweep", error="ngspice failed"))


def test_sweep_summary_names_the_nearest_code():
    words = trim_sweep.summary("tt", trim_sweep.curves(sweep_run(RISING)), load_limits())
    assert "code 33 is nearest" in words
    assert "falls" not in words and "No code" not in words


def test_sweep_summary_states_a_falling_f0_and_a_miss():
    f0 = [8.0 + 0.03 * code for code in range(48)] + [9.41 - 0.05 * step for step in range(16)]
    words = trim_sweep.summary("ss_hot", trim_sweep.curves(sweep_run(f0, q=2.2)), load_limits())
    assert "peaks at 9.41 MHz at code 47" in words
    assert "No code brings f0 within" in words
    assert "Q at that code is outside" in words


def test_sweep_plot_is_small(tmp_path):
    tables = {corner: trim_sweep.curves(sweep_run(RISING)) for corner in trim_sweep.CORNERS}
    path = tmp_path / "sweep.png"
    trim_sweep.plot(tables, load_limits(), path)
    assert path.read_bytes()[:4] == b"\x89PNG"
    assert path.stat().st_size < 100_000


# OTA HD3

HD3_FIGURES = {"code": 7, "f0_mhz": 9.91, "tail_ua": 74.3, "side_ua": 37.2, "gm_over_id": 22.2,
               "gm_ms": 0.344, "hd2_pct": 0.08, "hd3_pct": 1.02}


def test_hd3_document_compares_with_the_review():
    run = Run("ota_hd3", "ff_cold", "signoff sim ota_hd3", "schematic", dict(HD3_FIGURES))
    text = ota_hd3.document(run, "2026-12-25", "58292c5")
    assert "| HD3 of the output current (%) | 1.02 |" in text
    assert "0.78 times that estimate" in text
    assert "misses that bound" in text


def test_hd3_document_with_a_missing_figure_or_a_failure_fails():
    figures = dict(HD3_FIGURES)
    del figures["hd3_pct"]
    with pytest.raises(RecordError):
        ota_hd3.document(Run("ota_hd3", "ff_cold", "c", "schematic", figures), "d", "c")
    with pytest.raises(RecordError):
        ota_hd3.document(Run("ota_hd3", "ff_cold", "c", error="ngspice failed"), "d", "c")


# SHORTENED LINES

LONG = "sweep tt: f0_mhz_0=4.8825, q_0=3.1649 and 2 more\n"


def write_log(folder, text):
    log = folder / "spec" / "sweep" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_shortened_line_is_read_from_the_log(tmp_path):
    write_log(tmp_path, "f0_mhz_0 = 4.88252\nq_0 = 3.16489\nf0_mhz_1 = 5.05891\nq_1 = 3.15591\n")
    figures = figures_of(LONG, "sweep", "tt", tmp_path)
    assert figures["f0_mhz_1"] == 5.05891
    assert len(figures) == 4


def test_shortened_line_without_its_log_fails(tmp_path):
    with pytest.raises(RecordError):
        figures_of(LONG, "sweep", "tt")
    with pytest.raises(RecordError):
        figures_of(LONG, "sweep", "tt", tmp_path)


def test_log_that_disagrees_with_the_line_fails(tmp_path):
    write_log(tmp_path, "f0_mhz_0 = 5.88252\nq_0 = 3.16489\nf0_mhz_1 = 5.05891\nq_1 = 3.15591\n")
    with pytest.raises(RecordError):
        figures_of(LONG, "sweep", "tt", tmp_path)


def test_log_with_missing_or_garbled_figures_fails(tmp_path):
    write_log(tmp_path, "f0_mhz_0 = 4.88252\nq_0 = 3.16489\nf0_mhz_1 = 5.05891\n")
    with pytest.raises(RecordError):
        figures_of(LONG, "sweep", "tt", tmp_path)
    (tmp_path / "spec" / "sweep" / "tt" / "command.log").write_text(
        "f0_mhz_0 = 4.88252\nq_0 = 3.16489\nf0_mhz_1 = 5.0x891\nq_1 = 3.15591\n")
    with pytest.raises(RecordError):
        figures_of(LONG, "sweep", "tt", tmp_path)


def test_crossings_document_states_netlists_and_misses():
    results = {}
    for corner in crossings.CROSSINGS:
        changes = {"f0_mhz": 9.52} if corner == "ss_hot_bcs" else {}
        for bench, run in crossing_runs(**changes).items():
            netlist = "the extracted filter" if bench == "trim" else "the schematic bias"
            results[bench, corner] = Run(bench, corner, f"signoff sim {bench} {corner}", netlist,
                                         run.figures)
    text, misses = crossings.document(results, load_limits(), "2026-12-25", "6d8445e")
    assert misses == 1
    assert "- ss_hot_bcs: f0 after trim (MHz) is 9.52, against 9.7 to 10.3." in text
    assert "The trim bench ran on the extracted filter." in text
    assert "The startup and power benches ran on the schematic bias." in text
    assert text.startswith("<!-- Generated by scripts/crossings.py")
