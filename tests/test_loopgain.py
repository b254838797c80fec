import math

import numpy as np
import pytest
from scipy.optimize import brentq

from benches import loopgain
from benches.loopgain import (LoopError, current_ratio, loop_gain, margins, peak_gain, peak_gain_db,
                              phase_margin)
from mintrio.spice import SimulationError

FREQ = np.logspace(3, 10, 701)


def two_pole(freq, gain, first, second):
    s = 2j * np.pi * np.asarray(freq)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def probe_runs(freq, amplifier, output_impedance, input_admittance):
    """Ratios seen at a probe between a driver (gain -A, output impedance Zo) and a load Yi."""
    loading = output_impedance * input_admittance
    tv = amplifier + loading
    node = 1 / (input_admittance + (1 + amplifier) / output_impedance)
    current = -(1 + amplifier) * node / output_impedance
    return tv, current


def analytic_margin(freq, gain):
    level = lambda x: abs(gain(np.array([math.exp(x)]))[0]) - 1
    crossing = math.exp(brentq(level, math.log(freq[0]), math.log(freq[-1])))
    angle = np.angle(gain(np.array([crossing]))[0], deg=True)
    return 180 + angle


def test_integrator_has_90_degrees():
    gain = 1e7 / (1j * FREQ)
    assert phase_margin(FREQ, gain) == pytest.approx(90, abs=0.01)


def test_two_poles_against_analytic_margin():
    gain = lambda f: two_pole(f, 1000, 1e4, 3e7)
    expected = analytic_margin(FREQ, gain)
    assert 30 < expected < 80
    assert phase_margin(FREQ, gain(FREQ)) == pytest.approx(expected, abs=0.1)


def test_probe_ratios_recover_the_loaded_loop_gain():
    amplifier = two_pole(FREQ, 1000, 1e4, 3e7)
    output_impedance = 5e3 / (1 + 1j * FREQ / 1e8)
    input_admittance = 2j * np.pi * FREQ * 1e-12 + 1e-5
    tv, current = probe_runs(FREQ, amplifier, output_impedance, input_admittance)
    expected = amplifier / (1 + output_impedance * input_admittance)
    assert np.allclose(loop_gain(tv, current_ratio(current)), expected, rtol=1e-9)


def test_swapped_current_sign_is_caught():
    amplifier = two_pole(FREQ, 1000, 1e4, 3e7)
    output_impedance = 5e3 + 0 * FREQ
    input_admittance = 1e-4 + 0 * FREQ
    tv, current = probe_runs(FREQ, amplifier, output_impedance, input_admittance)
    right = phase_margin(FREQ, loop_gain(tv, current_ratio(current)))
    wrong = loop_gain(tv, current_ratio(-current))
    assert not np.allclose(wrong, loop_gain(tv, current_ratio(current)), rtol=0.1)
    assert right == pytest.approx(analytic_margin(
        FREQ, lambda f: two_pole(f, 1000, 1e4, 3e7) / 1.5), abs=0.1)


def test_phase_a_turn_off_is_wrapped():
    gain = two_pole(FREQ, 1000, 1e4, 3e7)
    shifted = gain * np.exp(2j * np.pi)
    assert phase_margin(FREQ, shifted) == pytest.approx(phase_margin(FREQ, gain), abs=1e-9)


def test_loop_below_unity_fails():
    with pytest.raises(LoopError):
        phase_margin(FREQ, two_pole(FREQ, 0.5, 1e4, 3e7))


def test_value_that_is_not_a_number_fails():
    gain = two_pole(FREQ, 1000, 1e4, 3e7)
    gain[10] = np.nan
    with pytest.raises(LoopError):
        phase_margin(FREQ, gain)


def test_missing_runs_fail(tmp_path):
    with pytest.raises(SimulationError):
        margins(tmp_path)


def test_peak_gain_of_a_loop_below_unity():
    gain = two_pole(FREQ, 0.5, 1e4, 3e7)
    assert peak_gain_db(gain) == pytest.approx(20 * math.log10(0.5), abs=0.05)
    assert peak_gain_db(gain[::-1]) == pytest.approx(peak_gain_db(gain), abs=1e-12)


def test_peak_gain_takes_a_resonance():
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 1e6
    gain = 0.1 * w0 ** 2 / (s ** 2 + s * w0 / 20 + w0 ** 2)
    assert peak_gain_db(gain) == pytest.approx(20 * math.log10(0.1 * 20), abs=0.05)


def test_peak_gain_of_nothing_fails():
    with pytest.raises(LoopError):
        peak_gain_db(np.array([], dtype=complex))
    with pytest.raises(LoopError):
        peak_gain_db(np.array([0.5, np.nan]))


def test_peak_gain_gives_its_frequency():
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * 3e6
    gain = 0.1 * w0 ** 2 / (s ** 2 + s * w0 / 4 + w0 ** 2)
    level, where = peak_gain(FREQ, gain)
    assert level == pytest.approx(20 * math.log10(0.4 / math.sqrt(1 - 1 / 64)), abs=0.02)
    assert where == pytest.approx(3e6 * math.sqrt(1 - 1 / 32), rel=0.015)
    assert peak_gain(FREQ[::-1], gain[::-1]) == pytest.approx((level, where), rel=1e-9)
    with pytest.raises(LoopError):
        peak_gain(FREQ[:-1], gain)


# RUNS OF KNOWN LOOPS

def resonance(level_db, centre):
    """Second-order loop with Q = 4 that peaks at LEVEL_DB."""
    s = 2j * np.pi * FREQ
    w0 = 2 * np.pi * centre
    peak = 4 / math.sqrt(1 - 1 / 64)
    return 10 ** (level_db / 20) / peak * w0 ** 2 / (s ** 2 + s * w0 / 4 + w0 ** 2)


def write_raw(path, freq, vectors):
    names = ["frequency", *vectors]
    columns = [freq, *vectors.values()]
    lines = ["Title: loop", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {len(freq)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(len(freq)):
        values = [complex(column[point]) for column in columns]
        lines.append(f" {point}\t{values[0].real:.15e},{values[0].imag:.15e}")
        lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_runs(folder, loops):
    """Raw files of every probe, each loop T given by probe name and device tag."""
    output_impedance = 5e3 + 0 * FREQ
    input_admittance = 2j * np.pi * FREQ * 1e-12 + 1e-5
    loading = 1 + output_impedance * input_admittance
    for probe, tags in loopgain.RUNS:
        voltages, currents = {}, {}
        for name in tags:
            amplifier = loops[probe.name][name] * loading
            tv, current = probe_runs(FREQ, amplifier, output_impedance, input_admittance)
            driver, load = probe.voltages(name)
            voltages[driver] = -tv
            voltages[load] = np.ones_like(FREQ)
            currents[probe.current(name)] = current
        write_raw(folder / f"{probe.name}_v.raw", FREQ, voltages)
        write_raw(folder / f"{probe.name}_i.raw", FREQ, currents)


def known_loops(order):
    """Follower loops with about 56, 75 and 86 degrees and bias loops peaking at -30, -20 and -10 dB,
    at the codes in ORDER."""
    loops = {"lp1": {}, "lp2": {}, "lpb": {}, "lpt": {}}
    for rank, code in enumerate(order):
        iref, track = loopgain.tag(code), loopgain.tag(code, 1)
        loops["lp1"][iref] = two_pole(FREQ, 1000, 1e5, (1.2e8, 3.5e8, 1.6e9)[rank])
        loops["lp2"][iref] = two_pole(FREQ, 1000, 1e5, 1.6e9)
        loops["lpb"][iref] = resonance((-30, -20, -10)[rank], 1e6)
        loops["lpb"][track] = resonance((-25, -15, -5)[rank], 2e6)
        loops["lpt"][track] = resonance((-12, -9, -3)[rank], (1e6, 5e6, 2e7)[rank])
    return loops


@pytest.mark.parametrize("order", [(0, 21, 63), (63, 21, 0)])
def test_margins_of_known_loops(tmp_path, order):
    loops = known_loops(order)
    write_runs(tmp_path, loops)
    figures = margins(tmp_path)
    worst = order[0]
    expected = analytic_margin(FREQ, lambda f: two_pole(f, 1000, 1e5, 1.2e8))
    assert figures[f"pm_g1_code{worst}_deg"] == pytest.approx(expected, abs=0.2)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.2)
    assert figures[f"pm_g1_code{order[-1]}_deg"] > 85
    assert figures["pm_g2_deg"] > 85
    assert figures["bias_loop_gain_db"] == pytest.approx(-10, abs=0.05)
    assert figures["track_bias_loop_gain_db"] == pytest.approx(-5, abs=0.05)
    assert figures["track_loop_gain_db"] == pytest.approx(-3, abs=0.05)
    assert figures["track_loop_peak_khz"] == pytest.approx(20e3 * math.sqrt(1 - 1 / 32), rel=0.015)


def test_run_without_a_device_fails(tmp_path):
    write_runs(tmp_path, known_loops((0, 21, 63)))
    text = (tmp_path / "lpt_i.raw").read_text().replace("xdut21t", "xdut22t")
    (tmp_path / "lpt_i.raw").write_text(text)
    with pytest.raises(SimulationError):
        margins(tmp_path)


def test_runs_on_other_frequencies_fail(tmp_path):
    write_runs(tmp_path, known_loops((0, 21, 63)))
    write_raw(tmp_path / "lpb_i.raw", FREQ[:-1], {"i(v.xdut0.xbias.vlpb)": FREQ[:-1]})
    with pytest.raises(LoopError):
        margins(tmp_path)
