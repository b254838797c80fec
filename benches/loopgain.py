import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from mintrio.spice import read_raw

CODES = (0, 21, 63)


class LoopError(RuntimeError):
    pass


def tag(code, track=0):
    """Suffix of the device under test at CODE, with a t when it runs with track = 1."""
    return f"{code}t" if track else f"{code}"


IREF_TAGS = tuple(tag(code) for code in CODES)
TRACK_TAGS = tuple(tag(code, 1) for code in CODES)


@dataclass(frozen=True)
class LoopProbe:
    name: str       # sources v{name} and i{name}
    scope: str      # instance path of the sources
    driver: str     # node on the driving side
    load: str       # node on the loaded side

    def voltages(self, tag):
        return f"v({self.driver.format(tag=tag)})", f"v({self.load.format(tag=tag)})"

    def current(self, tag):
        return f"i(v.{self.scope.format(tag=tag)}.v{self.name})"

    def sources(self, tag):
        scope = self.scope.format(tag=tag)
        return f"@v.{scope}.v{self.name}[acmag]", f"@i.{scope}.i{self.name}[acmag]"


PROBES = {
    "g1": LoopProbe("lp1", "xdut{tag}.xfilter", "xdut{tag}.xfilter.n2", "xdut{tag}.xfilter.g1n"),
    "g2": LoopProbe("lp2", "xdut{tag}.xfilter", "iin{tag}", "xdut{tag}.xfilter.g2n"),
}
BIAS_PROBE = LoopProbe("lpb", "xdut{tag}.xbias", "xdut{tag}.vbpc", "xdut{tag}.xbias.vbpcb")
REFERENCE_PROBE = LoopProbe("lpt", "xdut{tag}.xbias", "xdut{tag}.xbias.tp", "xdut{tag}.xbias.tpb")

# Probe and the devices under test at which it is driven
RUNS = (
    (PROBES["g1"], IREF_TAGS),
    (PROBES["g2"], IREF_TAGS),
    (BIAS_PROBE, IREF_TAGS + TRACK_TAGS),
    (REFERENCE_PROBE, TRACK_TAGS),
)


# LOOP-GAIN MATHS

def loop_gain(tv, ti):
    """Loop gain from the voltage ratio -v(driver)/v(load) and the current ratio -i/(i + 1).

    Positive and large at low frequency for negative feedback.
    """
    return (tv * ti - 1) / (tv + ti + 2)


def current_ratio(current):
    """Current ratio from the probe source's current with 1 A injected on its load side."""
    return -current / (current + 1)


def phase_margin(freq, gain):
    """180 degrees plus the wrapped phase where |T| first falls through 1, in log frequency."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or len(freq) < 2 or not np.all(np.isfinite(gain)):
        raise LoopError("loop gain and frequency differ in shape or hold a value that is not a number")
    level = 20 * np.log10(np.abs(gain))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(falls) == 0:
        raise LoopError("the loop gain never falls through 0 dB")
    i = falls[0]
    fraction = level[i] / (level[i] - level[i + 1])
    phase = np.unwrap(np.angle(gain))
    angle = phase[i] + fraction * (phase[i + 1] - phase[i])
    wrapped = (math.degrees(angle) + 180) % 360 - 180
    return 180 + wrapped


def peak_gain_db(gain):
    """Largest |T| in dB; a loop that stays below 0 dB at every frequency cannot oscillate."""
    gain = np.asarray(gain, dtype=complex)
    if len(gain) == 0 or not np.all(np.isfinite(gain)):
        raise LoopError("the loop gain is empty or holds a value that is not a number")
    return float(20 * np.log10(np.max(np.abs(gain))))


def peak_gain(freq, gain):
    """Largest |T| in dB and the frequency where it lies."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape:
        raise LoopError("loop gain and frequency differ in shape")
    level = peak_gain_db(gain)
    return level, float(freq[np.argmax(np.abs(gain))])


# READING THE RUNS

def probe_gains(folder, probe, tags):
    """Frequency and the loop gain at each device under test, from the two runs of one probe."""
    voltage = read_raw(Path(folder) / f"{probe.name}_v.raw")[-1]
    current = read_raw(Path(folder) / f"{probe.name}_i.raw")[-1]
    freq = voltage["frequency"].real
    if freq.shape != current["frequency"].shape or not np.allclose(freq, current["frequency"].real):
        raise LoopError(f"the two runs of probe {probe.name} differ in frequency")
    gains = {}
    for name in tags:
        driver, load = probe.voltages(name)
        tv = -voltage[driver] / voltage[load]
        ti = current_ratio(current[probe.current(name)])
        gains[name] = loop_gain(tv, ti)
    return freq, gains


def margins(folder):
    figures = {}
    for loop, probe in PROBES.items():
        freq, gains = probe_gains(folder, probe, IREF_TAGS)
        for code in CODES:
            figures[f"pm_{loop}_code{code}_deg"] = phase_margin(freq, gains[tag(code)])
    for loop in PROBES:
        figures[f"pm_{loop}_deg"] = min(figures[f"pm_{loop}_code{code}_deg"] for code in CODES)
    figures["phase_margin_deg"] = min(figures[f"pm_{loop}_deg"] for loop in PROBES)

    _, gains = probe_gains(folder, BIAS_PROBE, IREF_TAGS + TRACK_TAGS)
    figures["bias_loop_gain_db"] = max(peak_gain_db(gains[name]) for name in IREF_TAGS)
    figures["track_bias_loop_gain_db"] = max(peak_gain_db(gains[name]) for name in TRACK_TAGS)

    freq, gains = probe_gains(folder, REFERENCE_PROBE, TRACK_TAGS)
    level, where = max(peak_gain(freq, gains[name]) for name in TRACK_TAGS)
    figures["track_loop_gain_db"] = level
    figures["track_loop_peak_khz"] = where / 1e3
    return figures
