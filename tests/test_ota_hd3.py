import pytest

from benches import ota_hd3
from mintrio.bench import BenchError

SCHEMATIC = """\
.subckt ota inp inn out outx vdd vss vbn vbnc vbpc
XM1 d1 inp tail vss sg13_hv_nmos w=52u l=0.5u ng=8 m=1
XM2 d2 inn tail vss sg13_hv_nmos w=52u l=0.5u ng=8 m=1
XMt tail vbn vss vss sg13_hv_nmos w=40u l=2u ng=4 m=1
XM3 d1 d1 vdd vdd sg13_hv_pmos w=12u l=0.6u ng=4 m=1
.ends
"""

# Fingers of one device come out of extraction as separate instances
EXTRACTED = """\
.subckt ota inp inn out outx vdd vss vbn vbnc vbpc
X6 tail inn d2 vss sg13_hv_nmos w=6.5u l=0.5u
X8 tail vbn vss vss sg13_hv_nmos w=10u l=2u
X9 vss vbn tail vss sg13_hv_nmos w=10u l=2u
X10 tail tail tail vss sg13_hv_nmos w=6.5u l=0.5u
X12 d1 inp tail vss sg13_hv_nmos w=6.5u l=0.5u
X13 tail inp d1 vss sg13_hv_nmos w=6.5u l=0.5u
.ends
"""


def lookup(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return ota_hd3.pair_and_tail(path)


def test_pair_and_tail_of_the_schematic(tmp_path):
    assert lookup(tmp_path, SCHEMATIC) == (["n.xota.xm1.nsg13_hv_nmos"], ["n.xota.xmt.nsg13_hv_nmos"])


def test_fingers_of_an_extracted_cell_are_all_found(tmp_path):
    side, tail = lookup(tmp_path, EXTRACTED)
    assert side == ["n.xota.x12.nsg13_hv_nmos", "n.xota.x13.nsg13_hv_nmos"]
    assert tail == ["n.xota.x8.nsg13_hv_nmos", "n.xota.x9.nsg13_hv_nmos"]


def test_cell_without_a_pair_or_a_tail_fails(tmp_path):
    with pytest.raises(BenchError):
        lookup(tmp_path, SCHEMATIC.replace("XMt tail vbn", "XMt tail vbnc"))
    with pytest.raises(BenchError):
        lookup(tmp_path, SCHEMATIC.replace("XM1 d1 inp", "XM1 d1 inn"))


def test_operating_point_sums_the_fingers():
    values = {"@a[ids]": 18e-6, "@b[ids]": 19e-6, "@a[gm]": 4e-4}
    assert ota_hd3.total(values, ["a", "b"], "ids", "op") == pytest.approx(37e-6)
    with pytest.raises(BenchError):
        ota_hd3.total(values, ["a", "b"], "gm", "op")


def test_deck_drives_the_plus_input_and_holds_the_output():
    text = ota_hd3.fixture(7)
    assert "Xota inp vcm out vdd vdd vss vbn vbnc vbpc vbpair ota" in text
    assert "SIN(0 0.041 1e+07 0)" in text
    assert "Vtrim0 trim0_s 0 {vdd}" in text and "Vtrim3 trim3_s 0 0" in text
