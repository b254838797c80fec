import csv
import io
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import rc_record  # noqa: E402
from records import RecordError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

TRIM = {"code": 19, "at_end": 0, "rising": 1, "f0_mhz": 9.9521, "q": 3.0012, "fit_error_db": 0.46,
        "f0_untrimmed_mhz": 10.301, "f0_error_untrimmed_pct": 3.01, "q_untrimmed": 2.9876,
        "sat_margin_mv": 131.2}
ONE_CODE = {"code": 19, "f0_trim_mhz": 9.9521, "f0_one_code_mhz": 9.9521, "track_code": 20,
            "track_f0_mhz": 10.038, "track_q": 3.0041, "track_tail_ua": 109.3}
VALUES = ("row,where,value,unit,netlist\n"
          "sat_margin,tt,131.2,mV,schematic\n"
          "trim_code,tt,19,,schematic\n"
          "f0,tt,9.9521,MHz,schematic\n"
          "q,tt,3.0012,,schematic\n"
          "track_f0,tt,10.038,MHz,schematic\n"
          "track_q,tt,3.0041,,schematic\n")


def line(bench, corner, figures, shown=3):
    items = [f"{name}={value:g}" for name, value in list(figures.items())[:shown]]
    return f"{bench} {corner}: {', '.join(items)} and {len(figures) - shown} more"


def run_folder(folder, corner="tt", trim=TRIM, one_code=ONE_CODE, values=VALUES):
    """A signoff sim out folder of both benches, and what signoff sim printed."""
    for bench, figures in (("trim", trim), ("one_code", one_code)):
        path = folder / "spec" / bench / corner / "command.log"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))
    if values is not None:
        (folder / "spec" / "values.csv").write_text(values)
    return "\n".join([line("trim", corner, trim), line("one_code", corner, one_code),
                      "row q, met on the schematic: 3.0012 (2.55 to 3.45) at tt",
                      f"Not a sign-off. Schematic of bias, trimdac; runs in {folder}/spec", ""])


# READING A RUN

def test_figures_of_both_benches_are_read(tmp_path):
    figures = rc_record.read_run(run_folder(tmp_path), tmp_path, "tt")
    assert figures["trim.code"] == 19
    assert figures["trim.f0_untrimmed_mhz"] == pytest.approx(10.301)
    assert figures["trim.q_untrimmed"] == pytest.approx(2.9876)
    assert figures["one_code.track_code"] == 20
    assert figures["one_code.track_f0_mhz"] == pytest.approx(10.038)
    assert figures["one_code.code"] == 19


def test_missing_values_file_fails(tmp_path):
    output = run_folder(tmp_path, values=None)
    with pytest.raises(RecordError, match="missing"):
        rc_record.read_run(output, tmp_path, "tt")


@pytest.mark.parametrize("old, new", [
    ("row,where,value", "row;where;value"),
    ("q,tt,3.0012", "q,tt,3.OO12"),
    ("track_f0,tt,10.038,MHz,schematic\n", "track_f0,tt\n"),
    ("q,tt,3.0012,,schematic\n", ""),
    ("q,tt,3.0012", "q,tt,2.0012"),
    ("trim_code,tt,19", "trim_code,ss_hot,19"),
])
def test_garbled_or_disagreeing_values_file_fails(tmp_path, old, new):
    assert old in VALUES
    output = run_folder(tmp_path, values=VALUES.replace(old, new))
    with pytest.raises(RecordError):
        rc_record.read_run(output, tmp_path, "tt")


def test_missing_figure_fails(tmp_path):
    trim = {name: value for name, value in TRIM.items() if name != "q_untrimmed"}
    output = run_folder(tmp_path, trim=trim)
    with pytest.raises(RecordError, match="q_untrimmed"):
        rc_record.read_run(output, tmp_path, "tt")


def test_other_corner_or_a_failed_bench_fails(tmp_path):
    output = run_folder(tmp_path)
    with pytest.raises(RecordError):
        rc_record.read_run(output, tmp_path, "ss_hot")
    failed = output.replace(line("one_code", "tt", ONE_CODE),
                            "one_code tt: the command of bench one_code exited with 1: BenchError: "
                            "no device has its gate on vbn; see x/command.log")
    with pytest.raises(RecordError, match="gate on vbn"):
        rc_record.read_run(failed, tmp_path, "tt")


# THE RECORD

def result(corner, parasitics, f0=10.30, q=3.00, error=""):
    figures = {"trim.code": 19, "trim.f0_mhz": 9.95, "trim.q": 3.0, "trim.f0_untrimmed_mhz": f0,
               "trim.q_untrimmed": q, "one_code.track_code": 20, "one_code.track_f0_mhz": 10.04,
               "one_code.track_q": 3.0}
    return rc_record.Result(corner, parasitics, f"signoff sim {parasitics} {corner}",
                            {} if error else figures, "" if error else "the extracted filter", error)


def rows(lines):
    return {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in text.strip("|").split("|")] for text in lines[2:] if text)}


def test_change_at_code_21_in_both_orders():
    table = rows(rc_record.corner_table(result("tt", "c"), result("tt", "rc", f0=10.10, q=2.10)))
    assert table["f0 at code 21 (MHz)"] == ["10.300", "10.100", "-1.94%"]
    assert table["Q at code 21"] == ["3.000", "2.100", "-30.00%"]
    assert table["trimmed code"] == ["19", "19", ""]

    table = rows(rc_record.corner_table(result("tt", "c", f0=10.10, q=2.10), result("tt", "rc")))
    assert table["f0 at code 21 (MHz)"][2] == "+1.98%"
    assert table["Q at code 21"][2] == "+42.86%"


def test_failed_run_is_written_with_its_reason():
    lines = rc_record.corner_table(result("ss_hot", "c"),
                                   result("ss_hot", "rc", error="BenchError: no device drives iout"))
    table = rows(lines[:2 + len(rc_record.FIGURES)])
    assert table["Q at code 21"] == ["3.000", "failed", ""]
    assert lines[-1] == "The run with resistance failed: BenchError: no device drives iout"


def test_missing_figure_in_the_table_fails():
    plain = result("tt", "c")
    del plain.figures["trim.q_untrimmed"]
    with pytest.raises(RecordError):
        rc_record.corner_table(plain, result("tt", "rc"))


def all_results(**failed):
    return [result(corner, parasitics, error=failed.get(f"{parasitics}_{corner}", ""))
            for corner in rc_record.CORNERS for parasitics in ("c", "rc")]


def test_document_has_every_corner_and_run():
    text = rc_record.document(all_results(rc_ff_cold="timestep too small"), "2026-12-26",
                              "063ffff", "clean")
    assert text.splitlines()[0] == f"<!-- {rc_record.GENERATED} -->"
    for corner in rc_record.CORNERS:
        assert f"## {corner}\n" in text
        assert f"`signoff sim rc {corner}`" in text
    assert "The run with resistance failed: timestep too small" in text
    assert "commit 063ffff." in text


def test_document_names_a_dirty_tree():
    text = rc_record.document(all_results(), "2026-12-26", "063ffff",
                              "uncommitted changes to benches/trim.py (run with --allow-dirty)")
    assert "benches/trim.py (run with --allow-dirty)" in text


def test_document_without_a_corner_fails():
    results = [run for run in all_results() if (run.corner, run.parasitics) != ("ss_cold", "rc")]
    with pytest.raises(RecordError, match="ss_cold"):
        rc_record.document(results, "2026-12-26", "063ffff", "clean")


def test_csv_record():
    text = rc_record.record_csv(all_results(c_tt="ngspice failed"), "2026-12-26", "063ffff", "clean")
    lines = text.splitlines()
    assert lines[0] == f"# {rc_record.GENERATED}"
    assert lines[1:4] == ["# date: 2026-12-26", "# commit: 063ffff", "# tree: clean"]
    table = list(csv.DictReader(io.StringIO("\n".join(lines[4:]))))
    assert [(row["corner"], row["parasitics"]) for row in table][:2] == [("tt", "c"), ("tt", "rc")]
    assert len(table) == 2 * len(rc_record.CORNERS)
    assert table[0]["error"] == "ngspice failed" and table[0]["q_code21"] == ""
    assert float(table[1]["f0_code21_mhz"]) == pytest.approx(10.30)
    assert float(table[1]["track_code"]) == pytest.approx(20)


# THE CONFIGURATION WITH RESISTANCE

def test_copy_puts_resistance_on_the_filter_alone():
    text = (ROOT / rc_record.CONFIG).read_text()
    copy = tomllib.loads(rc_record.rc_copy(text))
    original = tomllib.loads(text)
    cells = {cell["name"]: cell for cell in copy["cell"]}
    assert cells["filter"]["parasitics"] == "rc"
    assert all("parasitics" not in cell for name, cell in cells.items() if name != "filter")
    assert copy["include"] == original["include"] == "signoff/mintrio.limits.toml"
    assert copy["bench"] == original["bench"]


@pytest.mark.parametrize("filter_cell", [
    'name = "filter"\nparasitics = "c"\nlayout = "f.gds"\n',
    'parasitics = "c"\nname = "filter"  # drawn\nlayout = "f.gds"',
])
def test_copy_replaces_a_given_extraction(filter_cell):
    text = '[[cell]]\nname = "ota"\nparasitics = "c"\n\n[[cell]]\n' + filter_cell
    cells = tomllib.loads(rc_record.rc_copy(text))["cell"]
    assert cells == [{"name": "ota", "parasitics": "c"},
                     {"name": "filter", "parasitics": "rc", "layout": "f.gds"}]


@pytest.mark.parametrize("text", [
    '[[cell]]\nname = "ota"\n',
    '[[bench]]\nname = "filter"\n',
    '[[cell]]\nname = "filters"\n',
])
def test_copy_without_a_filter_cell_fails(text):
    with pytest.raises(RecordError, match="no filter cell"):
        rc_record.rc_copy(text)


# THE CHECKOUT

def fake_git(status):
    def git(*arguments):
        return {"rev-parse": "063ffff\n", "status": status}[arguments[0]]
    return git


def test_clean_tree_is_recorded(monkeypatch):
    monkeypatch.setattr(rc_record, "git", fake_git(""))
    assert rc_record.checkout(False) == ("063ffff", "clean")


def test_dirty_tree_needs_allow_dirty(monkeypatch):
    monkeypatch.setattr(rc_record, "git", fake_git(" M benches/trim.py\n?? scripts/new.py\n"))
    with pytest.raises(RecordError, match="uncommitted"):
        rc_record.checkout(False)
    commit, tree = rc_record.checkout(True)
    assert commit == "063ffff"
    assert tree == "uncommitted changes to benches/trim.py, scripts/new.py (run with --allow-dirty)"
