import re
from pathlib import Path

import pytest

from mintrio import spice
from mintrio.spice import SimulationError

DECK = Path(__file__).resolve().parents[1] / "benches" / "caparray_ratio.sp"

# Ideal stand-ins for the kit's MIM unit and for an extracted array
UNIT_MODEL = """\
.subckt cap_cmim plus minus w=1e-6 l=1e-6
C1 plus minus {w*l*1.5e-3}
.ends
"""

# Units are separate instances, since ngspice can drop an m on a subcircuit
UNITS = "".join(f"XC{net}_{index} {node} vss cap_cmim w=17.6u l=17.6u\n"
                for net, node, count in ((1, "c1", 36), (2, "c2", 12), (3, "c3r", 4))
                for index in range(count))
ARRAY = f"""\
.subckt caparray c1 c2 c3 vss
{UNITS}R3 c3 c3r 420
Cw1 c1 c2 30f
Cw3 c3r vss 50f
.ends
"""

UNIT = 17.6e-6 ** 2 * 1.5e-3


def run(tmp_path, cells):
    title, body = DECK.read_text().split("\n", 1)
    text = f"{title}\n{cells}{body}"
    log = spice.run(tmp_path, "caparray_ratio", text, osdi=False)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}


@pytest.mark.ngspice
def test_ratios_of_a_known_array(tmp_path):
    figures = run(tmp_path, UNIT_MODEL + ARRAY)
    c3 = 4 * UNIT + 50e-15
    assert figures["c1_c3_ratio"] == pytest.approx((36 * UNIT + 30e-15) / c3, rel=1e-3)
    assert figures["c2_c3_ratio"] == pytest.approx((12 * UNIT + 30e-15) / c3, rel=1e-3)
    assert figures["c3_wiring_ff"] == pytest.approx(50, abs=0.5)


@pytest.mark.ngspice
def test_missing_array_fails(tmp_path):
    with pytest.raises(SimulationError):
        run(tmp_path, UNIT_MODEL)


@pytest.mark.ngspice
def test_array_with_wrong_ports_fails(tmp_path):
    garbled = ARRAY.replace(".subckt caparray c1 c2 c3 vss", ".subckt caparray c1 c2 c3")
    with pytest.raises(SimulationError):
        run(tmp_path, UNIT_MODEL + garbled)


@pytest.mark.ngspice
def test_open_c3_fails(tmp_path):
    opened = ARRAY.replace("R3 c3 c3r 420", "R3 c3 c3x 420")
    with pytest.raises(SimulationError):
        run(tmp_path, UNIT_MODEL + opened)
