import re
import shutil
from types import SimpleNamespace

import pytest

from benches import model
from mintrio import bench
from mintrio.fixture import Tone
from mintrio.ota_fit import CompressionFit
from mintrio.spice import SimulationError

PORTS = ["inp", "inn", "out", "outx", "vdd", "vss", "vbn", "vbnc", "vbpc", "vbpair"]

PARAMETERS = model.OtaParameters(gm=0.39e-3, fp1=450e6, fp2=520e6, gout=80e-9, goutx=63e-9,
                                 cout=15e-15, coutx=12e-15, cid=46e-15, cic=35e-15,
                                 vout0=1.2367, voutx0=1.65)


# OTA FIXTURE

def test_ota_ports_come_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ota inn inp out outx vdd vss vbn vbnc vbpc vbpair\n.ends\n")
    assert model.ota_ports(path) == ["inn", "inp", "out", "outx", "vdd", "vss", "vbn", "vbnc", "vbpc", "vbpair"]
    path.write_text(".subckt ota inp inn out vdd vss vbn vbnc vbpc vbpair\n.ends\n")
    with pytest.raises(bench.BenchError, match="ports"):
        model.ota_ports(path)
    path.write_text(".subckt ota inp inn out outx vdd vss vbn vbnc vbpc\n.ends\n")
    with pytest.raises(bench.BenchError, match="ports"):
        model.ota_ports(path)
    path.write_text(".subckt caparray c1 c2 c3 vss\n.ends\n")
    with pytest.raises(bench.BenchError, match="no ota"):
        model.ota_ports(path)


@pytest.mark.parametrize("drive, source", [("inp", "Vinp"), ("out", "Vout"), ("outx", "Voutx")])
def test_only_the_named_source_carries_the_signal(drive, source):
    text = model.ota_fixture(20, PORTS, drive)
    driven = [line.split()[0] for line in text.splitlines() if line.endswith(" AC 1")]
    assert driven == [source]
    assert "Xota inp inn out outx vdd vss vbn vbnc vbpc vbpair ota" in text
    assert "Voutx outx 0 DC 1.65" in text
    assert "Vout out cm DC 0" in text and "Ecm cm 0 vcm 0 1" in text


def test_unknown_drive_fails():
    with pytest.raises(ValueError):
        model.ota_fixture(20, PORTS, "inn")


def test_transfer_sweeps_the_plus_input_with_no_ac_source():
    text = model.ota_fixture(7, PORTS)
    assert not [line for line in text.splitlines() if " AC " in line]
    control = model.transfer_control("ota_dc_7")
    assert "dc vinp -0.25 0.25 0.0025" in control
    assert "write ota_dc_7.raw i(vout)" in control


def test_vcm_is_read_and_a_missing_or_garbled_print_fails(tmp_path):
    path = tmp_path / "ota.op"
    path.write_text("v(vcm) = 1.236674e+00\n")
    assert model.vcm_of(path) == pytest.approx(1.236674)
    path.write_text("v(out) = 1.2\n")
    with pytest.raises(bench.BenchError):
        model.vcm_of(path)
    path.write_text("v(vcm) = 1.2x\n")
    with pytest.raises(SimulationError):
        model.vcm_of(path)
    with pytest.raises(SimulationError):
        model.vcm_of(tmp_path / "missing.op")


@pytest.mark.parametrize("name, value", [("gout", -1e-9), ("goutx", 0.0), ("cid", -1e-15),
                                         ("cic", float("nan")), ("ilim", 0.0), ("knee", -0.1)])
def test_negative_or_garbled_parameter_fails(name, value):
    model.check(PARAMETERS)
    values = dict(PARAMETERS.__dict__, **{name: value})
    with pytest.raises(bench.BenchError, match=name):
        model.check(model.OtaParameters(**values))


# MODEL FILTER

def test_card_names_every_parameter():
    card = PARAMETERS.card("ota_card")
    assert card.startswith(".model ota_card ota_va ")
    values = dict(item.split("=") for item in card.split()[3:])
    assert float(values["gm"]) == pytest.approx(0.39e-3)
    assert float(values["fp2"]) == pytest.approx(520e6)
    assert float(values["cid"]) == pytest.approx(46e-15)
    assert float(values["ilim"]) == 1.0 and float(values["knee"]) == 0.0
    assert len(values) == 13
    card = model.OtaParameters(**dict(PARAMETERS.__dict__, ilim=33.5e-6, knee=0.12)).card("c")
    assert "ilim=3.35e-05 knee=0.12" in card


def test_filter_of_model_otas_is_wired_as_the_filter():
    text = model.model_levels(PARAMETERS, PORTS)
    source = (bench.ROOT / "spice" / "filter.spice").read_text()
    wired = re.findall(r"(?m)^(X\S+ .*) ota$", source)
    assert len(wired) == 4
    for line in wired:
        assert f"{line} ota_model" in text
    assert ".subckt filter_model n1 iout vcm vdd vss vbn vbnc vbpc vbpair" in text
    assert re.search(r"(?m)^Xfilter .* filter_model$", text)
    assert ".subckt mintrio_model " in text
    assert "Nota inp inn out outx vss ota_card" in text
    assert not re.search(r"(?m) ota$", text)


def test_filter_with_an_ota_missing_fails(tmp_path, monkeypatch):
    shutil.copytree(bench.ROOT / "spice", tmp_path / "spice")
    path = tmp_path / "spice" / "filter.spice"
    path.write_text(re.sub(r"(?m)^Xg4 .*\n", "", path.read_text()))
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="found 3 ota"):
        model.model_levels(PARAMETERS, PORTS)


def test_fixture_drives_the_model_top_level():
    text = model.model_fixture(20)
    assert re.search(r"(?m)^Xdut .* mintrio_model$", text)
    assert "Ipd iin 0 DC 0 AC 1" in text
    assert "Cpd iin 0 2e-12" in text
    text = model.model_fixture(20, ac=0.0, tone=Tone(5e-6, 9.96e6))
    assert "Ipd iin 0 DC 0 AC 0 SIN(0 5e-06 9960000 0)" in text


def test_figures_add_the_compression_only_when_it_was_fitted():
    trim = SimpleNamespace(code=7, result=SimpleNamespace(fit=SimpleNamespace(f0=9.9452e6, q=3.27)))
    fit = SimpleNamespace(f0=9.9619e6, q=3.268)
    ota = model.Characterisation(PARAMETERS, complex(0.39e-3, -0.016e-3), 0.02)
    figures = model.figures(trim, ota, fit)
    assert figures["f0_error_pct"] == pytest.approx(0.1679, rel=1e-3)
    assert figures["rout_mohm"] == pytest.approx(12.5, rel=1e-9)
    assert "ilim_ua" not in figures
    compressed = model.OtaParameters(**dict(PARAMETERS.__dict__, ilim=33.5e-6, knee=0.12))
    transfer = CompressionFit(0.355e-3, 33.5e-6, 0.12, 0.7e-3, 2e-7, 0.004, 201)
    figures = model.figures(trim, model.Characterisation(compressed, 0.39e-3, 0.02, transfer), fit)
    assert figures["ilim_ua"] == pytest.approx(33.5)
    assert figures["knee"] == pytest.approx(0.12)
    assert figures["offset_mv"] == pytest.approx(0.7)
    assert figures["transfer_fit_error_pct"] == pytest.approx(0.4)


def test_one_model_ota_keeps_the_cell_ports():
    text = model.model_wrapper(PARAMETERS, PORTS)
    assert ".subckt ota_model inp inn out outx vdd vss vbn vbnc vbpc vbpair" in text
    assert "Nota inp inn out outx vss ota_card" in text


def test_dc_point_of_the_model_filter():
    values = {"v(xdut.vcm)": 1.2367, "v(iin)": 1.2367, "v(xdut.xfilter.n2)": 1.2368,
              "v(xdut.xfilter.n3)": 1.2366}
    model.dc_check(values, "op")
    with pytest.raises(bench.BenchError, match="n3"):
        model.dc_check(dict(values, **{"v(xdut.xfilter.n3)": 1.30}), "op")
    with pytest.raises(bench.BenchError, match="lacks"):
        model.dc_check({key: value for key, value in values.items() if key != "v(iin)"}, "op")


def test_model_run_needs_the_compiled_model(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    setup = bench.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    with pytest.raises(bench.BenchError, match="ota.osdi"):
        model.model_response(setup, 20, PARAMETERS)
    with pytest.raises(bench.BenchError, match="ota.osdi"):
        model.model_transient(setup, 20, PARAMETERS, "tone", Tone(5e-6, 10e6), 40, 400)
