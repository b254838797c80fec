import csv
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ambient_step  # noqa: E402
import model_records  # noqa: E402
import model_sweep  # noqa: E402
import thd_amplitude  # noqa: E402
from records import ROOT, RecordError, Run, load_limits  # noqa: E402

NETLIST = "the extracted ota, caparray and filter with the schematic bias and trimdac"
STAND = {"code": 7, "f0_mhz": 9.9452, "f0_model_mhz": 9.9619, "q": 3.2708, "q_model": 3.2685,
         "gm_fit_ms": 0.35583, "ilim_ua": 33.538, "knee": 0.1199, "transfer_fit_error_pct": 0.389}
SIGNOFF = ({"command": "signoff run signoff/mintrio.toml", "commit": "2c11ab7", "date": "2026-12-25"},
           {"tt": 0.349, "ss_cold": 0.318, "ss_hot": 0.180, "ff_cold": 0.752})


def run(bench, corner, figures):
    return Run(bench, corner, f"signoff sim benches/records.toml {bench} --corner {corner}", NETLIST,
               dict(STAND, **figures))


# THD AGAINST THE AMPLITUDE

def thd_run(corner, scale=1.0, amplitudes=(1, 2, 5, 10, 15, 20)):
    figures = {"points": len(amplitudes), "thd_linear_pct": 0.012, "g4_hd2_pct": 1e-8,
               "g4_hd3_pct": 1.0223, "transfer_span_mv": 250}
    for index, amplitude in enumerate(amplitudes):
        figures[f"amplitude_ua_{index}"] = amplitude
        figures[f"thd_pct_{index}"] = scale * 0.0274 * amplitude ** 2
        figures[f"peak_ua_{index}"] = 0.73 * amplitude
        figures[f"n3_swing_mv_{index}"] = 8.2 * amplitude
    return run("model_thd", corner, figures)


def test_thd_curves_are_read_in_order():
    table = thd_amplitude.curves([thd_run("tt")])["tt"]
    assert table["amplitude_ua"] == [1, 2, 5, 10, 15, 20]
    assert thd_amplitude.at_limit(table) == pytest.approx(0.685)


@pytest.mark.parametrize("amplitudes", [(1, 2, 10, 15), (2, 1, 5), (0, 5, 10)])
def test_thd_curve_without_its_5_ua_point_or_out_of_order_fails(amplitudes):
    with pytest.raises(RecordError):
        thd_amplitude.curves([thd_run("tt", amplitudes=amplitudes)])


def test_thd_curve_missing_a_point_or_a_figure_fails():
    broken = thd_run("tt")
    del broken.figures["thd_pct_3"]
    with pytest.raises(RecordError, match="thd_pct_3"):
        thd_amplitude.curves([broken])
    broken = thd_run("tt")
    del broken.figures["g4_hd3_pct"]
    with pytest.raises(RecordError, match="g4_hd3_pct"):
        thd_amplitude.curves([broken])


def test_thd_note_compares_with_the_transistors_and_names_the_extremes():
    runs = [thd_run(corner) for corner in model_records.CORNERS]
    text = thd_amplitude.document(runs, load_limits(), SIGNOFF, (1.022, "6d8445e"), "2026-12-26",
                                  "abc1234")
    assert "| ff_cold | 0.685 | 0.752 | 0.911 |" in text
    assert "gives HD3 of 1.02%, against 1.022% on the transistors" in text
    assert "the model gives below 0.001%" in text
    assert "swings by up to 164 mV" in text and "covers every run" in text
    assert "at most 1.8% of the model's THD there" in text
    assert "meets the limit at tt, ss_cold, ss_hot, ff_cold" in text
    assert "commit abc1234" in text and "`make thd-amplitude` on 2026-12-26" in text
    for corner in model_records.CORNERS:
        assert f"--corner {corner}` | 2026-12-26 | abc1234 |" in text

    # Unequal ratios in both orders
    even = (SIGNOFF[0], {corner: 0.685 for corner in model_records.CORNERS})
    runs = [thd_run("tt", 1.2), thd_run("ss_cold", 0.8), thd_run("ss_hot"), thd_run("ff_cold")]
    text = thd_amplitude.document(runs, load_limits(), even, (1.022, "6d8445e"), "d", "c")
    assert "0.8 (ss_cold) to 1.2 (tt) times" in text
    runs = [thd_run("tt", 0.8), thd_run("ss_cold", 1.2), thd_run("ss_hot"), thd_run("ff_cold")]
    text = thd_amplitude.document(runs, load_limits(), even, (1.022, "6d8445e"), "d", "c")
    assert "0.8 (tt) to 1.2 (ss_cold) times" in text


def test_thd_note_states_a_swing_beyond_the_fitted_sweep():
    runs = [thd_run(corner) for corner in model_records.CORNERS]
    runs[3].figures["n3_swing_mv_5"] = 310
    text = thd_amplitude.document(runs, load_limits(), SIGNOFF, (1.022, "6d8445e"), "d", "c")
    assert "swings by up to 310 mV" in text and "Beyond that the fitted transfer stays" in text


def test_thd_note_states_a_miss_and_a_failed_corner():
    runs = [thd_run("tt", 2.0), Run("model_thd", "ss_cold", "signoff sim ss_cold", error="ngspice failed"),
            thd_run("ss_hot"), thd_run("ff_cold")]
    text = thd_amplitude.document(runs, load_limits(), SIGNOFF, (1.022, "6d8445e"), "d", "c")
    assert "misses the limit at tt" in text
    assert "- ss_cold: ngspice failed" in text
    assert "| ss_cold | tt" not in text


def test_thd_plot_is_small(tmp_path):
    tables = thd_amplitude.curves([thd_run(corner) for corner in model_records.CORNERS])
    path = tmp_path / "thd.png"
    thd_amplitude.plot(tables, SIGNOFF[1], 1.0, path)
    assert path.read_bytes()[:4] == b"\x89PNG"
    assert path.stat().st_size < 100_000


def test_recorded_figures_are_read_and_a_garbled_note_fails(tmp_path):
    record = ROOT / thd_amplitude.SIGNOFF_RECORD
    info, values = thd_amplitude.transistor_thd(record)
    lines = [line for line in record.read_text().splitlines() if not line.startswith("#")]
    recorded = next(float(row["value"]) for row in csv.DictReader(lines)
                    if row["row"] == "thd" and row["where"] == "ff_cold")
    assert values["ff_cold"] == pytest.approx(recorded)
    assert 0.1 < values["ff_cold"] < 1.0
    assert re.fullmatch(r"[0-9a-f]{7,40}", info["commit"])
    value, commit = model_records.recorded_figure(ROOT / thd_amplitude.HD3_NOTE, thd_amplitude.HD3_WORDS)
    assert value == pytest.approx(1.022) and commit == "6d8445e"

    note = tmp_path / "ota_hd3.md"
    note.write_text((ROOT / thd_amplitude.HD3_NOTE).read_text().replace("| 1.022 |", "| 1.0.22 |"))
    with pytest.raises(RecordError):
        model_records.recorded_figure(note, thd_amplitude.HD3_WORDS)
    note.write_text((ROOT / thd_amplitude.HD3_NOTE).read_text().replace("commit 6d8445e", "commit"))
    with pytest.raises(RecordError):
        model_records.recorded_figure(note, thd_amplitude.HD3_WORDS)
    with pytest.raises(RecordError):
        model_records.recorded_figure(tmp_path / "missing.md", thd_amplitude.HD3_WORDS)


# AMBIENT STEP

def step_run(corner, disturbance=0.3, settled=1):
    return run("model_step", corner, {
        "step_ua": 10, "edge_ns": 10, "cycles_after": 100, "tone_before_ua": 3.65,
        "tone_after_ua": 3.49, "baseline_shift_ua": 0.0001, "disturbance_ua": disturbance,
        "disturbance_at_us": 0.075, "excursion_ua": 4.86, "settle_us": 0.27, "settled": settled})


def test_worst_step_is_picked_in_either_order_and_by_size():
    low, high = step_run("tt", 0.2), step_run("ff_cold", -0.4)
    assert ambient_step.worst([low, high]).corner == "ff_cold"
    assert ambient_step.worst([high, low]).corner == "ff_cold"
    with pytest.raises(RecordError):
        ambient_step.worst([])


def test_step_note_gives_settling_and_the_tone_change():
    runs = [step_run("tt"), step_run("ss_cold", settled=0), step_run("ss_hot"), step_run("ff_cold", 0.5)]
    text = ambient_step.document(runs, "2026-12-26", "abc1234", "ambient_step.png")
    assert "| ff_cold | 7 | 9.962 | 3.65 | 3.49 | 0.5 |" in text
    assert "| -0.39 | 0.27 |" in text
    assert "| -0.39 | not within 10 |" in text
    assert "did not settle within the run at ss_cold" in text
    assert "largest baseline peak is at ff_cold" in text


def test_step_note_with_a_garbled_settled_flag_or_a_missing_figure_fails():
    with pytest.raises(RecordError):
        ambient_step.document([step_run("tt", settled=0.5)], "d", "c", "x.png")
    broken = step_run("tt")
    del broken.figures["settle_us"]
    with pytest.raises(RecordError, match="settle_us"):
        ambient_step.document([broken], "d", "c", "x.png")


def test_waveform_is_read_and_a_garbled_one_fails(tmp_path):
    path = tmp_path / "waveform.csv"
    path.write_text("time_us,iout_ua,baseline_ua\n-0.5,1.2,0.0\n0,0.3,0.0\n0.1,-2.0,0.25\n")
    time, iout, baseline = ambient_step.read_waveform(path)
    assert time == [-0.5, 0.0, 0.1] and iout[2] == -2.0 and baseline[2] == 0.25
    ambient_step.plot(step_run("tt"), (time, iout, baseline), tmp_path / "step.png")
    assert (tmp_path / "step.png").stat().st_size < 100_000
    path.write_text("time_us,iout_ua,baseline_ua\n-0.5,1.2,x\n0,0.3,0.0\n")
    with pytest.raises(RecordError):
        ambient_step.read_waveform(path)
    path.write_text("time,iout\n-0.5,1.2\n0,0.3\n")
    with pytest.raises(RecordError):
        ambient_step.read_waveform(path)
    with pytest.raises(RecordError):
        ambient_step.read_waveform(tmp_path / "missing.csv")


# MODEL SWEEP

def sweep_run(corner, f0_scale=1.0, q_offset=0.0):
    figures = {"points": 64}
    for code in range(64):
        figures[f"code_{code}"] = code
        figures[f"f0_mhz_{code}"] = f0_scale * (6.2 + 0.155 * code)
        figures[f"q_{code}"] = 3.27 - 0.01 * code + q_offset
        figures[f"gm_ms_{code}"] = 0.25 + 0.004 * code
    return Run("model_sweep", corner, f"signoff sim model_sweep --corner {corner}", NETLIST, figures)


def test_recorded_transistor_sweep_is_read():
    tables, commit = model_sweep.read_transistor_sweep(ROOT / model_sweep.TRANSISTOR_SWEEP)
    assert commit == "6d8445e"
    assert sorted(tables) == ["ff_cold", "ss_hot", "tt"]
    assert tables["tt"]["f0_mhz"][20] == pytest.approx(9.995)
    assert tables["ff_cold"]["q"][7] == pytest.approx(3.27)
    assert len(tables["ss_hot"]["q"]) == 64


@pytest.mark.parametrize("old, new", [("| 40 | 13.02 |", "| 40 | 13.x2 |"), ("| 33 | 12.02 |", "| 34 | 12.02 |"),
                                      ("## Q\n", "## Quality\n")])
def test_garbled_transistor_sweep_fails(tmp_path, old, new):
    text = (ROOT / model_sweep.TRANSISTOR_SWEEP).read_text()
    assert old in text
    path = tmp_path / "trim_sweep.md"
    path.write_text(text.replace(old, new))
    with pytest.raises(RecordError):
        model_sweep.read_transistor_sweep(path)


def test_largest_differences_keep_their_sign_and_place():
    model = {"tt": model_sweep.curves(sweep_run("tt", 1.01)),
             "ff_cold": model_sweep.curves(sweep_run("ff_cold", 0.98, q_offset=0.05))}
    transistors = {corner: model_sweep.curves(sweep_run(corner)) for corner in ("tt", "ff_cold", "ss_hot")}
    (f0, f0_corner, _), (q, q_corner, _), shared = model_sweep.differences(model, transistors)
    assert f0 == pytest.approx(-2.0) and f0_corner == "ff_cold"
    assert q == pytest.approx(0.05) and q_corner == "ff_cold"
    assert shared == ["tt", "ff_cold"]
    model = {"tt": model_sweep.curves(sweep_run("tt", 0.97, q_offset=-0.08)),
             "ff_cold": model_sweep.curves(sweep_run("ff_cold", 1.01))}
    (f0, f0_corner, _), (q, q_corner, _), _ = model_sweep.differences(model, transistors)
    assert f0 == pytest.approx(-3.0) and f0_corner == "tt"
    assert q == pytest.approx(-0.08) and q_corner == "tt"
    with pytest.raises(RecordError):
        model_sweep.differences({"ss_cold": model["tt"]}, transistors)


def test_sweep_with_codes_out_of_order_or_missing_fails():
    broken = sweep_run("tt")
    broken.figures["code_5"] = 6
    with pytest.raises(RecordError):
        model_sweep.curves(broken)
    broken = sweep_run("tt")
    del broken.figures["q_63"]
    with pytest.raises(RecordError):
        model_sweep.curves(broken)


def test_sweep_note_states_the_largest_difference_and_the_corner_without_transistors():
    transistors = ({corner: model_sweep.curves(sweep_run(corner)) for corner in ("tt", "ss_hot", "ff_cold")},
                   "6d8445e")
    runs = [sweep_run("tt", 1.005), sweep_run("ss_cold"), sweep_run("ss_hot", 0.99, 0.02),
            sweep_run("ff_cold")]
    text = model_sweep.document(runs, transistors, [], load_limits(), "2026-12-26", "abc1234",
                                "model_sweep.png")
    assert "by at most 1% (the model lower, ss_hot, code" in text
    assert "Q by at most 0.02 (the model higher, ss_hot" in text
    assert "unchanged since that commit" in text
    assert "No transistor sweep was recorded at ss_cold" in text
    assert "lies outside" not in text
    text = model_sweep.document(runs, transistors, ["cells/ota.sch"], load_limits(), "d", "c", "x.png")
    assert "changed since that commit (cells/ota.sch)" in text


def test_sweep_note_names_the_codes_where_q_leaves_its_limits():
    runs = [sweep_run("tt"), sweep_run("ss_cold", q_offset=-0.5)]
    transistors = ({"tt": model_sweep.curves(sweep_run("tt"))}, "6d8445e")
    text = model_sweep.document(runs, transistors, [], load_limits(), "d", "c", "x.png")
    # Q of ss_cold runs from 2.77 down by 0.01 a code, so it passes 2.55 after code 22
    assert "At ss_cold, Q lies outside 2.55 to 3.45 at 41 codes (codes 23 to 63), reaching 2.14" in text
    assert "At tt" not in text


def test_sweep_plot_is_small(tmp_path):
    model = {corner: model_sweep.curves(sweep_run(corner)) for corner in model_records.CORNERS}
    path = tmp_path / "sweep.png"
    model_sweep.plot(model, {"tt": model["tt"]}, load_limits(), path)
    assert path.stat().st_size < 100_000
