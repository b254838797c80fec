import numpy as np

from .measure import MeasureError, _last_cycles


def harmonic_ratios(time, signal, freq, cycles, orders=(2, 3), samples_per_cycle=256):
    """Amplitude of each harmonic in ORDERS over that of the fundamental, from the last whole cycles."""
    orders = tuple(orders)
    if not orders or min(orders) < 2:
        raise MeasureError("harmonic orders start at 2")
    if samples_per_cycle <= 2 * max(orders):
        raise MeasureError("too few samples per cycle for the harmonics")
    if cycles < 1:
        raise MeasureError("at least one whole cycle is needed")

    _, values = _last_cycles(time, signal, freq, cycles, samples_per_cycle)
    spectrum = np.fft.rfft(values)
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise MeasureError("no fundamental in the waveform")

    # Ratios to a tone that is not the main part of the waveform mean nothing
    tone_power = 2 * (fundamental / len(values)) ** 2
    if tone_power < 0.5 * np.var(values):
        raise MeasureError("the fundamental carries less than half of the waveform's power")
    return {order: float(abs(spectrum[order * cycles]) / fundamental) for order in orders}
