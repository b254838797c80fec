import sys

from benches.model import ota_ports
from benches.ota_hd3 import pair_and_tail
from mintrio import bench, spice
from mintrio.fixture import VIOUT, bias_and_trim, supplies_and_trim

MODES = {"iref": 0, "track": 1}
CODES = (9, 21, 33)
TEMPERATURES = (-40, -15, 10, 27, 35, 60, 85)
FREQ = 10e6

LEAST_TAIL_A = 30e-6    # about 50 uA at code 0 at ff in track mode
ANALYSES = 2            # op and ac at each temperature

# The constant-gm loop can rest at zero in an op, so a start-up from zero checks it when cold
STARTUP_TEMPERATURE = TEMPERATURES[0]
STARTUP_STEP = 20e-9
STARTUP_STOP = 60e-6
STARTUP_AGREEMENT = 0.01

def label(temperature):
    """Figure-name form of a temperature: -40 is m40."""
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def fixture(code, track, ota):
    """One OTA on its own bias and trim DAC, inputs at vcm, out held at vcm and outx at the
    load's level."""
    lines = supplies_and_trim(code, track) + bias_and_trim()
    lines += [
        "",
        "* INPUTS AND HELD OUTPUTS",
        "* A buffered copy of vcm sets the levels, so that vcm carries no signal current.",
        "Ecm cm 0 vcm 0 1",
        "Vinp inp cm DC 0 AC 1",
        "Vinn inn cm DC 0",
        "Vout out cm DC 0",
        f"Voutx outx 0 DC {VIOUT:g}",
        "",
        "* OTA",
        f"Xota {' '.join(ota)} ota",
    ]
    return "\n".join(lines) + "\n"


def output_name(name, temperature):
    return f"{name}_{label(temperature)}.txt"


def control(name, tail):
    """op and a 10 MHz AC point at every temperature, each written to its own file, then a
    start-up from zero at the cold end."""
    currents = " ".join(f"@{device}[ids]" for device in tail)
    lines = []
    for temperature in TEMPERATURES:
        output = output_name(name, temperature)
        lines += [
            f"set temp={temperature:g}",
            "op",
            f"print v(vcm) {currents} > {output}",
            f"ac lin 1 {FREQ:g} {FREQ:g}",
            "let gm = mag(i(vout))",
            f"print gm >> {output}",
        ]
    lines += [
        f"set temp={STARTUP_TEMPERATURE:g}",
        f"save {currents}",
        f"tran {STARTUP_STEP:g} {STARTUP_STOP:g} uic",
        f"let tail = {' + '.join(f'@{device}[ids]' for device in tail)}",
        "settype current tail",
        "set filetype=ascii",
        f"write {name}_startup.raw tail",
    ]
    return "\n".join(lines)


def check_temperatures(log, where):
    """Every analysis must have run at the temperature that the control block set."""
    found = bench.temperatures(log)
    expected = [float(temperature) for temperature in TEMPERATURES for _ in range(ANALYSES)]
    expected.append(float(STARTUP_TEMPERATURE))
    if len(found) != len(expected) or any(abs(a - b) > 1e-6 for a, b in zip(found, expected)):
        ran = ", ".join(f"{value:g}" for value in found) or "no"
        wanted = ", ".join(f"{value:g}" for value in expected)
        raise bench.BenchError(f"{where} ran its analyses at {ran} C, not at {wanted} C")


def point(values, tail, where):
    """gm (S) and tail current (A) from one temperature's prints."""
    try:
        gm = values["gm"]
        current = sum(values[f"@{device}[ids]"] for device in tail)
    except KeyError as missing:
        raise bench.BenchError(f"{where} lacks {missing.args[0]}") from None
    if current < LEAST_TAIL_A:
        raise bench.BenchError(f"{where}: tail current {current * 1e6:.3g} uA, the bias did not come up")
    return gm, current


def sweep(setup, mode, code, ota, tail):
    name = f"track_sweep_{mode}_{code}"
    text = setup.deck(f"Mintrio OTA over temperature, {mode} mode, code {code}",
                      fixture(code, MODES[mode], ota), control(name, tail))
    outputs = tuple(output_name(name, temperature) for temperature in TEMPERATURES)
    startup = f"{name}_startup.raw"
    log = spice.run(setup.folder, name, text, outputs=outputs + (startup,))
    check_temperatures(log, f"{name}.log")

    figures = {}
    for temperature, output in zip(TEMPERATURES, outputs):
        values = spice.read_prints(setup.folder / output)
        gm, current = point(values, tail, output)
        figures[f"gm_ms_{code}_{label(temperature)}"] = gm * 1e3
        figures[f"tail_ua_{code}_{label(temperature)}"] = current * 1e6

    settled = spice.read_raw(setup.folder / startup)[-1]["i(tail)"].real[-1]
    started(settled, figures[f"tail_ua_{code}_{label(STARTUP_TEMPERATURE)}"] * 1e-6, startup)
    return figures


def started(settled, operating, where):
    """The tail after a start-up from zero must be the operating point's."""
    if not abs(settled / operating - 1) <= STARTUP_AGREEMENT:
        raise bench.BenchError(f"{where}: tail current {settled * 1e6:.4g} uA after the start-up "
                               f"and {operating * 1e6:.4g} uA at the operating point")


def run(setup, mode):
    ota = ota_ports(setup.netlist)
    tail = pair_and_tail(setup.netlist)[1]
    figures = {}
    for code in CODES:
        figures.update(sweep(setup, mode, code, ota, tail))
    return figures


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in MODES:
        print(f"usage: python3 -m benches.track_sweep {'|'.join(MODES)}", file=sys.stderr)
        return 2
    return bench.main(lambda setup: run(setup, arguments[0]))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
