import pytest

from benches import wiring
from mintrio import network
from mintrio.bench import BenchError
from mintrio.spice import SimulationError

# A flat filter as Magic writes it, with one device and one MIM unit on n3
EXTRACTED = """\
* filter, extracted by Magic
.subckt ota inp inm out outx vdd vss vbn vbnc vbpc
Cw1 out vss 400f
.ends ota
.subckt filter n1 iout vcm vdd vss vbn vbnc vbpc
X1 xg4_d2 n3 xg4_tail vss sg13_hv_nmos w=6.5u l=0.5u
X2 n3 vss cap_cmim l=17.6u w=17.6u
Cw1 n3 vss 7.5e-15
Cw2 vcm n3 2.5f
Cw3 n1 vss 300f
Cw4 xg3_n7 n3 0.35e-15
Cw5 n1 xg3_n7 100f
.ends filter
"""


def write(tmp_path, text, name="filter.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# SUM

def test_sum_of_the_capacitors_on_n3(tmp_path):
    total = wiring.wiring_capacitance(write(tmp_path, EXTRACTED))
    assert total == pytest.approx(10.35e-15, rel=1e-9)


def test_other_nets_and_cells_do_not_count(tmp_path):
    text = EXTRACTED.replace("Cw1 n3 vss 7.5e-15", "Cw1 n3 vss 7.5e-15\nCw9 n3 n3 1p")
    assert wiring.wiring_capacitance(write(tmp_path, text), net="n1") == pytest.approx(400e-15)
    assert wiring.wiring_capacitance(write(tmp_path, text)) == pytest.approx(10.35e-15, rel=1e-9)


def test_pieces_of_an_rc_extraction_count(tmp_path):
    text = EXTRACTED.replace("Cw2 vcm n3 2.5f", "Cw2 vcm n3__2 2.5f\nR1 n3 n3__2 12\nCw6 n3 n3__2 9f")
    assert wiring.wiring_capacitance(write(tmp_path, text)) == pytest.approx(10.35e-15, rel=1e-9)


# FAILURES

@pytest.mark.parametrize("flaw, message", [
    ("no filter", "no filter cell"),
    ("no n3", "reaches n3"),
    ("schematic", "no extracted capacitance"),
    ("garbled", "not a SPICE number"),
])
def test_unusable_netlist_raises(tmp_path, flaw, message):
    # a garbled number is the netlist reader's SimulationError, the others the bench's own
    text = EXTRACTED
    if flaw == "no filter":
        text = text.replace("filter", "filter_old")
    elif flaw == "no n3":
        text = text.replace("n3", "n4")
    elif flaw == "schematic":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    else:
        text = text.replace("2.5f", "two")
    with pytest.raises((BenchError, SimulationError), match=message):
        wiring.wiring_capacitance(write(tmp_path, text))


# RESISTANCE
# Each signal net: an OTA output, an OTA input and its capacitor, with the input tapping the
# output's own wire, so that the whole output wire is shared. The bottom plates of C1, C2
# and C3 reach vss through 0.3, 0.1 and 0.6 Ohm.
RC_EXTRACTED = """\
* filter, extracted by Magic
.subckt filter n1 iout vcm vdd vss vbn vbnc vbpc
X1 n1__o vbnc xg4_n7 vss sg13_hv_nmos w=3u l=1u
X2 xg2_d1 n1__s xg2_tail vss sg13_hv_nmos w=6.5u l=0.5u
X3 n1__c vss__b1 cap_cmim l=17.6u w=17.6u
X4 n2__o vbnc xg1_n7 vss sg13_hv_nmos w=3u l=1u
X5 xg1_d2 n2__s xg1_tail vss sg13_hv_nmos w=6.5u l=0.5u
X6 n2 vss__b2 cap_cmim l=17.6u w=17.6u
X7 n3__o vbnc xg3_n7 vss sg13_hv_nmos w=3u l=1u
X8 xg4_d2 n3__s xg4_tail vss sg13_hv_nmos w=6.5u l=0.5u
X9 xcaps_c3r n3 vss rppd l=6u w=2u b=0
X10 xcaps_c3r vss__b3 cap_cmim l=17.6u w=17.6u
R1 n1__o n1__c 1.5
R2 n1__s n1__o 2
R3 n1 n1__c 0.1
R4 n2__o n2 0.5
R5 n2__s n2__o 0.25
R6 n3__o n3 2.5
R7 n3__s n3__o 1
R8 vss vss__b1 0.3
R9 vss vss__b2 0.1
R10 vss vss__b3 0.6
Cw1 n3 vss 7.5e-15
Cw2 n3__s vcm 2.5f
.ends filter
"""


def test_resistance_figures_name_the_worst(tmp_path):
    flat = network.read_flat(write(tmp_path, RC_EXTRACTED), "filter")
    figures = wiring.resistance_figures(flat)
    assert figures["n1_sense_ohm"] == pytest.approx(1.5, rel=1e-9)
    assert (figures["n1_sense_output"], figures["n1_sense_input"]) == (4, 2)
    assert figures["n2_sense_ohm"] == pytest.approx(0.5, rel=1e-9)
    assert (figures["n2_sense_output"], figures["n2_sense_input"]) == (1, 1)
    assert figures["n3_sense_ohm"] == pytest.approx(2.5, rel=1e-9)
    assert (figures["n3_sense_output"], figures["n3_sense_input"]) == (3, 4)
    assert figures["plates_ohm"] == pytest.approx(0.6, rel=1e-9)
    assert figures["plates_capacitor"] == 3


def test_worst_plates_under_c1(tmp_path):
    text = RC_EXTRACTED.replace("R8 vss vss__b1 0.3", "R8 vss vss__b1 0.8")
    figures = wiring.resistance_figures(network.read_flat(write(tmp_path, text), "filter"))
    assert figures["plates_ohm"] == pytest.approx(0.8, rel=1e-9)
    assert figures["plates_capacitor"] == 1


def test_capacitor_beyond_the_three_fails(tmp_path):
    text = RC_EXTRACTED.replace("X10 xcaps_c3r vss__b3", "X10 xcaps_c4 vss__b3")
    with pytest.raises(BenchError, match="xcaps_c4"):
        wiring.resistance_figures(network.read_flat(write(tmp_path, text), "filter"))


def test_net_without_its_capacitor_fails(tmp_path):
    text = RC_EXTRACTED.replace("X6 n2 vss__b2", "X6 n4 vss__b2")
    with pytest.raises(network.NetworkError, match="no capacitor on n2"):
        wiring.resistance_figures(network.read_flat(write(tmp_path, text), "filter"))


# SCRIPT

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, RC_EXTRACTED)))
    assert wiring.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["n3_wiring_ff"]) == pytest.approx(10.0, rel=1e-6)
    assert float(printed["n1_sense_ohm"]) == pytest.approx(1.5, rel=1e-6)
    assert float(printed["plates_ohm"]) == pytest.approx(0.6, rel=1e-6)


def test_main_fails_on_a_netlist_without_resistance_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, EXTRACTED)))
    assert wiring.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no OTA output on n1" in captured.err


@pytest.mark.parametrize("netlist", [None, "missing.spice"])
def test_main_without_a_netlist_fails(tmp_path, monkeypatch, capsys, netlist):
    if netlist is None:
        monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / netlist))
    assert wiring.main() == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_NETLIST" in captured.err
