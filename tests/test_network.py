import pytest

from mintrio import network


def flat_of(tmp_path, lines, name="cell.spice"):
    path = tmp_path / name
    path.write_text(".subckt filter n1 n2 vdd vss\n" + "\n".join(lines) + "\n.ends filter\n")
    return network.read_flat(path, "filter")


# A device so that the net is present; solving needs only the resistors
ANCHOR = "X0 a vss vss vss sg13_hv_nmos w=1u l=1u"


# TRANSFER RESISTANCES

@pytest.mark.parametrize("order", [1, -1])
def test_series_resistors_add(tmp_path, order):
    lines = ["R1 a a__1 1", "R2 a__1 a__2 2"][::order]
    flat = flat_of(tmp_path, [ANCHOR, *lines])
    voltages = network.Network(flat, "a").voltages({"a__2": 1.0}, "a")
    assert voltages["a__1"] == pytest.approx(1.0, rel=1e-9)
    assert voltages["a__2"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_parallel_resistors_combine(tmp_path, order):
    lines = ["R1 a a__1 2", "R2 a__1 a 3"][::order]
    flat = flat_of(tmp_path, [ANCHOR, *lines])
    voltages = network.Network(flat, "a").voltages({"a__1": 1.0}, "a")
    assert voltages["a__1"] == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_unbalanced_bridge(tmp_path, order):
    # s-x 1, s-y 2, x-t 3, y-t 4 and 5 across: by nodal analysis R(s,t) = 170/71 Ohm,
    # with x at 126/71 V and y at 116/71 V for 1 A
    lines = ["R1 a__s a__x 1", "R2 a__s a__y 2", "R3 a__x a 3", "R4 a__y a 4", "R5 a__x a__y 5"]
    flat = flat_of(tmp_path, [ANCHOR, *lines[::order]])
    voltages = network.Network(flat, "a").voltages({"a__s": 1.0}, "a")
    assert voltages["a__s"] == pytest.approx(170 / 71, rel=1e-9)
    assert voltages["a__x"] == pytest.approx(126 / 71, rel=1e-9)
    assert voltages["a__y"] == pytest.approx(116 / 71, rel=1e-9)


def test_other_nets_are_left_out(tmp_path):
    flat = flat_of(tmp_path, [ANCHOR, "R1 a a__1 2", "R2 a__1 b__1 1", "R3 b b__1 5"])
    voltages = network.Network(flat, "a").voltages({"a__1": 1.0}, "a")
    assert voltages["a__1"] == pytest.approx(2.0, rel=1e-9)
    assert "b__1" not in voltages


def test_injection_without_a_path_fails(tmp_path):
    flat = flat_of(tmp_path, [ANCHOR, "R1 a a__1 2", "R2 a__2 a__3 1"])
    with pytest.raises(network.NetworkError, match="no path"):
        network.Network(flat, "a").voltages({"a__3": 1.0}, "a")


def test_missing_net_fails(tmp_path):
    flat = flat_of(tmp_path, [ANCHOR, "R1 a a__1 2"])
    with pytest.raises(network.NetworkError, match="no node of n9"):
        network.Network(flat, "n9")


def test_net_without_resistors_fails(tmp_path):
    flat = flat_of(tmp_path, [ANCHOR, "R1 b b__1 2"])
    with pytest.raises(network.NetworkError, match="without resistance"):
        network.Network(flat, "a")


@pytest.mark.parametrize("line", ["R1 a a__1", "R1 a a__1 2x0", "R1 a a__1 -2", "X1 sg13_hv_nmos"])
def test_garbled_line_fails(tmp_path, line):
    with pytest.raises(network.NetworkError):
        flat_of(tmp_path, [ANCHOR, line])


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt ota a b\nR1 a b 1\n.ends\n")
    with pytest.raises(network.NetworkError, match="no filter"):
        network.read_flat(path, "filter")


# A SIGNAL NET
# g4 drives n1 from its NMOS and PMOS sides, each on a wire of its own to the joint j, which
# reaches C1's top plate through 2 Ohm. g2 senses n1 at j on a 7 Ohm wire, g3 at C1 itself.

def star(shared=2.0, order=1):
    devices = [
        "X1 n1__on xg4_vbnc xg4_n7 vss sg13_hv_nmos w=3u l=1u",
        "X2 n1__op xg4_vbpc xg4_p5 vdd sg13_hv_pmos w=3u l=1u",
        "X3 xg2_drain1 n1__s2 xg2_tail vss sg13_hv_nmos w=6u l=1u",
        "X4 xg3_drain1 n1__s3 xg3_tail vss sg13_hv_nmos w=6u l=1u",
        "X5 n1__c vss__b1 cap_cmim l=17u w=17u",
    ]
    wires = [f"R1 n1__on n1__j 6", "R2 n1__op n1__j 4", f"R3 n1__j n1__c {shared:g}",
             "R4 n1__s2 n1__j 7", "R5 n1__s3 n1__c 0.5", "R6 n1 n1__c 0.1", "R7 vss vss__b1 0.3"]
    return (devices + wires)[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_shared_resistance_is_what_the_gate_sees(tmp_path, order):
    paths = network.sense_paths(flat_of(tmp_path, star(order=order)), "n1")
    assert [(path.source, path.to) for path in paths] == [("g4", "g2"), ("g4", "g3")]
    assert paths[0].ohms == pytest.approx(2.0, rel=1e-9)
    assert paths[1].ohms == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("far, near", [("s2", "s3"), ("s3", "s2")])
def test_worst_input_comes_first_either_way(tmp_path, far, near):
    # The shared path is j -1.5- m -0.5- c: the input at j sees 2 Ohm, the one at m 0.5 Ohm
    lines = [line for line in star() if not line.startswith(("R3", "R4", "R5"))]
    lines += ["R3 n1__j n1__m 1.5", "R3b n1__m n1__c 0.5",
              f"R4 n1__{far} n1__j 7", f"R5 n1__{near} n1__m 3"]
    paths = network.sense_paths(flat_of(tmp_path, lines), "n1")
    names = {"s2": "g2", "s3": "g3"}
    assert [path.to for path in paths] == [names[far], names[near]]
    assert [path.ohms for path in paths] == pytest.approx([2.0, 0.5], rel=1e-9)


def test_net_without_an_input_fails(tmp_path):
    lines = [line for line in star() if not line.startswith(("X3", "X4"))]
    with pytest.raises(network.NetworkError, match="no OTA input"):
        network.sense_paths(flat_of(tmp_path, lines), "n1")


# BOTTOM PLATES AND SUPPLIES

@pytest.mark.parametrize("order", [1, -1])
def test_bottom_plates_share_the_current(tmp_path, order):
    lines = ["X1 n1 vss__b1 cap_cmim l=17u w=17u", "X2 n1__2 vss__b2 cap_cmim l=17u w=17u",
             "X3 n2 vss__b3 cap_cmim l=17u w=17u", "X4 vss__b3 vss__b3 cap_cmim l=17u w=17u",
             "R1 vss vss__b1 0.2", "R2 vss vss__b2 0.6", "R3 vss__b2 vss__b3 0.9", "R4 n1 n1__2 1"]
    paths = network.plate_paths(flat_of(tmp_path, lines[::order]), "vss")
    # C2 reaches the pin through 0.9 + 0.6 Ohm; C1's two units at 0.2 and 0.6 Ohm take half of
    # the current each, so their plates sit at 0.1 and 0.3 V: 0.2 Ohm on the mean
    assert [path.source for path in paths] == ["n2", "n1"]
    assert paths[0].ohms == pytest.approx(1.5, rel=1e-9)
    assert paths[1].ohms == pytest.approx(0.2, rel=1e-9)


def test_supply_terminals_leave_out_cascodes_and_the_other_well(tmp_path):
    lines = [
        "X1 xg1_tail vbn vss__s1 vss sg13_hv_nmos w=10u l=2u",
        "X2 vdd__d2 xg1_d1 xg1_p5 vdd sg13_hv_pmos w=1u l=1u",
        "X3 vdd__o xg2_vbpc xg2_p6 vdd sg13_hv_pmos w=1u l=1u",
        "X4 vdd__o vbnc xg2_n8 vss sg13_hv_nmos w=1u l=1u",
        "X5 xg2_p6 vbpc__1 vdd__o2 vdd sg13_hv_pmos w=1u l=1u",
    ]
    flat = flat_of(tmp_path, lines)
    assert network.supply_terminals(flat, "vss") == {"g1": ["vss__s1"]}
    assert network.supply_terminals(flat, "vdd") == {"g1": ["vdd__d2"], "g2": ["vdd__o"]}


@pytest.mark.parametrize("name, number", [("g1", 1), ("g4", 4)])
def test_ota_number(name, number):
    assert network.ota_number(name) == number


@pytest.mark.parametrize("name", ["xcaps_c3r", "g", "gx", "g2x"])
def test_ota_number_of_something_else_fails(name):
    with pytest.raises(network.NetworkError):
        network.ota_number(name)
