import math

import numpy as np
import pytest

from mintrio import spice
from mintrio.ota_fit import (FASTEST_POLE_HZ, OtaFitError, admittance, at_point, compression,
                              fit_compression, fit_gm, two_pole)

FREQ = np.logspace(5, 9, 81)
TOP = 100e6


# TWO-POLE FIT OF GM

@pytest.mark.parametrize("fp1, fp2", [(200e6, 900e6), (900e6, 200e6), (488e6, 488e6), (60e6, 3e9)])
def test_known_pole_pair_is_recovered(fp1, fp2):
    fit = fit_gm(FREQ, two_pole(FREQ, 0.4e-3, fp1, fp2), TOP)
    assert fit.gm == pytest.approx(0.4e-3, rel=1e-6)
    assert fit.fp1 == pytest.approx(min(fp1, fp2), rel=1e-4)
    assert fit.fp2 == pytest.approx(max(fp1, fp2), rel=1e-4)
    assert fit.error < 1e-6
    assert fit.points == 61


def test_gm_is_not_halved_or_doubled():
    fit = fit_gm(FREQ, two_pole(FREQ, 0.8e-3, 300e6, 700e6), TOP)
    assert fit.gm == pytest.approx(0.8e-3, rel=1e-6)


def test_single_pole_leaves_the_second_at_the_fastest():
    # The second pole stops at FASTEST_POLE_HZ and the first moves up to keep the same lag
    fit = fit_gm(FREQ, 0.4e-3 / (1 + 1j * FREQ / 250e6), TOP)
    assert fit.fp2 == pytest.approx(FASTEST_POLE_HZ, rel=1e-3)
    assert 1 / fit.fp1 + 1 / fit.fp2 == pytest.approx(1 / 250e6, rel=1e-3)
    assert fit.error < 1e-2


def test_excess_phase_gives_a_double_pole_and_shows_in_the_error():
    # Two poles and a delay of 0.3 ns: real poles can't follow the extra phase at 100 MHz
    gm = two_pole(FREQ, 0.4e-3, 400e6, 900e6) * np.exp(-2j * math.pi * FREQ * 0.3e-9)
    fit = fit_gm(FREQ, gm, TOP)
    assert fit.fp1 == pytest.approx(fit.fp2, rel=1e-4)
    assert fit.error > 2e-2


def test_gm_of_the_wrong_sign_fails():
    with pytest.raises(OtaFitError, match="leaves the output"):
        fit_gm(FREQ, -two_pole(FREQ, 0.4e-3, 300e6, 700e6), TOP)


def test_garbled_gm_fails():
    gm = two_pole(FREQ, 0.4e-3, 300e6, 700e6)
    broken = gm.copy()
    broken[5] = np.nan
    with pytest.raises(OtaFitError):
        fit_gm(FREQ, broken, TOP)
    broken = gm.copy()
    broken[5] = 0
    with pytest.raises(OtaFitError):
        fit_gm(FREQ, broken, TOP)
    with pytest.raises(OtaFitError):
        fit_gm(FREQ[:-1], gm, TOP)
    with pytest.raises(OtaFitError):
        fit_gm(FREQ[::-1], gm[::-1], TOP)
    with pytest.raises(OtaFitError, match="points"):
        fit_gm(FREQ, gm, 2e5)


# ADMITTANCE

def test_value_must_be_a_point_of_the_sweep():
    values = two_pole(FREQ, 1.0, 1e8, 1e9)
    assert at_point(FREQ, values, 10e6) == values[40]
    with pytest.raises(OtaFitError, match="not a point"):
        at_point(FREQ, values, 12e6)


def test_conductance_and_capacitance_of_a_load():
    # A source driving 10 MOhm in parallel with 15 fF: ngspice's source current is negative
    load = 1 / 10e6 + 2j * math.pi * FREQ * 15e-15
    conductance, capacitance = admittance(FREQ, -load, 10e6)
    assert conductance == pytest.approx(1e-7, rel=1e-9)
    assert capacitance == pytest.approx(15e-15, rel=1e-9)

    # A pin that returns current into the source reads as negative, and the bench refuses it
    conductance, capacitance = admittance(FREQ, load, 10e6)
    assert conductance < 0 and capacitance < 0


@pytest.mark.ngspice
def test_conductance_sign_from_ngspice(tmp_path):
    text = "\n".join([
        "admittance of a load",
        "Vout out 0 DC 1 AC 1",
        "Rload out 0 10meg",
        "Cload out 0 15f",
        ".control",
        "ac dec 20 100k 1g",
        "set filetype=ascii",
        "write load.raw i(vout)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(tmp_path, "load", text, outputs=("load.raw",), osdi=False)
    plot = spice.read_raw(tmp_path / "load.raw")[-1]
    conductance, capacitance = admittance(plot["frequency"].real, plot["i(vout)"], 10e6)
    assert conductance == pytest.approx(1e-7, rel=1e-6)
    assert capacitance == pytest.approx(15e-15, rel=1e-6)


# COMPRESSION

SWEEP = np.linspace(-0.25, 0.25, 201)


@pytest.mark.parametrize("ilim, knee", [(33.5e-6, 0.12), (60e-6, 0.0), (20e-6, 0.4)])
def test_known_compression_is_recovered(ilim, knee):
    current = 2e-7 + compression(SWEEP - 0.7e-3, 0.355e-3, ilim, knee)
    fit = fit_compression(SWEEP, current)
    assert fit.gm == pytest.approx(0.355e-3, rel=2e-3)
    assert fit.ilim == pytest.approx(ilim, rel=1e-2)
    assert fit.knee == pytest.approx(knee, abs=1e-2)
    assert fit.offset_v == pytest.approx(0.7e-3, abs=2e-5)
    assert fit.error < 1e-3
    assert fit.points == 201


def test_compression_keeps_the_slope_and_saturates_at_the_limit():
    assert compression(1e-6, 0.4e-3, 30e-6, 0.1) == pytest.approx(0.4e-9, rel=1e-6)
    assert compression(10.0, 0.4e-3, 30e-6, 0.1) == pytest.approx(30e-6, rel=1e-9)
    assert compression(-10.0, 0.4e-3, 30e-6, 0.1) == pytest.approx(-30e-6, rel=1e-9)
    # A sharper knee compresses less at small inputs
    assert compression(0.05, 0.4e-3, 30e-6, 0.3) > compression(0.05, 0.4e-3, 30e-6, 0.0)


def test_halved_limit_is_not_taken_for_the_true_one():
    fit = fit_compression(SWEEP, compression(SWEEP, 0.355e-3, 17e-6, 0.12))
    assert fit.ilim == pytest.approx(17e-6, rel=1e-2)


def test_straight_or_inverted_transfer_fails():
    with pytest.raises(OtaFitError, match="no compression"):
        fit_compression(SWEEP, 0.355e-3 * SWEEP)
    with pytest.raises(OtaFitError, match="leaves the output"):
        fit_compression(SWEEP, -compression(SWEEP, 0.355e-3, 33.5e-6, 0.12))


def test_garbled_or_short_sweep_fails():
    current = compression(SWEEP, 0.355e-3, 33.5e-6, 0.12)
    broken = current.copy()
    broken[7] = np.nan
    with pytest.raises(OtaFitError):
        fit_compression(SWEEP, broken)
    with pytest.raises(OtaFitError):
        fit_compression(SWEEP[:-1], current)
    with pytest.raises(OtaFitError):
        fit_compression(SWEEP[::-1], current[::-1])
    with pytest.raises(OtaFitError, match="both sides"):
        fit_compression(SWEEP[100:], current[100:])
