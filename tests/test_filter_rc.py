import pytest

from benches import filter_rc
from mintrio import bench, spice


def setup_in(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    schematics = tuple(tmp_path / f"{cell}.spice" for cell in ("bias", "trimdac"))
    for path in schematics:
        path.write_text(f"* {path.stem}\n")
    monkeypatch.setattr(filter_rc, "SCHEMATICS", schematics)
    return bench.Setup(tmp_path, header, header)


def fake_run(values):
    """A stand-in for spice.run that writes VALUES as ngspice's print would."""
    def run(folder, name, text, outputs=(), osdi=True):
        assert "vdd vss mintrio" in text
        assert all(f"Vtrim{bit} trim{bit}_s 0 {{vdd}}" in text for bit in range(6))   # code 63
        assert all(f".include {folder / cell}.spice" in text for cell in ("bias", "trimdac"))
        (folder / f"{name}.op").write_text("".join(f"{key} = {value:.9e}\n" for key, value in values.items()))
        return ""
    return run


TERMINALS = {"vdd": {"g1": ["vdd__a1", "vdd__a2"], "g2": ["vdd__b"]},
             "vss": {"g1": ["vss__a"], "g3": ["vss__c1", "vss__c2"]}}


def values(g1_vdd, g2_vdd, g1_vss, g3_vss):
    return {"-i(vdd)": 1.6e-3, "v(vdd)": 3.3, "v(vss)": 0.0,
            "v(xdut.xfilter.vdd__a1)": 3.3 - 0.1e-3, "v(xdut.xfilter.vdd__a2)": 3.3 - g1_vdd,
            "v(xdut.xfilter.vdd__b)": 3.3 - g2_vdd, "v(xdut.xfilter.vss__a)": g1_vss,
            "v(xdut.xfilter.vss__c1)": 0.1e-3, "v(xdut.xfilter.vss__c2)": g3_vss}


@pytest.mark.parametrize("g1_vdd, g2_vdd, g1_vss, g3_vss, worst", [
    (0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3, {"vdd": (0.8e-3, "g2"), "vss": (0.7e-3, "g1")}),
    (0.8e-3, 0.5e-3, 0.2e-3, 0.7e-3, {"vdd": (0.8e-3, "g1"), "vss": (0.7e-3, "g3")}),
])
def test_worst_drop_and_its_ota(tmp_path, monkeypatch, g1_vdd, g2_vdd, g1_vss, g3_vss, worst):
    monkeypatch.setattr(spice, "run", fake_run(values(g1_vdd, g2_vdd, g1_vss, g3_vss)))
    found, idd = filter_rc.drops(setup_in(tmp_path, monkeypatch), TERMINALS)
    assert idd == pytest.approx(1.6e-3)
    for supply, (drop, ota) in worst.items():
        assert found[supply][0] == pytest.approx(drop, rel=1e-6)
        assert found[supply][1] == ota


@pytest.mark.parametrize("vector", ["v(xdut.xfilter.vss__c2)", "v(vss)", "-i(vdd)"])
def test_missing_voltage_or_current_fails(tmp_path, monkeypatch, vector):
    printed = values(0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3)
    del printed[vector]
    monkeypatch.setattr(spice, "run", fake_run(printed))
    with pytest.raises(bench.BenchError, match=vector.replace("(", r"\(").replace(")", r"\)")):
        filter_rc.drops(setup_in(tmp_path, monkeypatch), TERMINALS)


def test_bias_that_did_not_come_up_fails(tmp_path, monkeypatch):
    printed = values(0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3)
    printed["-i(vdd)"] = 1e-6
    monkeypatch.setattr(spice, "run", fake_run(printed))
    with pytest.raises(bench.BenchError, match="bias"):
        filter_rc.drops(setup_in(tmp_path, monkeypatch), TERMINALS)


def test_missing_schematic_netlist_fails(tmp_path, monkeypatch):
    setup = setup_in(tmp_path, monkeypatch)
    (tmp_path / "trimdac.spice").unlink()
    monkeypatch.setattr(spice, "run", fake_run(values(0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3)))
    with pytest.raises(bench.BenchError, match="trimdac"):
        filter_rc.drops(setup, TERMINALS)
