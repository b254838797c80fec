import math

import pytest

from mintrio import bench, fixture, spice
from mintrio.spice import SimulationError


def test_setup_needs_every_variable(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.Setup.from_environment().netlist == netlist.resolve()

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(bench.BenchError):
        bench.Setup.from_environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError):
        bench.Setup.from_environment()


def test_operating_point_is_read(tmp_path):
    devices = ["n.xdut.xfilter.xg1.xm1.nsg13_hv_nmos", "n.xdut.xfilter.xg1.xm3.nsg13_hv_pmos"]
    path = tmp_path / "op.txt"
    path.write_text(
        "-i(vdd) = 1.3e-03\n"
        f"@{devices[0]}[vds] = 0.9\n@{devices[0]}[vdss] = 0.2\n@{devices[0]}[ids] = 6e-05\n"
        f"@{devices[1]}[vds] = -0.7\n@{devices[1]}[vdss] = -0.3\n@{devices[1]}[ids] = -6e-05\n")
    idd, table = bench.read_op(path, devices)
    assert idd == pytest.approx(1.3e-3)
    assert table[devices[1]] == (-0.7, -0.3, -6e-05)


def test_operating_point_missing_a_device_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("-i(vdd) = 1.3e-03\n")
    with pytest.raises(SimulationError):
        bench.read_op(path, ["n.xdut.xfilter.xg1.xm1.nsg13_hv_nmos"])


def test_bias_that_did_not_start_fails():
    bench.bias_check(1.3e-3)
    with pytest.raises(bench.BenchError):
        bench.bias_check(1e-9)


def test_value_that_is_not_a_number_is_not_printed(capsys):
    with pytest.raises(bench.BenchError):
        bench.report({"f0_mhz": 10.0, "q": math.nan})
    assert capsys.readouterr().out == ""


OTA = """\
.subckt ota inp inn out outx vdd vss
XM5 p5 d1 vdd vdd sg13_hv_pmos w=6u l=0.6u
XM5c out vbpc p5 vdd sg13_hv_pmos w=24u l=0.6u
XM6 p6 d1 vdd vdd sg13_hv_pmos w=6u l=0.6u
XM6c outx vbpc p6 vdd sg13_hv_pmos w=24u l=0.6u
XM8c outx vbnc n8 vss sg13_hv_nmos w=12u l=1u
XM8 n8 nd vss vss sg13_hv_nmos w=1.5u l=1u
XM1 d1 inp tail vss sg13_hv_nmos w=52u l=0.5u
.ends
"""

HIERARCHICAL = OTA + """\
.subckt filter n1 iout vcm vdd vss
Xg1 n1 n2 n2 iout vdd vss ota
Xg2 vcm n1 n1 vdd vdd vss ota
.ends
"""

# Fingers of one device come out of extraction as separate instances
FLAT = """\
.subckt filter n1 iout vcm vdd vss
X0 iout vbpc xg1_p6 vdd sg13_hv_pmos w=12u l=0.6u
X1 iout vbpc xg1_p6 vdd sg13_hv_pmos w=12u l=0.6u
X2 xg1_p6 xg1_d1 vdd vdd sg13_hv_pmos w=6u l=0.6u
X3 xg1_n8 vbnc iout vss sg13_hv_nmos w=12u l=1u
X4 vss xg1_nd xg1_n8 vss sg13_hv_nmos w=1.5u l=1u
X5 n2 vbpc xg1_p5 vdd sg13_hv_pmos w=24u l=0.6u
X6 vss vss vss vss sg13_hv_nmos w=1.5u l=1u
.ends
"""


def branch_of(tmp_path, text):
    path = tmp_path / "filter.spice"
    path.write_text(text)
    devices = spice.flat_mos(spice.read_definitions([path]), "filter", "xdut.xfilter")
    return devices, spice.series_branch(devices, "iout", bench.SUPPLIES)


def test_iout_branch_is_g1_outx_only(tmp_path):
    devices, branch = branch_of(tmp_path, HIERARCHICAL)
    assert len(devices) == 14
    assert branch == {f"n.xdut.xfilter.xg1.{name}.nsg13_hv_{kind}"
                      for name, kind in (("xm6", "pmos"), ("xm6c", "pmos"), ("xm8c", "nmos"), ("xm8", "nmos"))}
    assert devices["n.xdut.xfilter.xg2.xm6c.nsg13_hv_pmos"] == ("vdd", "xg2.vbpc", "xg2.p6", "vdd")


def test_iout_branch_of_an_extracted_filter(tmp_path):
    _, branch = branch_of(tmp_path, FLAT)
    assert branch == {f"n.xdut.xfilter.x{index}.nsg13_hv_{kind}"
                      for index, kind in ((0, "pmos"), (1, "pmos"), (2, "pmos"), (3, "nmos"), (4, "nmos"))}


def test_filter_missing_or_miswired_fails(tmp_path):
    with pytest.raises(SimulationError):
        branch_of(tmp_path, OTA)
    with pytest.raises(SimulationError):
        branch_of(tmp_path, HIERARCHICAL.replace("Xg2 vcm n1 n1 vdd vdd vss ota", "Xg2 vcm n1 n1 vdd ota"))


def test_main_exits_non_zero_on_a_failed_bench(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(lambda setup: {"f0_mhz": 10.0}) == 1


# WIRE LOADS

def test_wire_loads_come_from_the_top_level():
    loads = fixture.wire_loads()
    assert {net for _, net, _ in loads} == {"vbn", "vbnc", "vbpc", "vbpair", "vcm", "itail"}
    assert ("Cwbpair", "vbpair", "50f") in loads
    lines = fixture.bias_and_trim()
    assert all(f"{name} {net} vss {value}" in lines for name, net, value in loads)


@pytest.mark.parametrize("text, words", [
    (".subckt mintrio a vss\nCwa a vss 50f\n.ends\n", None),
    (".subckt mintrio a vss\nCwa a b 50f\n.ends\n", "one capacitor to vss"),
    (".subckt mintrio a vss\nR1 a vss 1k\n.ends\n", "no wire load"),
    (".subckt other a vss\nCwa a vss 50f\n.ends\n", "no subcircuit mintrio"),
])
def test_wire_loads_of_a_written_level(tmp_path, text, words):
    path = tmp_path / "top.spice"
    path.write_text(text)
    if words is None:
        assert fixture.wire_loads(path) == [("Cwa", "a", "50f")]
    else:
        with pytest.raises(SimulationError, match=words):
            fixture.wire_loads(path)


def instances(deck):
    return [line.split()[0] for line in deck.splitlines() if line[:1] in ("X", "x")]


def test_exact_reference_sources_iref_and_keeps_the_devices():
    mirror = fixture.fixture(0)
    exact = fixture.fixture(0, exact_iref=True)
    assert "Iexact vbench iref 1e-05" in exact.splitlines()
    assert "Iexact" not in mirror
    # the bench mirror's copy no longer drives iref, but every device keeps its place
    assert "XMiref iref iref_g vbench vbench sg13_hv_pmos w=4u l=4u" in mirror.splitlines()
    assert not [line for line in exact.splitlines() if line.startswith("XMiref ") and " iref " in line]
    assert instances(exact) == instances(mirror)


def test_exact_reference_names_its_run(monkeypatch, tmp_path):
    decks = {}

    def run(folder, name, text, outputs):
        decks[name] = text
        raise SimulationError("stopped here")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(bench.Setup, "ota_devices", [])
    setup = bench.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    for exact in (False, True):
        with pytest.raises(SimulationError):
            bench.operating_point(setup, 0, exact_iref=exact)
    assert set(decks) == {"op_0_0", "op_0_0_exact"}
    assert "Iexact" in decks["op_0_0_exact"] and "Iexact" not in decks["op_0_0"]
