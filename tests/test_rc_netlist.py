import re
from pathlib import Path

import pytest

from benches import budget, ota_hd3, psrr
from mintrio import bench, measure, spice

CASE = Path(__file__).resolve().parent / "cases" / "filter_rc.spice"


def device(index, kind="nmos"):
    return f"n.xdut.xfilter.x{index}.nsg13_hv_{kind}"


def setup_on(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return bench.Setup(tmp_path, netlist, netlist)


def capacitance_only(text):
    """The case as an extraction without resistance gives it: pieces joined, resistors gone."""
    lines = [line for line in text.splitlines() if not line.startswith("Rw")]
    return re.sub(r"__\w+", "", "\n".join(lines)) + "\n"


# BASE NAMES

@pytest.mark.parametrize("node, net", [
    ("n1__label0xt48", "n1"), ("vbn__label4xt3", "vbn"), ("xg3_tail__a_23650_n10860t6", "xg3_tail"),
    ("n1", "n1"), ("xg1_tail", "xg1_tail"), ("xg1.tail", "xg1.tail"),
])
def test_base_name_of_a_net_and_its_pieces(node, net):
    assert spice.base_net(node) == net


# FILTER DEVICES

def test_tail_fingers_on_pieces_are_grouped_by_their_net(tmp_path):
    groups = setup_on(tmp_path, CASE.read_text()).tail_devices
    assert {node: sorted(names) for node, names in groups.items()} == {
        "xg1_tail": [device(0), device(1)], "xg2_tail": [device(2), device(3)]}


def test_iout_branch_follows_the_pieces(tmp_path):
    branch = setup_on(tmp_path, CASE.read_text()).iout_branch
    assert branch == {device(7, "pmos"), device(8, "pmos"), device(9, "pmos"), device(10), device(11)}


def test_capacitance_only_netlist_gives_the_same_groups_and_branch(tmp_path):
    rc = setup_on(tmp_path, CASE.read_text())
    folder = tmp_path / "c"
    folder.mkdir()
    plain = setup_on(folder, capacitance_only(CASE.read_text()))
    assert plain.filter_devices[device(0)] == ("xg1_tail", "vbn", "vss", "vss")
    assert plain.tail_devices == rc.tail_devices
    assert plain.iout_branch == rc.iout_branch


def test_netlist_without_the_tail_line_or_iout_fails(tmp_path):
    without_vbn = re.sub(r"\bvbn(?=__|\s)", "vbx", CASE.read_text())
    with pytest.raises(measure.MeasureError, match="vbn"):
        setup_on(tmp_path, without_vbn).tail_devices
    without_iout = re.sub(r"\biout__", "iput__", CASE.read_text())
    with pytest.raises(bench.BenchError, match="iout"):
        setup_on(tmp_path, without_iout).iout_branch


def test_tail_finger_between_two_pieces_of_the_supply_fails():
    devices = {device(0): ("vss__label3xt7", "vbn__label4xt4", "vss__label3xt9", "vss")}
    with pytest.raises(measure.MeasureError, match="does not sit between"):
        measure.tail_groups(devices, "vbn", "vss")


# SUPPLY BENCH NODES

def test_psrr_finds_the_exact_nodes_of_n2_and_n3():
    psrr.check_nodes(CASE)


@pytest.mark.parametrize("net", ["n2", "n3"])
def test_psrr_fails_without_the_exact_node(tmp_path, net):
    path = tmp_path / "cells.spice"
    path.write_text(re.sub(rf"\b{net}\b", f"{net}__a_0_0t9", CASE.read_text()))
    with pytest.raises(bench.BenchError, match=f"exactly {net}"):
        psrr.check_nodes(path)


def test_psrr_fails_when_the_net_is_a_port(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CASE.read_text().replace("vbn vbnc vbpc vbpair\n", "vbn vbnc vbpc vbpair n2\n", 1))
    with pytest.raises(bench.BenchError, match="port"):
        psrr.check_nodes(path)


# WIRING CAPACITANCE

def test_capacitance_on_a_net_counts_its_pieces():
    elements = [("n1__label0xt48", "vss__label3xt6", 1e-15), ("n1", "n3__a_1t0", 2e-15),
                ("n1__label0xt4", "n1__label0xt7", 5e-15), ("n2", "vss", 7e-15)]
    assert budget.on_net(elements, "n1") == pytest.approx(3e-15)
    assert budget.on_net(elements, "n3") == pytest.approx(2e-15)
    assert budget.on_net(elements, "vss") == pytest.approx(8e-15)


def test_wiring_of_an_rc_filter_matches_its_capacitance_only_twin(tmp_path):
    cells = """\
.subckt ota inp inn out outx vdd vss vbn vbnc vbpc
Cw0 out vss 3f
Cw1 inn tail 4f
.ends
.subckt caparray c1 c2 c3 vss
X1 c1 vss cap_cmim l=17.6u w=17.6u
Cw0 c3 vss 1f
.ends
"""
    rc = cells + CASE.read_text()
    plain = cells + capacitance_only(CASE.read_text())
    paths = []
    for name, text in (("rc.spice", rc), ("c.spice", plain)):
        paths.append(tmp_path / name)
        paths[-1].write_text(text)
    wiring_rc = budget.wiring_capacitance(paths[0])
    wiring_c = budget.wiring_capacitance(paths[1])
    assert wiring_rc == pytest.approx(wiring_c, abs=1e-20)
    # n3: 1.5 fF in the filter, less 3 fF of g3's out, 4 fF of g4's inn and 1 fF of the array
    assert wiring_rc[2] == pytest.approx(-6.5e-15)


# OTA DISTORTION BENCH

def test_pair_and_tail_of_an_ota_with_pieces(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("""\
.subckt ota inp inn out outx vdd vss vbn vbnc vbpc
X8 tail__a_1t0 vbn__label4xt1 vss vss sg13_hv_nmos w=10u l=2u
X9 vss vbn tail__a_1t2 vss sg13_hv_nmos w=10u l=2u
X12 d1 inp__label0xt2 tail__a_1t3 vss sg13_hv_nmos w=6.5u l=0.5u
X13 tail inp d1 vss sg13_hv_nmos w=6.5u l=0.5u
X14 tail vbnx vss vss sg13_hv_nmos w=10u l=2u
Rw0 vbn vbn__label4xt1 20
.ends
""")
    side, tail = ota_hd3.pair_and_tail(path)
    assert side == ["n.xota.x12.nsg13_hv_nmos", "n.xota.x13.nsg13_hv_nmos"]
    assert tail == ["n.xota.x8.nsg13_hv_nmos", "n.xota.x9.nsg13_hv_nmos"]
