import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

MIN_POINTS = 10

# A pole beyond this is the fit's way of leaving it out: at 10 MHz it adds 0.06 degrees
FASTEST_POLE_HZ = 10e9


class OtaFitError(RuntimeError):
    pass


def two_pole(freq, gm, fp1, fp2):
    s = 1j * np.asarray(freq, dtype=float)
    return gm / ((1 + s / fp1) * (1 + s / fp2))


@dataclass(frozen=True)
class GmFit:
    gm: float           # low-frequency transconductance (S)
    fp1: float          # lower pole (Hz)
    fp2: float
    error: float        # largest |log(fitted / measured)| over the fitted points
    points: int

    def response(self, freq):
        return two_pole(freq, self.gm, self.fp1, self.fp2)


def _checked(freq, values, what):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise OtaFitError(f"frequency and {what} differ in shape")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise OtaFitError(f"the {what} holds a value that is not a number")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise OtaFitError("the frequencies do not rise from above zero")
    return freq, values


# TRANSCONDUCTANCE

def fit_gm(freq, gm, top):
    """Fit gm / ((1 + jf/fp1)(1 + jf/fp2)) with real poles to a measured gm(f) up to TOP."""
    freq, gm = _checked(freq, gm, "transconductance")
    inside = freq <= top * (1 + 1e-9)
    if inside.sum() < MIN_POINTS:
        raise OtaFitError(f"only {inside.sum()} points up to {top:.4g} Hz")
    freq, gm = freq[inside], gm[inside]
    if np.any(gm == 0):
        raise OtaFitError("the transconductance is zero at some point")
    if gm[0].real <= 0:
        raise OtaFitError(f"gm at {freq[0]:.4g} Hz is {gm[0]:.4g} S: the current leaves the output "
                          "when the + input rises")

    # Time constants in units of 1/top keep the three unknowns of similar size
    scale = top
    shortest = scale / FASTEST_POLE_HZ

    def residual(params):
        level, first, second = params
        ratio = two_pole(freq, math.exp(level), scale / first, scale / second) / gm
        logarithm = np.log(ratio)
        return np.concatenate([logarithm.real, logarithm.imag])

    # Starts from the phase at the top of the range, split between the poles in a few ways
    lag = max(-math.tan(np.angle(gm[-1])) if abs(np.angle(gm[-1])) < math.pi / 2 else 1.0, 1e-3)
    level = math.log(abs(gm[0]))
    best = None
    for share in (0.5, 0.8, 0.95):
        start = [level, max(lag * share, shortest * 2), max(lag * (1 - share), shortest * 2)]
        result = least_squares(residual, start, bounds=([-np.inf, shortest, shortest], np.inf),
                               xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=5000)
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise OtaFitError("the two-pole fit of gm did not converge")

    level, first, second = best.x
    slow, fast = sorted((first, second), reverse=True)
    fit = GmFit(gm=math.exp(level), fp1=scale / slow, fp2=scale / fast, error=0.0,
                points=len(freq))
    error = float(np.max(np.abs(np.log(fit.response(freq) / gm))))
    return GmFit(fit.gm, fit.fp1, fit.fp2, error, fit.points)


# ADMITTANCE

def at_point(freq, values, at, tolerance=1e-6):
    """Value at a frequency that must be a point of the sweep."""
    freq, values = _checked(freq, values, "response")
    index = int(np.argmin(np.abs(freq / at - 1)))
    if abs(freq[index] / at - 1) > tolerance:
        raise OtaFitError(f"{at:g} Hz is not a point of the sweep")
    return values[index]


def admittance(freq, source_current, at, volts=1.0):
    """Conductance and capacitance into a pin driven by an AC voltage source of VOLTS.

    SOURCE_CURRENT is ngspice's current of that source, which flows from the pin into the source,
    so the current into the pin is its negative.
    """
    current = -at_point(freq, source_current, at)
    value = current / volts
    return float(value.real), float(value.imag / (2 * math.pi * at))


# LARGE SIGNAL

SLOPE_SPAN = 20e-3      # V either side of the centre for the small-signal slope
LEAST_COMPRESSION = 1e-2    # ilim at most 100 times the largest current seen


def compression(v, gm, ilim, knee):
    """ilim tanh(u + knee u^3) with u = gm v / ilim, the model's large-signal transconductance."""
    drive = gm * np.asarray(v, dtype=float) / ilim
    return ilim * np.tanh(drive + knee * drive ** 3)


@dataclass(frozen=True)
class CompressionFit:
    gm: float           # slope at the centre (S)
    ilim: float         # output current limit (A)
    knee: float
    offset_v: float     # input at which the output crosses its centre
    offset_a: float     # output current there
    error: float        # largest |fitted - measured| over ilim
    points: int

    def current(self, v):
        return self.offset_a + compression(np.asarray(v) - self.offset_v, self.gm, self.ilim,
                                           self.knee)


def fit_compression(v, current, span=SLOPE_SPAN):
    """Fit the model's compression to a DC sweep of the output current against the input.

    gm is held at the sweep's own slope at the centre, taken from a cubic over +/-SPAN, so that
    only the limit, the knee and the offsets are left to the fit.
    """
    v = np.asarray(v, dtype=float)
    current = np.asarray(current, dtype=float)
    if v.ndim != 1 or v.shape != current.shape:
        raise OtaFitError("input and output current differ in shape")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise OtaFitError("the sweep holds a value that is not a number")
    if len(v) < MIN_POINTS or np.any(np.diff(v) <= 0):
        raise OtaFitError("the input does not rise over enough points")
    if not (v[0] < -span and v[-1] > span):
        raise OtaFitError(f"the sweep does not reach {span:g} V on both sides of the centre")

    centre = np.abs(v) <= span
    if centre.sum() < 5:
        raise OtaFitError(f"fewer than 5 points within {span:g} V of the centre")
    gm = float(np.polyfit(v[centre], current[centre], 3)[-2])
    if gm <= 0:
        raise OtaFitError(f"the slope at the centre is {gm:.4g} S: the current leaves the output "
                          "when the + input rises")

    largest = float(np.max(np.abs(current)))
    start_offset = float(current[np.argmin(np.abs(v))])

    def residual(params):
        ilim, knee, offset_v, offset_a = params
        fitted = offset_a + compression(v - offset_v, gm, ilim, knee)
        return (fitted - current) / largest

    low = [0.5 * largest, 0.0, -span, -largest]
    high = [largest / LEAST_COMPRESSION, 10.0, span, largest]
    result = least_squares(residual, [1.2 * largest, 0.1, 0.0, start_offset], bounds=(low, high),
                           x_scale=[largest, 0.1, span, largest], xtol=1e-12, ftol=1e-12,
                           gtol=1e-12, max_nfev=5000)
    if not result.success:
        raise OtaFitError("the compression fit did not converge")
    ilim, knee, offset_v, offset_a = (float(value) for value in result.x)
    if ilim > 0.5 * high[0]:
        raise OtaFitError("the sweep shows no compression of the output current")
    error = float(np.max(np.abs(result.fun))) * largest / ilim
    return CompressionFit(gm, ilim, knee, offset_v, offset_a, error, len(v))
