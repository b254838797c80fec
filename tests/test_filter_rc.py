import pytest

from benches import filter_rc
from mintrio import bench, spice


def setup_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return bench.Setup(tmp_path, header, header)


def fake_run(values):
    """A stand-in for spice.run that writes VALUES as ngspice's print would."""
    def run(folder, name, text, outputs=(), osdi=True):
        assert "Xdut iin iout vcm vdd vss vbn vbnc vbpc vbpair filter" in text
        assert "Vvbn vbn 0 1.0902" in text
        (folder / f"{name}.op").write_text("".join(f"{key} = {value:.9e}\n" for key, value in values.items()))
        return ""
    return run


TERMINALS = {"vdd": {"g1": ["vdd__a1", "vdd__a2"], "g2": ["vdd__b"]},
             "vss": {"g1": ["vss__a"], "g3": ["vss__c1", "vss__c2"]}}


def values(g1_vdd, g2_vdd, g1_vss, g3_vss):
    return {"-i(vdd)": 1.6e-3, "v(vdd)": 3.3, "v(vss)": 0.0,
            "v(xdut.vdd__a1)": 3.3 - 0.1e-3, "v(xdut.vdd__a2)": 3.3 - g1_vdd, "v(xdut.vdd__b)": 3.3 - g2_vdd,
            "v(xdut.vss__a)": g1_vss, "v(xdut.vss__c1)": 0.1e-3, "v(xdut.vss__c2)": g3_vss}


@pytest.mark.parametrize("g1_vdd, g2_vdd, g1_vss, g3_vss, worst", [
    (0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3, {"vdd": (0.8e-3, "g2"), "vss": (0.7e-3, "g1")}),
    (0.8e-3, 0.5e-3, 0.2e-3, 0.7e-3, {"vdd": (0.8e-3, "g1"), "vss": (0.7e-3, "g3")}),
])
def test_worst_drop_and_its_ota(tmp_path, monkeypatch, g1_vdd, g2_vdd, g1_vss, g3_vss, worst):
    monkeypatch.setattr(spice, "run", fake_run(values(g1_vdd, g2_vdd, g1_vss, g3_vss)))
    found, idd = filter_rc.drops(setup_in(tmp_path), TERMINALS)
    assert idd == pytest.approx(1.6e-3)
    for supply, (drop, ota) in worst.items():
        assert found[supply][0] == pytest.approx(drop, rel=1e-6)
        assert found[supply][1] == ota


@pytest.mark.parametrize("vector", ["v(xdut.vss__c2)", "v(vss)", "-i(vdd)"])
def test_missing_voltage_or_current_fails(tmp_path, monkeypatch, vector):
    printed = values(0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3)
    del printed[vector]
    monkeypatch.setattr(spice, "run", fake_run(printed))
    with pytest.raises(bench.BenchError, match=vector.replace("(", r"\(").replace(")", r"\)")):
        filter_rc.drops(setup_in(tmp_path), TERMINALS)


def test_bias_that_did_not_come_up_fails(tmp_path, monkeypatch):
    printed = values(0.5e-3, 0.8e-3, 0.7e-3, 0.2e-3)
    printed["-i(vdd)"] = 1e-6
    monkeypatch.setattr(spice, "run", fake_run(printed))
    with pytest.raises(bench.BenchError, match="bias"):
        filter_rc.drops(setup_in(tmp_path), TERMINALS)


def test_other_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    with pytest.raises(bench.BenchError, match="tt"):
        filter_rc.run(setup_in(tmp_path))
