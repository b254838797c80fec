import math
import sys

import numpy as np

from mintrio import bench, spice


def bode(freq, h, centre):
    """Gain (dB) and unwrapped phase (degrees), the phase taken within +-180 at the point nearest CENTRE."""
    freq = np.asarray(freq, dtype=float)
    h = np.asarray(h, dtype=complex)
    if freq.shape != h.shape or freq.ndim != 1 or len(freq) < 2:
        raise bench.BenchError("frequency and response differ in shape")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(freq))) or np.any(h == 0):
        raise bench.BenchError("the response holds a zero or a value that is not a number")
    if np.any(np.diff(freq) <= 0):
        raise bench.BenchError("the frequencies do not rise")
    gain = 20 * np.log10(np.abs(h))
    phase = np.degrees(np.unwrap(np.angle(h)))
    nearest = int(np.argmin(np.abs(np.log(freq / centre))))
    turns = math.ceil((phase[nearest] - 180) / 360)
    return gain, phase - 360 * turns


def run(setup):
    trim = bench.trimmed(setup)
    result = bench.ac_response(setup, trim.code, name="curve")
    plot = spice.read_raw(setup.folder / "curve.raw")[-1]
    freq = plot["frequency"].real
    gain, phase = bode(freq, plot["i(vmeas)"], result.f0)

    figures = {
        "code": trim.code,
        "f0_mhz": result.f0 / 1e6,
        "q": result.fit.q,
        "peak_db": result.peak_db,
        "points": len(freq),
    }
    for index, (point, level, angle) in enumerate(zip(freq, gain, phase)):
        figures[f"freq_mhz_{index}"] = point / 1e6
        figures[f"gain_db_{index}"] = level
        figures[f"phase_deg_{index}"] = angle
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
