import pytest

from benches import one_code
from mintrio import bench, measure
from mintrio.fixture import fixture, mode_sources

LOG = """\
Circuit: Mintrio AC response at code 21
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""


def test_temperatures_are_read_from_the_log():
    assert bench.temperatures(LOG) == [27.0, 27.0]
    assert bench.temperatures(LOG.replace("27.000000 and", "-40.000000 and")) == [-40.0, -40.0]


def test_temperature_that_did_not_take_effect_fails():
    bench.temperature_check(LOG, 27, "ac")
    with pytest.raises(bench.BenchError):
        bench.temperature_check(LOG, 85, "ac")
    mixed = LOG + "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
    with pytest.raises(bench.BenchError):
        bench.temperature_check(mixed, 27, "ac")
    with pytest.raises(bench.BenchError):
        bench.temperature_check(mixed, 85, "ac")


def test_log_without_a_temperature_fails():
    with pytest.raises(bench.BenchError):
        bench.temperature_check("Circuit: Mintrio\n", 27, "ac")


def test_deck_overrides_the_temperature_after_the_header(tmp_path):
    setup = bench.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    lines = setup.deck("Title", "* body", "op", temp=-40).splitlines()
    assert lines.index(".temp -40") > lines.index(f".include {tmp_path / 'header.spice'}")
    assert ".temp" not in setup.deck("Title", "* body", "op")


def test_deck_takes_klu_unless_told_not_to(tmp_path):
    setup = bench.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    options = [line for line in setup.deck("Title", "* body", "op").splitlines() if line.startswith(".options")]
    assert options == [bench.OPTIONS + " klu"]
    plain = [line for line in setup.deck("Title", "* body", "op", klu=False).splitlines()
             if line.startswith(".options")]
    assert plain == [bench.OPTIONS]


TAILS = {
    "n.xdut.xfilter.x1.nsg13_hv_nmos": ("xg1_tail", "vbn", "vss", "vss"),
    "n.xdut.xfilter.x2.nsg13_hv_nmos": ("vss", "vbn", "xg1_tail", "vss"),
    "n.xdut.xfilter.x3.nsg13_hv_nmos": ("xg2_tail", "vbn", "vss", "vss"),
    "n.xdut.xfilter.x4.nsg13_hv_nmos": ("d1", "inp", "xg1_tail", "vss"),
}


def test_tail_fingers_are_grouped_by_their_node():
    groups = measure.tail_groups(TAILS, "vbn", "vss")
    assert sorted(groups) == ["xg1_tail", "xg2_tail"]
    assert len(groups["xg1_tail"]) == 2


def test_tail_currents_add_the_fingers():
    groups = measure.tail_groups(TAILS, "vbn", "vss")
    currents = {"n.xdut.xfilter.x1.nsg13_hv_nmos": 30e-6, "n.xdut.xfilter.x2.nsg13_hv_nmos": -30e-6,
                "n.xdut.xfilter.x3.nsg13_hv_nmos": 50e-6}
    tails = measure.tail_currents(groups, currents)
    assert tails["xg1_tail"] == pytest.approx(60e-6)
    assert tails["xg2_tail"] == pytest.approx(50e-6)


def test_tail_without_a_current_fails():
    groups = measure.tail_groups(TAILS, "vbn", "vss")
    with pytest.raises(measure.MeasureError):
        measure.tail_currents(groups, {"n.xdut.xfilter.x1.nsg13_hv_nmos": 30e-6})


def test_no_tail_or_a_tail_off_the_supply_fails():
    with pytest.raises(measure.MeasureError):
        measure.tail_groups(TAILS, "vbpc", "vss")
    floating = {"n.x5.nsg13_hv_nmos": ("a", "vbn", "b", "vss")}
    with pytest.raises(measure.MeasureError):
        measure.tail_groups(floating, "vbn", "vss")


class TailSetup:
    tail_devices = measure.tail_groups(TAILS, "vbn", "vss")


def op_table(currents):
    return {name: (0.5, 0.2, current) for name, current in currents.items()}


def test_least_tail_is_the_smaller_tail_in_either_order():
    low = op_table({"n.xdut.xfilter.x1.nsg13_hv_nmos": 20e-6, "n.xdut.xfilter.x2.nsg13_hv_nmos": 20e-6,
                    "n.xdut.xfilter.x3.nsg13_hv_nmos": 55e-6})
    assert bench.least_tail(TailSetup, low) == pytest.approx(40e-6)
    high = op_table({"n.xdut.xfilter.x1.nsg13_hv_nmos": 40e-6, "n.xdut.xfilter.x2.nsg13_hv_nmos": -40e-6,
                     "n.xdut.xfilter.x3.nsg13_hv_nmos": 55e-6})
    assert bench.least_tail(TailSetup, high) == pytest.approx(55e-6)


def test_least_tail_without_a_finger_current_fails():
    with pytest.raises(measure.MeasureError):
        bench.least_tail(TailSetup, op_table({"n.xdut.xfilter.x1.nsg13_hv_nmos": 20e-6}))


def test_mode_pins_are_driven_through_a_resistor():
    assert mode_sources() == ["Vtrack track_s 0 0", "Rtrack track_s track 1k",
                              "Vpd pd_s 0 0", "Rpd pd_s pd 1k"]
    assert mode_sources(track=1)[0] == "Vtrack track_s 0 {vdd}"
    with pytest.raises(ValueError):
        mode_sources(track=2)


def test_fixture_sets_the_track_pin():
    assert "Vtrack track_s 0 {vdd}" in fixture(21, track=1)
    assert "Vtrack track_s 0 0" in fixture(21)
    assert "trim5 track pd vdd vss mintrio" in fixture(21)


def test_corner_temperature_is_read(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert one_code.corner_temp() == -40
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(bench.BenchError):
        one_code.corner_temp()
    monkeypatch.delenv("SIGNOFF_TEMP")
    with pytest.raises(bench.BenchError):
        one_code.corner_temp()


def test_garbled_temperature_fails():
    with pytest.raises(bench.BenchError):
        bench.temperatures("Doing analysis at TEMP = hot and TNOM = 27.000000\n")


def test_run_names_carry_the_mode_and_temperature():
    assert bench.mode_suffix(0, None) == ""
    assert bench.mode_suffix(1, -40) == "_track_at_m40"
    assert bench.mode_suffix(0, 85) == "_at_85"
