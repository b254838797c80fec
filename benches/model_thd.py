import sys
from dataclasses import replace

from benches import model
from benches.ota_hd3 import fixture as ota_hd3_fixture
from mintrio import bench, measure, spice
from mintrio.fixture import Tone
from mintrio.harmonics import harmonic_ratios

AMPLITUDES_UA = (1, 2, 5, 10, 15, 20)
LINEAR_AMPLITUDE_UA = 5
CYCLES = 40                 # as the thd bench
MEASURED_CYCLES = 20
HARMONICS = 9
STEPS_PER_CYCLE = 400
PROBES = ("v(xdut.xfilter.n3)", "v(xdut.vcm)")

# g4 alone, as benches/ota_hd3.py drives the transistors
G4_PEAK_V = 41e-3
G4_FREQ = 10e6
G4_CYCLES = 20
G4_MEASURED_CYCLES = 10
G4_STEPS_PER_CYCLE = 500


def g4_distortion(setup, code, parameters):
    """HD2 and HD3 of one model OTA wired as g4 in the fixture of the transistors' HD3 bench."""
    model.needs_model()
    name = f"g4_hd3_{code}"
    body = model.rename(ota_hd3_fixture(code), r"^(xota\s.*\s)ota[ \t]*$", r"\1ota_model", 1,
                        "OTAs in the HD3 fixture")
    body = model.model_wrapper(parameters, model.ota_ports(setup.netlist)) + "\n" + body
    step = 1 / (G4_FREQ * G4_STEPS_PER_CYCLE)
    control = "\n".join([
        "save i(vout)",
        f"tran {step:.6g} {G4_CYCLES / G4_FREQ:.6g} 0 {step:.6g}",
        "set filetype=ascii",
        f"write {name}.raw i(vout)",
    ])
    text = setup.deck(f"Mintrio model OTA distortion at code {code}", body, control)
    spice.run(setup.folder, name, text, outputs=(f"{name}.raw",))
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return harmonic_ratios(plot["time"].real, plot["i(vout)"].real, G4_FREQ, G4_MEASURED_CYCLES)


def distortion(setup, code, parameters, name, peak, freq):
    """THD and amplitude of iout, and the largest swing of n3 about vcm over the measured cycles."""
    time, iout, n3, vcm = model.model_transient(setup, code, parameters, name, Tone(peak, freq),
                                                CYCLES, STEPS_PER_CYCLE, probes=PROBES)
    ratio = measure.thd(time, iout, freq, MEASURED_CYCLES, harmonics=HARMONICS)
    measured = time >= time[-1] - MEASURED_CYCLES / freq
    swing = float(max(abs(n3[measured] - vcm[measured])))
    return ratio, abs(measure.tone_phasor(time, iout, freq, MEASURED_CYCLES)), swing


def run(setup):
    trim, ota, filter_fit = model.stand(setup)
    figures = model.figures(trim, ota, filter_fit)
    f0 = filter_fit.f0

    # THD of the model filter at its own f0
    figures["points"] = len(AMPLITUDES_UA)
    for index, amplitude in enumerate(AMPLITUDES_UA):
        ratio, peak, swing = distortion(setup, trim.code, ota.parameters, f"thd_{index}",
                                        amplitude * 1e-6, f0)
        figures[f"amplitude_ua_{index}"] = amplitude
        figures[f"thd_pct_{index}"] = ratio * 100
        figures[f"peak_ua_{index}"] = peak * 1e6
        figures[f"n3_swing_mv_{index}"] = swing * 1e3

    # The same filter without compression shows what the bench itself adds
    linear = replace(ota.parameters, ilim=1.0, knee=0.0)
    ratio, _, _ = distortion(setup, trim.code, linear, "thd_linear", LINEAR_AMPLITUDE_UA * 1e-6, f0)
    figures["thd_linear_pct"] = ratio * 100

    ratios = g4_distortion(setup, trim.code, ota.parameters)
    figures["g4_hd2_pct"] = ratios[2] * 100
    figures["g4_hd3_pct"] = ratios[3] * 100
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
