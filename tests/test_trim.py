import math
from types import SimpleNamespace

import numpy as np
import pytest

from mintrio.fit import FitError
from mintrio.trim import TrimError, TrimResult, search

CODES = np.arange(64)


def power_law(exponent, f0_nominal=10e6):
    return lambda code: f0_nominal * ((1 + code / 21) / 2) ** exponent


def linear(f0_low, f0_high):
    return lambda code: f0_low + (f0_high - f0_low) * code / 63


def kinked(exponent, kink, step):
    smooth = power_law(exponent)
    return lambda code: smooth(code) * (1 + step if code > kink else 1)


CURVES = {
    "square root": power_law(0.5),
    "three quarters": power_law(0.75),
    "proportional": power_law(1.0),
    "linear": linear(7e6, 14e6),
    "kink at 30": kinked(0.75, 30, 0.01),
    "kink at 12": kinked(0.6, 12, -0.004),
}


class Counter:
    def __init__(self, curve):
        self.curve = curve
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return SimpleNamespace(f0=self.curve(code))


def nearest(curve, target):
    values = np.array([curve(code) for code in CODES])
    return int(np.argmin(np.abs(np.log(values / target))))


def targets(curve, count=24):
    return np.geomspace(curve(0) * 1.001, curve(63) * 0.999, count)


# CURVES

@pytest.mark.parametrize("name", CURVES)
def test_curve_is_rising(name):
    values = [CURVES[name](code) for code in CODES]
    assert np.all(np.diff(values) > 0)


@pytest.mark.parametrize("name", CURVES)
def test_nearest_code_inside_range(name):
    curve = CURVES[name]
    for target in targets(curve):
        evaluate = Counter(curve)
        result = search(evaluate, target=target)
        assert result.code == nearest(curve, target), target
        assert not result.at_end
        assert len(evaluate.codes) == len(set(evaluate.codes))
        assert len(evaluate.codes) <= 8
        assert sorted(result.runs) == sorted(evaluate.codes)
        assert result.result is result.runs[result.code]

        # Both codes around the crossing were run
        under = max(code for code in CODES if curve(code) <= target)
        assert under in result.runs and under + 1 in result.runs


@pytest.mark.parametrize("name", CURVES)
def test_target_below_range(name):
    curve = CURVES[name]
    evaluate = Counter(curve)
    result = search(evaluate, target=curve(0) * 0.97)
    assert (result.code, result.at_end) == (0, True)
    assert 0 in result.runs
    assert len(evaluate.codes) <= 8


@pytest.mark.parametrize("name", CURVES)
def test_target_above_range(name):
    curve = CURVES[name]
    evaluate = Counter(curve)
    result = search(evaluate, target=curve(63) * 1.03)
    assert (result.code, result.at_end) == (63, True)
    assert 63 in result.runs
    assert len(evaluate.codes) <= 8


def test_target_at_nominal_keeps_nominal():
    curve = power_law(0.75)
    result = search(Counter(curve), target=curve(21))
    assert result.code == 21
    assert {21, 22} <= set(result.runs)


def test_result_is_frozen():
    result = search(Counter(power_law(0.75)), target=9e6)
    assert isinstance(result, TrimResult)
    with pytest.raises(AttributeError):
        result.code = 5


# FAILURES

def test_falling_f0_is_flagged():
    result = search(Counter(lambda code: 20e6 / (1 + code / 21)), target=9e6)
    assert not result.rising
    assert len(result.runs) <= 8


def test_flat_f0_is_flagged():
    result = search(Counter(lambda code: 10e6), target=9e6)
    assert not result.rising


@pytest.mark.parametrize("top", [40, 45, 55])
def test_peak_short_of_target_is_narrowed(top):
    # f0 rises to 9.5 MHz at code TOP and falls beyond it, short of a 10 MHz target
    curve = lambda code: 9.5e6 - 2e3 * (code - top) ** 2
    evaluate = Counter(curve)
    result = search(evaluate, target=10e6)
    assert not result.rising
    assert len(evaluate.codes) == len(set(evaluate.codes)) <= 8
    assert result.code == max(result.runs, key=curve)
    assert abs(result.code - top) <= 3


def test_fall_beyond_the_crossing_is_not_reached():
    # f0 passes 10 MHz near code 28 and falls only after code 50
    curve = lambda code: 11e6 - 2e3 * (code - 50) ** 2
    result = search(Counter(curve), target=10e6)
    assert result.rising
    assert result.code == nearest(curve, 10e6)


class Unfit(Counter):
    """Counter whose response cannot be fitted at the codes in BROKEN."""

    def __init__(self, curve, broken):
        super().__init__(curve)
        self.broken = broken

    def __call__(self, code):
        if code in self.broken:
            self.codes.append(code)
            raise FitError("fitted pole in the right half-plane")
        return super().__call__(code)


def test_code_without_a_fit_is_left_out():
    # f0 rises to 9.3 MHz near code 40 and cannot be fitted from code 50 up, short of 10 MHz
    curve = lambda code: 9.3e6 - 1e3 * (code - 40) ** 2
    evaluate = Unfit(curve, range(50, 64))
    result = search(evaluate, target=10e6)
    assert not result.rising
    assert result.unfit and all(code >= 50 for code in result.unfit)
    assert set(result.runs).isdisjoint(result.unfit)
    assert len(evaluate.codes) == len(set(evaluate.codes)) <= 8
    assert result.code == max(result.runs, key=curve)
    assert abs(result.code - 40) <= 5


def test_unfit_code_below_the_crossing_still_reports_the_nearest():
    curve = power_law(0.75)
    evaluate = Unfit(curve, {0, 1, 2})
    result = search(evaluate, target=curve(0) * 1.01)
    assert not result.rising
    assert result.code not in result.unfit
    assert result.code == min(result.runs, key=lambda code: abs(math.log(curve(code) / (curve(0) * 1.01))))


def test_unfit_nominal_code_raises():
    with pytest.raises(TrimError, match="cannot be fitted"):
        search(Unfit(power_law(0.75), {21}), target=10e6)


def test_run_budget_raises():
    evaluate = Counter(power_law(0.75))
    with pytest.raises(TrimError, match="2 runs"):
        search(evaluate, target=8.1e6, max_runs=2)
    assert len(evaluate.codes) == 2


def test_bad_f0_raises():
    with pytest.raises(TrimError):
        search(Counter(lambda code: math.nan), target=9e6)


def test_nominal_outside_range_raises():
    with pytest.raises(TrimError):
        search(Counter(power_law(0.75)), nominal=64)
