import ast
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def constant(path, name):
    """A module-level constant, read without importing the script and its kit libraries."""
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, ast.Assign) and any(getattr(target, "id", None) == name for target in node.targets):
            return ast.literal_eval(node.value)
    raise AssertionError(f"{path.name} sets no {name}")


def centroid(array, net):
    places = [(row, column) for row, line in enumerate(array) for column, mark in enumerate(line) if mark == net]
    return (sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places))


def test_units_are_36_12_4_on_one_centroid():
    array = constant(ROOT / "layout/caparray.py", "ARRAY")
    assert len({len(line) for line in array}) == 1
    assert Counter("".join(array)) == {"1": 36, "2": 12, "3": 4}
    middle = ((len(array) - 1) / 2, (len(array[0]) - 1) / 2)
    for net in "123":
        assert centroid(array, net) == pytest.approx(middle, abs=1e-9)


def test_schematic_dummies_fill_the_ring():
    array = constant(ROOT / "layout/caparray.py", "ARRAY")
    ring = (len(array) + 2) * (len(array[0]) + 2) - len(array) * len(array[0])
    assert constant(ROOT / "scripts/draw_caparray.py", "DUMMIES") == ring


def test_resistor_size_agrees():
    layout = ROOT / "layout/caparray.py"
    schematic = ROOT / "scripts/draw_caparray.py"
    assert float(constant(schematic, "RESISTOR_WIDTH")) == pytest.approx(constant(layout, "RESISTOR_WIDTH") * 1e-6)
    assert float(constant(schematic, "RESISTOR_LENGTH")) == pytest.approx(constant(layout, "RESISTOR_LENGTH") * 1e-6)


def test_centroid_sees_a_shifted_unit():
    array = ["1111123221111", "1111123221111", "1111223211111", "1111223211111"]
    assert centroid(array, "3") == pytest.approx((1.5, 6), abs=1e-9)
    shifted = ["1111132221111"] + array[1:]
    assert centroid(shifted, "3") != pytest.approx((1.5, 6), abs=1e-9)
