import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import wake
from benches.settle import SettleError

ROOT = Path(__file__).resolve().parents[1]
TIME = np.linspace(0, 100e-6, 20001)       # 5 ns steps
RELEASE = 40.005e-6                         # pd falls from 40 us in 10 ns
VDD = 3.3


def clipped(start, span):
    return np.clip((TIME - start) / span, 0.0, 1.0)


def pd_pin():
    return VDD * clipped(0, 10e-6) * (1 - clipped(40e-6, 10e-9))


def table(mode, leak=0.4e-9, n1=-3.5e-3, vcm_end=7e-6, comes_up=True):
    """One device under test: power-down levels, then bias lines that ramp from the release."""
    up = (TIME > RELEASE) & comes_up
    edge = (TIME >= 39.95e-6) & (TIME < 40.01e-6)
    idd = np.where(TIME >= 10e-6, leak, 1e-9) + 100e-6 * edge
    if comes_up:
        idd = idd + 1e-3 * clipped(RELEASE, 4e-6)                   # settled from 3.96 us on
    rows = {
        "time": TIME,
        f"i(vdd{mode})": -idd,
        f"v(pd{mode})": pd_pin(),
        f"v(iin{mode})": np.where(up, 1.24 * clipped(RELEASE, vcm_end), n1),
    }
    finals = {"vbn": 0.95, "vbnc": 1.56, "vbpc": 1.87, "vbpair": 1.68, "vcm": 1.24, "vrnc": 1.36, "itail": 2.21}
    for line, final in finals.items():
        end = vcm_end if line == "vcm" else 1.5e-6
        rows[f"v(xdut{mode}.{line})"] = final * clipped(RELEASE, end) if comes_up else np.zeros_like(TIME)
    rows[f"@n.xdut{mode}.xbias.xms1.nsg13_hv_nmos[ids]"] = np.full_like(TIME, 1e-13)
    return rows


def tables(settings=None):
    """Both devices under test, with the settings of each mode given as {mode: {...}}."""
    settings = settings or {}
    return {mode: table(mode, **settings.get(mode, {})) for mode in wake.MODES}


def write_table(path, rows):
    names = list(rows)
    data = np.column_stack([rows[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) + " " for row in data]
    path.write_text("\n".join(lines) + "\n")


# RELEASE

def test_release_time_of_the_falling_edge():
    assert wake.release_time(TIME, pd_pin()) == pytest.approx(RELEASE, abs=1e-9)


def test_pin_that_never_falls_raises():
    with pytest.raises(SettleError, match="never falls"):
        wake.release_time(TIME, VDD * clipped(0, 10e-6))


def test_pin_asserted_again_raises():
    with pytest.raises(SettleError, match="asserted again"):
        wake.release_time(TIME, np.maximum(pd_pin(), VDD * clipped(80e-6, 10e-9)))


# FIGURES

def test_figures_of_one_mode():
    figures = wake.mode_figures(table(0), 0)
    assert figures["pd_idd_ua"] == pytest.approx(0.4e-3, rel=1e-6)
    assert figures["pd_n1_mv"] == pytest.approx(-3.5, rel=1e-9)
    assert figures["pd_wake_us"] == pytest.approx(0.99 * 7, abs=0.01)
    assert figures["bias_up"] == 1
    assert figures["idd_on_ua"] == pytest.approx(1000, rel=1e-3)


def test_leakage_is_a_time_average():
    rows = table(0)
    rows["i(vdd0)"] = np.where((TIME > 35e-6) & (TIME < 37.4e-6), -1.4e-9, rows["i(vdd0)"])
    # 1.4 nA over 2.4 of the 5 us, 0.4 nA over the rest
    assert wake.mode_figures(rows, 0)["pd_idd_ua"] == pytest.approx(0.88e-3, rel=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_both_modes(order):
    first, second = order
    figures = wake.summarise(tables({first: dict(leak=0.9e-9, n1=-2e-3, vcm_end=12e-6),
                                       second: dict(leak=0.3e-9, n1=-6e-3, vcm_end=5e-6)}))
    assert figures["pd_idd_ua"] == pytest.approx(0.9e-3, rel=1e-6)
    assert figures["pd_n1_mv"] == pytest.approx(-6.0, rel=1e-9)
    assert figures["pd_wake_us"] == pytest.approx(0.99 * 12, abs=0.01)
    assert figures[f"track{first}_pd_idd_ua"] == pytest.approx(0.9e-3, rel=1e-6)
    assert figures[f"track{second}_pd_wake_us"] == pytest.approx(0.99 * 5, abs=0.01)


@pytest.mark.parametrize("mode", wake.MODES)
def test_bias_that_stays_off_has_not_woken(mode):
    figures = wake.summarise(tables({mode: dict(comes_up=False)}))
    assert figures[f"track{mode}_bias_up"] == 0
    assert figures["pd_wake_us"] == pytest.approx((TIME[-1] - RELEASE) * 1e6, abs=0.01)


@pytest.mark.parametrize("flaw, message", [
    ("no supply", "expected"),
    ("no line", "expected"),
    ("no start-up", "start-up"),
    ("early release", "released within"),
    ("pd dips", "not held"),
    ("time backwards", "time axis"),
])
def test_unusable_table_raises(flaw, message):
    rows = table(1)
    if flaw == "no supply":
        del rows["i(vdd1)"]
    elif flaw == "no line":
        del rows["v(xdut1.vrnc)"]
    elif flaw == "no start-up":
        del rows["@n.xdut1.xbias.xms1.nsg13_hv_nmos[ids]"]
    elif flaw == "early release":
        shift = TIME >= 35e-6
        rows = {name: values[shift] for name, values in rows.items()}
    elif flaw == "pd dips":
        rows["v(pd1)"] = np.where((TIME > 37e-6) & (TIME < 38e-6), 0.7 * VDD, rows["v(pd1)"])
    else:
        rows["time"] = TIME[::-1].copy()
    with pytest.raises(SettleError, match=message):
        wake.mode_figures(rows, 1)


def test_columns_of_the_other_mode_do_not_count():
    with pytest.raises(SettleError, match="expected"):
        wake.mode_figures(table(0), 1)


# SCRIPT

def test_script_prints_the_rows(tmp_path):
    for mode, rows in tables({1: dict(leak=0.7e-9)}).items():
        write_table(tmp_path / f"pd_track{mode}.txt", rows)
    process = subprocess.run([sys.executable, "-m", "benches.wake"], cwd=ROOT, capture_output=True,
                             text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert process.returncode == 0, process.stderr
    printed = dict(line.split(" = ") for line in process.stdout.splitlines())
    assert list(printed)[:3] == ["pd_idd_ua", "pd_n1_mv", "pd_wake_us"]
    assert float(printed["pd_idd_ua"]) == pytest.approx(0.7e-3, rel=1e-4)
    assert float(printed["pd_wake_us"]) == pytest.approx(0.99 * 7, abs=0.01)


@pytest.mark.parametrize("flaw", ["missing", "garbled"])
def test_script_without_usable_input_fails(tmp_path, monkeypatch, capsys, flaw):
    write_table(tmp_path / "pd_track0.txt", table(0))
    if flaw == "garbled":
        write_table(tmp_path / "pd_track1.txt", table(1))
        path = tmp_path / "pd_track1.txt"
        lines = path.read_text().splitlines()
        lines[9] = lines[9].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert ("missing" if flaw == "missing" else "not a number") in captured.err
