import sys

from mintrio import bench, measure, spice
from mintrio.fixture import bias_and_trim, supplies_and_trim
from mintrio.harmonics import harmonic_ratios

PEAK_V = 41e-3          # n3 at the trimmed ff_cold code with 5 uA peak at the input
FREQ = 10e6
CYCLES = 20
MEASURED_CYCLES = 10
STEPS_PER_CYCLE = 500

LEAST_TAIL_A = 30e-6    # about 56 uA at code 0 once the bias is up


def pair_and_tail(netlist):
    """ngspice names of the + side of the pair and of the tail, found by their gates.

    An extracted cell splits each device into its fingers, so every list may hold several.
    """
    devices = spice.flat_mos(spice.read_definitions([netlist]), "ota", "xota")
    side = sorted(name for name, (_, gate, _, _) in devices.items() if spice.base_net(gate) == "inp")
    tail = sorted(name for name, (_, gate, _, _) in devices.items() if spice.base_net(gate) == "vbn")
    if not side or not tail:
        raise bench.BenchError("the ota cell has no device with its gate on inp or on vbn")
    return side, tail


def fixture(code):
    lines = supplies_and_trim(code) + bias_and_trim()
    lines += [
        "",
        "* INPUT AND HELD OUTPUT",
        "* Buffered copies of vcm drive the + input and hold out, so that vcm carries no signal current.",
        "Ein cm 0 vcm 0 1",
        f"Vsig inp cm DC 0 SIN(0 {PEAK_V:g} {FREQ:g} 0)",
        "Ehold hold 0 vcm 0 1",
        "Vout out hold 0",
        "",
        "* OTA AS g4",
        "Xota inp vcm out vdd vdd vss vbn vbnc vbpc vbpair ota",
    ]
    return "\n".join(lines) + "\n"


def control(name, side, tail):
    stop = CYCLES / FREQ
    step = 1 / (FREQ * STEPS_PER_CYCLE)
    prints = [f"@{device}[{value}]" for device in side for value in ("ids", "gm")]
    prints += [f"@{device}[ids]" for device in tail]
    currents = [f"@{device}[ids]" for device in tail]
    return "\n".join([
        "op",
        f"print {' '.join(prints)} > {name}.op",
        f"save i(vout) {' '.join(currents)}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"let tail = {' + '.join(currents)}",
        "settype current tail",
        "set filetype=ascii",
        f"write {name}.raw i(vout) tail",
    ])


def total(values, devices, value, where):
    try:
        return sum(values[f"@{device}[{value}]"] for device in devices)
    except KeyError as missing:
        raise bench.BenchError(f"{where} lacks {missing.args[0]}") from None


def run(setup):
    side_devices, tail_devices = pair_and_tail(setup.netlist)
    trim = bench.trimmed(setup)
    name = f"ota_hd3_{trim.code}"
    text = setup.deck(f"Mintrio OTA distortion at code {trim.code}", fixture(trim.code),
                      control(name, side_devices, tail_devices))
    spice.run(setup.folder, name, text, outputs=(f"{name}.op", f"{name}.raw"))

    # Operating point, checked against the transient since a failed op passes silently
    values = spice.read_prints(setup.folder / f"{name}.op")
    where = f"{name}.op"
    side = total(values, side_devices, "ids", where)
    gm = total(values, side_devices, "gm", where)
    tail = total(values, tail_devices, "ids", where)
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    time = plot["time"].real
    settled = time >= time[-1] - MEASURED_CYCLES / FREQ
    tail_tran = float(plot["i(tail)"].real[settled].mean())
    if tail < LEAST_TAIL_A:
        raise bench.BenchError(f"tail current {tail * 1e6:.3g} uA: the bias did not come up")
    if abs(tail_tran / tail - 1) > 0.05:
        raise bench.BenchError(f"tail current {tail * 1e6:.4g} uA at the operating point and "
                               f"{tail_tran * 1e6:.4g} uA in the transient")

    current = plot["i(vout)"].real
    ratios = harmonic_ratios(time, current, FREQ, MEASURED_CYCLES)
    tone = measure.tone_phasor(time, current, FREQ, MEASURED_CYCLES)
    return {
        "code": trim.code,
        "f0_mhz": trim.result.f0 / 1e6,
        "tail_ua": tail * 1e6,
        "side_ua": side * 1e6,
        "gm_over_id": gm / side,
        "gm_ms": abs(tone) / PEAK_V * 1e3,
        "hd2_pct": ratios[2] * 100,
        "hd3_pct": ratios[3] * 100,
    }


if __name__ == "__main__":
    sys.exit(bench.main(run))
