import math
from dataclasses import dataclass

import numpy as np

from .fit import wrap_degrees
from .spice import base_net


class MeasureError(RuntimeError):
    pass


def db(value):
    return 20 * np.log10(np.abs(value))


# AC RESPONSE

def peak(freq, h):
    """Peak frequency and level (dB), refined by a parabola in log frequency."""
    freq = np.asarray(freq, dtype=float)
    level = db(h)
    top = int(np.argmax(level))
    if top in (0, len(freq) - 1):
        raise MeasureError("the response peaks at the edge of the sweep")
    x = np.log(freq[top - 1:top + 2])
    y = level[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(freq[top]), float(level[top])
    offset = -b / (2 * a)
    return float(freq[top] * math.exp(offset)), float(c - b * b / (4 * a))


def value_at(freq, h, at, tolerance=1e-6):
    """Response at a frequency that must be a point of the sweep."""
    freq = np.asarray(freq, dtype=float)
    index = int(np.argmin(np.abs(freq / at - 1)))
    if abs(freq[index] / at - 1) > tolerance:
        raise MeasureError(f"{at:g} Hz is not a point of the sweep")
    return np.asarray(h)[index]


def rejection_db(freq, h, at=1e6):
    """Peak level of the response less its level at AT (an exact sweep point)."""
    return peak(freq, h)[1] - float(db(value_at(freq, h, at)))


# TRANSIENT

def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise MeasureError("time and signal differ in shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def _last_cycles(time, signal, freq, cycles, samples_per_cycle):
    time, signal = _waveform(time, signal)
    period = 1.0 / freq
    start = time[-1] - cycles * period
    if start < time[0]:
        raise MeasureError(f"the waveform is shorter than {cycles} cycles")

    # Uniform grid over whole cycles, end point left out
    count = cycles * samples_per_cycle
    uniform = start + np.arange(count) * (period / samples_per_cycle)
    return uniform, np.interp(uniform, time, signal)


def tone_phasor(time, signal, freq, cycles, samples_per_cycle=256):
    """Complex amplitude A of the tone, signal ~ Re(A exp(j 2 pi f t)), over the last cycles."""
    uniform, values = _last_cycles(time, signal, freq, cycles, samples_per_cycle)
    omega = 2 * math.pi * freq
    middle = uniform - uniform.mean()
    basis = np.column_stack([
        np.cos(omega * uniform), np.sin(omega * uniform), np.ones_like(uniform), middle])
    cosine, sine, _, _ = np.linalg.lstsq(basis, values, rcond=None)[0]
    return complex(cosine, -sine)


def sine_phasor(peak_value, freq, delay=0.0):
    """Complex amplitude of peak sin(2 pi f (t - delay)), as a SIN source makes it."""
    return peak_value * complex(math.cos(-math.pi / 2 - 2 * math.pi * freq * delay),
                                math.sin(-math.pi / 2 - 2 * math.pi * freq * delay))


def gain_phase_error(measured, reference):
    """Magnitudes of the gain error (dB) and of the wrapped phase error (degrees)."""
    ratio = complex(measured) / complex(reference)
    if ratio == 0 or not math.isfinite(abs(ratio)):
        raise MeasureError("the gain ratio is zero or not a number")
    gain_error = abs(20 * math.log10(abs(ratio)))
    phase_error = abs(float(wrap_degrees(math.degrees(math.atan2(ratio.imag, ratio.real)))))
    return gain_error, phase_error


def thd(time, signal, freq, cycles, harmonics=9, samples_per_cycle=256):
    """Total harmonic distortion (ratio, harmonics 2 to HARMONICS) from a DFT over whole cycles."""
    if samples_per_cycle <= 2 * harmonics:
        raise MeasureError("too few samples per cycle for the harmonics")
    _, values = _last_cycles(time, signal, freq, cycles, samples_per_cycle)
    spectrum = np.fft.rfft(values - values.mean())
    fundamental = abs(spectrum[cycles])
    if fundamental == 0:
        raise MeasureError("no fundamental in the waveform")
    power = sum(abs(spectrum[order * cycles]) ** 2 for order in range(2, harmonics + 1))
    return math.sqrt(power) / fundamental


# OPERATING POINT AND NOISE

def saturation_margin(devices, min_current=1e-6):
    """Least |vds| - |vdss| over devices carrying more than MIN_CURRENT, and its device.

    devices maps a name to (vds, vdss, ids).
    """
    worst = None
    for name, (vds, vdss, ids) in devices.items():
        if abs(ids) <= min_current:
            continue
        margin = abs(vds) - abs(vdss)
        if worst is None or margin < worst[0]:
            worst = (margin, name)
    if worst is None:
        raise MeasureError(f"no device carries more than {min_current:g} A")
    return worst


def device_totals(noise):
    """Per-device totals among ngspice noise vectors (generators carry a suffix on the device name)."""
    names = [name for name in noise if name != "spectrum"]
    totals = {}
    for name in names:
        if any(name.startswith(other + "_") for other in names if other != name):
            continue
        totals[name] = noise[name]
    return totals


def noise_shares(noise, groups, tolerance=0.01):
    """Share (%) of the output noise power from each group of devices.

    noise maps device and generator names (the onoise_ prefix removed) and 'spectrum' (the total)
    to densities at one frequency. groups maps a group name to a test on the device name.
    """
    if "spectrum" not in noise:
        raise MeasureError("no total output noise")
    total = noise["spectrum"] ** 2
    totals = device_totals(noise)
    summed = sum(value ** 2 for value in totals.values())
    if total <= 0 or abs(summed / total - 1) > tolerance:
        raise MeasureError(
            f"device noise adds up to {summed:.4g} V^2/Hz against a total of {total:.4g} V^2/Hz")
    shares = {}
    for group, member in groups.items():
        power = sum(value ** 2 for name, value in totals.items() if member(name))
        shares[group] = 100 * power / total
    return shares


# STEP UNDER A TONE

def moving_average(time, signal, freq, samples_per_cycle=256):
    """Mean over the period of FREQ that ends at each point of a uniform grid.

    A tone at FREQ and its harmonics average out exactly, so what is left is the baseline. Each
    mean is placed at the end of its window, so that nothing after a step shows before it.
    """
    time, signal = _waveform(time, signal)
    period = 1.0 / freq
    count = int(math.floor((time[-1] - time[0]) / period * samples_per_cycle)) + 1
    if count <= samples_per_cycle:
        raise MeasureError("the waveform is shorter than one cycle")
    uniform = time[0] + np.arange(count) * (period / samples_per_cycle)
    values = np.interp(uniform, time, signal)
    sums = np.concatenate([[0.0], np.cumsum(values)])
    means = (sums[samples_per_cycle:] - sums[:-samples_per_cycle]) / samples_per_cycle
    return uniform[samples_per_cycle - 1:], means


@dataclass(frozen=True)
class StepResponse:
    baseline_before: float  # mean over the cycles before the step
    baseline_after: float   # mean over the last cycles
    peak: float             # baseline's largest departure from baseline_before, signed
    peak_time: float        # end of that window, from the step
    excursion: float        # largest |signal - baseline_before| after the step
    settle_time: float      # from the step until the baseline stays within the band of its end
    settled: bool           # False when the baseline leaves the band within the last cycles
    tone_before: float      # amplitude over the cycles before the step
    tone_after: float       # amplitude over the last cycles


def step_response(time, signal, freq, start, cycles, band_fraction, samples_per_cycle=256):
    """Baseline and tone of SIGNAL, a tone at FREQ with a step at START, over CYCLES before it and
    the last CYCLES of the run. The baseline settles once it stays within BAND_FRACTION of the tone's
    amplitude before the step."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    period = 1.0 / freq
    if not time[0] + cycles * period <= start <= time[-1] - 2 * cycles * period:
        raise MeasureError(f"the step needs {cycles} cycles before it and {2 * cycles} after it")

    # Tone and baseline before the step, over whole cycles that end at the step
    before = time <= start
    before_time = np.append(time[before], start) if time[before][-1] < start else time[before]
    before_signal = np.interp(before_time, time, signal)
    tone_before = abs(tone_phasor(before_time, before_signal, freq, cycles, samples_per_cycle))
    _, values = _last_cycles(before_time, before_signal, freq, cycles, samples_per_cycle)
    baseline_before = float(values.mean())

    # Tone and baseline at the end
    tone_after = abs(tone_phasor(time, signal, freq, cycles, samples_per_cycle))
    _, values = _last_cycles(time, signal, freq, cycles, samples_per_cycle)
    baseline_after = float(values.mean())
    if tone_before == 0:
        raise MeasureError("no tone before the step")

    # Baseline after the step
    ends, means = moving_average(time, signal, freq, samples_per_cycle)
    after = ends >= start
    ends, means = ends[after], means[after]
    departure = means - baseline_before
    top = int(np.argmax(np.abs(departure)))
    outside = np.nonzero(np.abs(means - baseline_after) > band_fraction * tone_before)[0]
    last = ends[outside[-1]] if len(outside) else start
    settled = last < time[-1] - cycles * period
    excursion = float(np.max(np.abs(signal[time >= start] - baseline_before)))
    return StepResponse(baseline_before, baseline_after, float(departure[top]),
                        float(ends[top] - start), excursion, float(last - start),
                        bool(settled), float(tone_before), float(tone_after))


# TAIL CURRENTS

def tail_groups(devices, gate, supply):
    """Tail net -> names of the devices with their gate on GATE between that net and SUPPLY.

    A drawn tail is several finger devices, so they are grouped by the net they share. Nets are
    taken by their base names, since an extraction with resistance puts each finger on a piece.
    """
    groups = {}
    for name, terminals in devices.items():
        drain, gate_net, source, _ = (base_net(node) for node in terminals)
        if gate_net != gate:
            continue
        if (drain == supply) == (source == supply):
            raise MeasureError(f"{name} has its gate on {gate} but does not sit between a node and {supply}")
        node = source if drain == supply else drain
        groups.setdefault(node, []).append(name)
    if not groups:
        raise MeasureError(f"no device has its gate on {gate}")
    return groups


def tail_currents(groups, currents):
    """Tail node -> the summed magnitude of its devices' currents."""
    try:
        return {node: sum(abs(currents[name]) for name in names) for node, names in groups.items()}
    except KeyError as missing:
        raise MeasureError(f"no current for {missing.args[0]}") from None
