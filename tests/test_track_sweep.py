import sys
from pathlib import Path

import pytest

from benches import track_sweep as sweep_bench
from mintrio.bench import BenchError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import track_sweep  # noqa: E402
from records import RecordError, Run, load_limits  # noqa: E402

NETLIST = "the extracted ota with the schematic bias and trimdac"


# BENCH

def test_temperature_labels():
    assert sweep_bench.label(-40) == "m40"
    assert sweep_bench.label(27) == "27"
    assert track_sweep.label(-15) == "m15"


def test_fixture_sets_the_mode_and_holds_the_output():
    ota = ("inp", "inn", "out", "outx", "vdd", "vss", "vbn", "vbnc", "vbpc", "vbpair")
    text = sweep_bench.fixture(21, 1, ota)
    assert "Vtrack track_s 0 {vdd}" in text
    assert "Vpd pd_s 0 0" in text
    assert "Vtrim0 trim0_s 0 {vdd}" in text and "Vtrim1 trim1_s 0 0" in text
    assert "Iiref iref_g 0 1e-05" in text
    assert "Vinp inp cm DC 0 AC 1" in text and "Vout out cm DC 0" in text
    assert f"Xota {' '.join(ota)} ota" in text
    assert "Vtrack track_s 0 0" in sweep_bench.fixture(21, 0, ota)


def test_control_sets_every_temperature_in_order():
    text = sweep_bench.control("run", ["n.xota.x8.nsg13_hv_nmos"])
    temperatures = [line.split("=")[1] for line in text.splitlines() if line.startswith("set temp=")]
    assert temperatures == ["-40", "-15", "10", "27", "35", "60", "85", "-40"]
    assert text.count("ac lin 1 1e+07 1e+07") == 7
    assert "> run_m40.txt" in text and ">> run_85.txt" in text


def doing(temperatures):
    return "".join(f"Doing analysis at TEMP = {value:f} and TNOM = 27.000000\n"
                   for value in temperatures)


GOOD_LOG = doing([value for value in sweep_bench.TEMPERATURES for _ in range(2)] + [-40])


def test_log_at_every_temperature_passes():
    sweep_bench.check_temperatures(GOOD_LOG, "log")


@pytest.mark.parametrize("log", [
    "",
    GOOD_LOG.replace("TEMP = 85.000000", "TEMP = 27.000000"),
    GOOD_LOG + doing([27]),
    GOOD_LOG.replace("TEMP = 10.000000", "TEMP = 1O.000000", 1),
])
def test_log_at_another_temperature_or_garbled_fails(log):
    with pytest.raises(BenchError):
        sweep_bench.check_temperatures(log, "log")


def test_point_sums_the_tail_fingers():
    values = {"gm": 4.0e-4, "@a[ids]": 60e-6, "@b[ids]": 55e-6}
    assert sweep_bench.point(values, ["a", "b"], "x") == (pytest.approx(4.0e-4), pytest.approx(115e-6))
    with pytest.raises(BenchError):
        sweep_bench.point(values, ["a", "c"], "x")
    with pytest.raises(BenchError):
        sweep_bench.point({"@a[ids]": 60e-6}, ["a"], "x")
    with pytest.raises(BenchError, match="did not come up"):
        sweep_bench.point({"gm": 1e-9, "@a[ids]": 1e-9}, ["a"], "x")


def test_start_up_must_reach_the_operating_point():
    sweep_bench.started(100.5e-6, 100e-6, "x")
    for settled in (98e-6, 102e-6, 0.0):
        with pytest.raises(BenchError):
            sweep_bench.started(settled, 100e-6, "x")


def test_unknown_mode_is_refused():
    assert sweep_bench.main(["both"]) == 2
    assert sweep_bench.main([]) == 2


# RECORD

def figures(gm_27, change_per_degree, tail_27=115.0):
    """gm that moves linearly from its 27 C value, scaled with the code."""
    values = {}
    for code in track_sweep.CODES:
        for temperature in track_sweep.TEMPERATURES:
            scale = code / 21
            name = f"{code}_{track_sweep.label(temperature)}"
            values[f"gm_ms_{name}"] = gm_27 * scale * (1 + change_per_degree * (temperature - 27))
            values[f"tail_ua_{name}"] = tail_27 * scale
    return values


def runs(track_change=0.0, failed=()):
    every = []
    for process, corner in track_sweep.PROCESSES.items():
        for mode in track_sweep.MODES:
            bench = track_sweep.bench_of(mode)
            command = f"signoff sim benches/records.toml {bench} --corner {corner}"
            if (process, mode) in failed:
                every.append(Run(bench, corner, command, error="SimulationError: timestep too small"))
                continue
            change = -1.6e-3 if mode == "iref" else track_change
            every.append(Run(bench, corner, command, NETLIST, figures(0.4, change)))
    return every


def test_points_are_read():
    table = track_sweep.points(runs()[0])
    assert table[21][27] == (pytest.approx(0.4), pytest.approx(115.0))
    assert table[33][27][1] == pytest.approx(115.0 * 33 / 21)


def test_missing_point_or_failed_run_fails():
    run = runs()[0]
    del run.figures["tail_ua_9_m40"]
    with pytest.raises(RecordError, match="tail_ua_9_m40"):
        track_sweep.points(run)
    with pytest.raises(RecordError, match="timestep"):
        track_sweep.points(runs(failed=[("tt", "iref")])[0])
    run = runs()[1]
    run.figures["gm_ms_21_85"] = 0.0
    with pytest.raises(RecordError):
        track_sweep.points(run)


def test_drift_is_referred_to_27_c():
    drift = track_sweep.drift_pct({-40: 0.44, 27: 0.4, 85: 0.38})
    assert drift == pytest.approx({-40: 10.0, 27: 0.0, 85: -5.0}, rel=1e-9, abs=1e-12)
    with pytest.raises(RecordError):
        track_sweep.drift_pct({-40: 0.44, 85: 0.38})


def test_largest_drift_in_either_order():
    assert track_sweep.largest({-40: -2.0, 85: 1.5}) == (-40, -2.0)
    assert track_sweep.largest({-40: 1.5, 85: -2.0}) == (85, -2.0)
    with pytest.raises(RecordError):
        track_sweep.largest({})


def test_drift_is_printed_with_its_sign():
    assert track_sweep.percent(-0.001) == "+0.00"
    assert track_sweep.percent(-1.234) == "-1.23"
    assert track_sweep.percent(0.5) == "+0.50"


def test_tail_span_names_both_ends():
    tables, _ = track_sweep.read_runs(runs())
    tables["ff", "track"][33][85] = (0.5, 201.0)
    tables["ss", "track"][9][-40] = (0.3, 45.5)
    words = track_sweep.tail_span(tables, "track")
    assert words == ("In track mode the tails run from 45.5 uA (ss, code 9, -40 C) to 201 uA "
                     "(ff, code 33, 85 C).")
    assert "201" not in track_sweep.tail_span(tables, "iref")


def test_every_process_and_mode_must_have_a_run():
    with pytest.raises(RecordError, match="track_sweep_track at ff_cold"):
        track_sweep.read_runs(runs()[:-1])
    with pytest.raises(RecordError, match="twice"):
        track_sweep.read_runs(runs() + runs()[:1])


def document(every_run):
    return track_sweep.document(every_run, load_limits(), "2026-12-25", "abc1234", "sweep.png")


def test_note_gives_the_drift_and_the_run():
    text, tables, failed = document(runs(track_change=2e-5))
    assert failed == [] and len(tables) == 6
    assert text.startswith("<!-- Generated by scripts/track_sweep.py")
    # iref mode: -1.6e-3 per degree is +10.72% at -40 C and -9.28% at 85 C
    assert "| tt | 21 | +10.72 | -9.28 | -0.13 | +0.12 | -0.13 at -40 C |" in text
    assert "within the +/-1% goal at every process" in text
    assert "-3% to +3% of 10 MHz" in text
    assert "on 2026-12-25 with the design at commit abc1234" in text


def test_note_states_a_missed_goal():
    text, _, _ = document(runs(track_change=-3e-4))
    assert "largest drift is +2.01% (tt at -40 C)" in text
    assert "misses the +/-1% goal at tt, ss and ff" in text


def test_failed_run_is_written_and_marked():
    text, tables, failed = document(runs(failed=[("ss", "track")]))
    assert len(tables) == 5 and [key for key, _, _ in failed] == [("ss", "track")]
    assert "| ss | 21 | +10.72 | -9.28 | failed | failed | failed |" in text
    assert "- ss, track mode: track_sweep_track at ss_cold: SimulationError: timestep too small" in text
    assert "## ss, track mode" not in text


def test_record_writes_its_note_and_fails_when_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(track_sweep, "simulate_all", lambda jobs: runs(failed=[("ff", "iref")]))
    monkeypatch.setattr(track_sweep, "today", lambda: "2026-12-25")
    monkeypatch.setattr(track_sweep, "revision", lambda: "abc1234")
    note, image = tmp_path / "sweep.md", tmp_path / "sweep.png"
    monkeypatch.setattr(sys, "argv", ["track_sweep.py", str(note), str(image)])
    assert track_sweep.main() == 1
    assert "## Failed runs" in note.read_text()
    assert image.read_bytes()[:4] == b"\x89PNG"


def test_plot_is_small(tmp_path):
    tables, _ = track_sweep.read_runs(runs(track_change=2e-5))
    path = tmp_path / "sweep.png"
    track_sweep.plot(tables, track_sweep.f0_window(load_limits()), path)
    assert path.read_bytes()[:4] == b"\x89PNG"
    assert path.stat().st_size < 100_000
