import csv
import sys

import numpy as np

from benches import model
from mintrio import bench, measure
from mintrio.fixture import AMBIENT, Tone

PEAK_A = 5e-6
EDGE_S = 10e-9
CYCLES_BEFORE = 20
CYCLES_AFTER = 100
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 400
BAND = 0.01                 # of the tone's amplitude

# Waveform kept for the plot, around the step
WAVEFORM_CYCLES_BEFORE = 5
WAVEFORM_CYCLES_AFTER = 30
WAVEFORM_POINTS_PER_CYCLE = 32
WAVEFORM = "waveform.csv"


def ambient_source(start):
    """A second current out of n1, beside the photodiode's tone, stepping up at START."""
    return f"Iambient iin 0 PWL(0 0 {start:.9g} 0 {start + EDGE_S:.9g} {AMBIENT:g})"


def write_waveform(path, time, iout, freq, start):
    """iout and its one-period mean around the step, on a coarse grid, for the plot."""
    period = 1 / freq
    grid = np.arange(-WAVEFORM_CYCLES_BEFORE * WAVEFORM_POINTS_PER_CYCLE,
                     WAVEFORM_CYCLES_AFTER * WAVEFORM_POINTS_PER_CYCLE + 1) * (
                         period / WAVEFORM_POINTS_PER_CYCLE) + start
    centres, means = measure.moving_average(time, iout, freq)
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["time_us", "iout_ua", "baseline_ua"])
        for moment, current, baseline in zip(grid, np.interp(grid, time, iout),
                                             np.interp(grid, centres, means)):
            writer.writerow([f"{(moment - start) * 1e6:.6g}", f"{current * 1e6:.6g}",
                             f"{baseline * 1e6:.6g}"])


def run(setup):
    trim, ota, filter_fit = model.stand(setup)
    figures = model.figures(trim, ota, filter_fit)
    f0 = filter_fit.f0

    start = CYCLES_BEFORE / f0
    time, iout = model.model_transient(setup, trim.code, ota.parameters, "step", Tone(PEAK_A, f0),
                                       CYCLES_BEFORE + CYCLES_AFTER, STEPS_PER_CYCLE,
                                       extra=[ambient_source(start)])
    response = measure.step_response(time, iout, f0, start, MEASURED_CYCLES, BAND)
    write_waveform(setup.folder / WAVEFORM, time, iout, f0, start)
    figures.update({
        "step_ua": AMBIENT * 1e6,
        "edge_ns": EDGE_S * 1e9,
        "cycles_after": CYCLES_AFTER,
        "tone_before_ua": response.tone_before * 1e6,
        "tone_after_ua": response.tone_after * 1e6,
        "baseline_before_ua": response.baseline_before * 1e6,
        "baseline_shift_ua": (response.baseline_after - response.baseline_before) * 1e6,
        "disturbance_ua": response.peak * 1e6,
        "disturbance_at_us": response.peak_time * 1e6,
        "excursion_ua": response.excursion * 1e6,
        "settle_us": response.settle_time * 1e6,
        "settled": int(response.settled),
    })
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
