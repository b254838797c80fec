import math

import numpy as np
import pytest

from mintrio.harmonics import harmonic_ratios
from mintrio.measure import MeasureError

FREQ = 10e6


def waveform(hd2=0.0, hd3=0.0, cycles=20, points_per_cycle=400, offset=25e-6):
    time = np.arange(cycles * points_per_cycle + 1) / (FREQ * points_per_cycle)
    phase = 2 * math.pi * FREQ * time
    signal = offset + 16e-6 * (np.sin(phase + 0.3) + hd2 * np.cos(2 * phase + 1.1)
                               + hd3 * np.sin(3 * phase - 0.7))
    return time, signal


def test_third_harmonic_of_one_percent_reads_one_percent():
    ratios = harmonic_ratios(*waveform(hd3=0.01), FREQ, 10)
    assert ratios[3] == pytest.approx(0.01, rel=1e-3)
    assert ratios[2] < 1e-6


def test_orders_are_not_swapped():
    ratios = harmonic_ratios(*waveform(hd2=0.003, hd3=0.012), FREQ, 10)
    assert ratios[2] == pytest.approx(0.003, rel=1e-3)
    assert ratios[3] == pytest.approx(0.012, rel=1e-3)
    ratios = harmonic_ratios(*waveform(hd2=0.012, hd3=0.003), FREQ, 10)
    assert ratios[2] == pytest.approx(0.012, rel=1e-3)
    assert ratios[3] == pytest.approx(0.003, rel=1e-3)


def test_factor_of_two_is_caught():
    single = harmonic_ratios(*waveform(hd3=0.01), FREQ, 10)[3]
    double = harmonic_ratios(*waveform(hd3=0.02), FREQ, 10)[3]
    assert double / single == pytest.approx(2, rel=1e-3)
    assert single != pytest.approx(0.02, rel=0.2)
    assert single != pytest.approx(0.005, rel=0.2)


def test_uneven_time_steps_are_resampled():
    time, signal = waveform(hd3=0.01, points_per_cycle=2000)
    keep = np.sort(np.random.default_rng(1).choice(len(time), len(time) // 3, replace=False))
    keep[-1] = len(time) - 1
    ratios = harmonic_ratios(time[keep], signal[keep], FREQ, 10)
    assert ratios[3] == pytest.approx(0.01, rel=0.01)


def test_missing_waveform_fails():
    with pytest.raises(MeasureError):
        harmonic_ratios([], [], FREQ, 10)


def test_short_waveform_fails():
    time, signal = waveform(hd3=0.01, cycles=5)
    with pytest.raises(MeasureError):
        harmonic_ratios(time, signal, FREQ, 10)


def test_garbled_waveform_fails():
    time, signal = waveform(hd3=0.01)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        harmonic_ratios(time, broken, FREQ, 10)
    with pytest.raises(MeasureError):
        harmonic_ratios(time[::-1], signal, FREQ, 10)
    with pytest.raises(MeasureError):
        harmonic_ratios(time, signal[:-3], FREQ, 10)


def test_waveform_without_the_tone_fails():
    time, _ = waveform()
    noise = np.random.default_rng(2).normal(0, 1e-6, len(time))
    with pytest.raises(MeasureError):
        harmonic_ratios(time, noise, FREQ, 10)
    with pytest.raises(MeasureError):
        harmonic_ratios(time, np.full(len(time), 25e-6), FREQ, 10)


def test_bad_orders_fail():
    time, signal = waveform(hd3=0.01)
    with pytest.raises(MeasureError):
        harmonic_ratios(time, signal, FREQ, 10, orders=(1, 3))
    with pytest.raises(MeasureError):
        harmonic_ratios(time, signal, FREQ, 10, orders=(3, 200))
