import sys

from mintrio import bench, spice
from mintrio.fixture import fixture

POINTS = 20             # a decade, 1 to 100 MHz


def noise_deck(setup, code, analysis, output):
    # the sense output is 1 kOhm times the load's current; KLU is left off for .noise
    control = "\n".join([
        f"noise v(sense) ipd {analysis}",
        "setplot noise1",
        "set filetype=ascii",
        f"write {output} inoise_spectrum",
    ])
    return setup.deck(f"Mintrio noise spectrum at code {code}", fixture(code, ac=1.0), control,
                      klu=False)


def spectrum(path):
    """Frequency (Hz) and input-referred noise (A/rtHz) from an ASCII raw file of a noise plot."""
    plot = spice.read_raw(path)[0]
    freq = plot["frequency"].real
    noise = plot["inoise_spectrum"].real
    if len(freq) == 0 or min(noise) <= 0:
        raise bench.BenchError(f"{path} holds a noise density that is not positive")
    return freq, noise


def run(setup):
    trim = bench.trimmed(setup)
    f0 = trim.result.fit.f0

    sweep = f"dec {POINTS} {bench.AC_START:g} {bench.AC_STOP:g}"
    spice.run(setup.folder, "noise_sweep", noise_deck(setup, trim.code, sweep, "noise_sweep.raw"),
              outputs=("noise_sweep.raw",))
    freq, noise = spectrum(setup.folder / "noise_sweep.raw")

    spot = f"lin 1 {f0:.9g} {f0:.9g}"
    spice.run(setup.folder, "noise_f0", noise_deck(setup, trim.code, spot, "noise_f0.raw"),
              outputs=("noise_f0.raw",))
    _, at_f0 = spectrum(setup.folder / "noise_f0.raw")

    figures = {
        "code": trim.code,
        "f0_mhz": f0 / 1e6,
        "noise_f0_pa": at_f0[0] * 1e12,
        "points": len(freq),
    }
    for index, (point, density) in enumerate(zip(freq, noise)):
        figures[f"freq_mhz_{index}"] = point / 1e6
        figures[f"noise_pa_{index}"] = density * 1e12
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
