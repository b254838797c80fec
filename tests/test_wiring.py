import pytest

from benches import wiring
from mintrio.bench import BenchError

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
    text = EXTRACTED
    if flaw == "no filter":
        text = text.replace("filter", "filter_old")
    elif flaw == "no n3":
        text = text.replace("n3", "n4")
    elif flaw == "schematic":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("Cw"))
    else:
        text = text.replace("2.5f", "two")
    with pytest.raises(BenchError, match=message):
        wiring.wiring_capacitance(write(tmp_path, text))


# SCRIPT

def test_main_prints_the_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(write(tmp_path, EXTRACTED)))
    assert wiring.main() == 0
    assert capsys.readouterr().out == "n3_wiring_ff = 10.35\n"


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
