import math
import sys

import numpy as np

from mintrio import bench, budget, spice
from mintrio.fixture import (NOMINAL_CODE, PHOTODIODE_CAP, VIOUT, mode_sources, reference_mirror,
                             supplies, trim_sources, wire_loads)

COPIES = 6              # reference mirror, bias, trim DAC and four OTAs each
ROLES = 4               # g1..g4 of the filter
UNITS = 100             # separate cap_cmim units for the unit mismatch
FREQ = 10e6
FILTER_LEVEL = bench.ROOT / "spice" / "filter.spice"

# gm of a biased OTA at code 21, wide enough for every corner
GM_RANGE = (0.2e-3, 0.8e-3)


# NETLIST READING

def subckt_lines(paths):
    """Map every subcircuit name to its element lines, each split into words."""
    return {name: [spice.words(line) for line in lines[1:-1]]
            for name, lines in spice.subcircuits(paths).items()}


def unit_size(netlist):
    """Width and length of the active cap_cmim units of the caparray cell."""
    cells = subckt_lines([netlist])
    if "caparray" not in cells:
        raise bench.BenchError(f"{netlist} holds no caparray cell")
    sizes = set()
    for words in cells["caparray"]:
        if not words[0].startswith("x") or "cap_cmim" not in words:
            continue
        plus, minus = words[1], words[2]
        if plus == minus:
            continue
        parameters = dict(word.split("=", 1) for word in words if "=" in word)
        try:
            sizes.add((spice.spice_number(parameters["w"]), spice.spice_number(parameters["l"])))
        except KeyError:
            raise bench.BenchError(f"unit {words[0]} of the caparray gives no w or l") from None
    if not sizes:
        raise bench.BenchError("the caparray cell has no active cap_cmim unit")
    if len(sizes) > 1:
        raise bench.BenchError(f"the caparray units differ in size: {sorted(sizes)}")
    return sizes.pop()


def capacitors(cells, name):
    found = []
    for words in cells.get(name, []):
        if words[0].startswith("c") and len(words) >= 4:
            found.append((words[1], words[2], spice.spice_number(words[3].removeprefix("c="))))
    return found


def on_net(elements, net):
    """Capacitance from NET and its pieces to every other net."""
    ends = [(spice.base_net(plus), spice.base_net(minus), value) for plus, minus, value in elements]
    return sum(value for plus, minus, value in ends if net in (plus, minus) and plus != minus)


def wiring_capacitance(netlist, nets=("n1", "n2", "n3"), hierarchy=FILTER_LEVEL):
    """Capacitance that the filter level adds on each net beyond its ota and caparray cells.

    The drawn filter is extracted flat, so its total on a net holds the cells' own parasitics.
    Those are taken off as the cells' extractions give them on the pins that meet the net.
    """
    cells = subckt_lines([netlist])
    if "filter" not in cells:
        raise bench.BenchError(f"{netlist} holds no filter cell")
    ports = {name: definition[0] for name, definition in spice.read_definitions([netlist]).items()}
    instances = spice.read_definitions([hierarchy])["filter"][1]
    own = capacitors(cells, "filter")
    wiring = []
    for net in nets:
        total = on_net(own, net)
        for _, nodes, model in instances:
            if model not in ports:
                raise bench.BenchError(f"{netlist} holds no {model} cell")
            for port, node in zip(ports[model], nodes):
                if node == net:
                    total -= on_net(capacitors(cells, model), port)
        wiring.append(total)
    return tuple(wiring)


# OTA BLOCKS

def ota_name(copy, role):
    return f"{copy}_{role}"


def ota_fixture(copies=COPIES):
    lines = supplies() + ["", "* TRIM CODE"] + trim_sources(NOMINAL_CODE) + ["", "* MODE"] + mode_sources()
    lines += [
        "",
        "* AC DRIVES",
        "* One source moves every + input and one every held output, so that two runs give gm and",
        "* the output admittance. Buffered copies of vcm keep the signal off the vcm line.",
        "Vacin acin 0 DC 0 AC 1",
        "Vacout acout 0 DC 0 AC 0",
        f"Viout viout 0 {VIOUT:g}",
    ]
    for copy in range(1, copies + 1):
        lines += ["", f"* COPY {copy}"] + reference_mirror(f"_{copy}")
        lines += [
            f"Xbias_{copy} iref_{copy} itail_{copy} vrn_{copy} vrnc_{copy} vbn_{copy} vbnc_{copy} "
            f"vbpc_{copy} vbpair_{copy} vcm_{copy} vss track pd vdd vss bias",
            f"Xtrim_{copy} itail_{copy} vrn_{copy} vrnc_{copy} trim0 trim1 trim2 trim3 trim4 trim5 "
            "vdd vss trimdac",
        ]
        lines += [f"{name}_{copy} {net}_{copy} vss {value}" for name, net, value in wire_loads()]
        lines += [
            f"Ecm_{copy} cm_{copy} 0 vcm_{copy} 0 1",
            f"Ehold_{copy} hold_{copy} acout vcm_{copy} 0 1",
            f"Vx_{copy} outx_{copy} viout 0",
        ]
        for role in range(1, ROLES + 1):
            name = ota_name(copy, role)
            extra = f"outx_{copy}" if role == 1 else "vdd"       # only g1 drives iout
            lines += [
                f"Ein_{name} inp_{name} acin vcm_{copy} 0 1",
                f"Vout_{name} out_{name} hold_{copy} 0",
                f"Xota_{name} inp_{name} cm_{copy} out_{name} {extra} vdd vss "
                f"vbn_{copy} vbnc_{copy} vbpc_{copy} vbpair_{copy} ota",
            ]
    return "\n".join(lines) + "\n"


def ota_vectors(copies=COPIES):
    names = [ota_name(copy, role) for copy in range(1, copies + 1) for role in range(1, ROLES + 1)]
    drive = [f"i(vout_{name})" for name in names] + [f"i(ein_{name})" for name in names]
    drive += [f"i(vx_{copy})" for copy in range(1, copies + 1)]
    return drive, [f"i(vout_{name})" for name in names]


def ota_control(name, copies=COPIES):
    """Two AC runs and no op of its own, since each AC run makes one and each needs gmin stepping."""
    drive, output = ota_vectors(copies)
    return "\n".join([
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        "set filetype=ascii",
        f"write {name}_gm.raw {' '.join(drive)}",
        "alter @vacin[acmag] = 0",
        "alter @vacout[acmag] = 1",
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        f"write {name}_out.raw {' '.join(output)}",
    ])


def single_point(path):
    plot = spice.read_raw(path)[-1]
    freq = plot["frequency"].real
    if len(freq) != 1 or not math.isclose(freq[0], FREQ, rel_tol=1e-9):
        raise spice.SimulationError(f"{path} does not hold the single point at {FREQ:g} Hz")
    return plot


def read_otas(folder, name, copies=COPIES):
    """gm, extra-output gm, input and output admittance of every OTA, as copies x roles tables.

    A gm outside GM_RANGE means that a bias did not come up.
    """
    drive = single_point(folder / f"{name}_gm.raw")
    held = single_point(folder / f"{name}_out.raw")
    shape = (copies, ROLES)
    gm = np.zeros(shape, dtype=complex)
    inputs = np.zeros(shape, dtype=complex)
    outputs = np.zeros(shape, dtype=complex)
    for copy in range(copies):
        for role in range(ROLES):
            label = ota_name(copy + 1, role + 1)
            gm[copy, role] = drive[f"i(vout_{label})"][0]
            # Each source's current leaves its + node, so the OTA draws the opposite
            inputs[copy, role] = -drive[f"i(ein_{label})"][0]
            outputs[copy, role] = -held[f"i(vout_{label})"][0]
    extra = np.array([drive[f"i(vx_{copy})"][0] for copy in range(1, copies + 1)])

    low, high = GM_RANGE
    magnitude = np.abs(gm)
    if magnitude.min() < low or magnitude.max() > high:
        raise bench.BenchError(f"gm spans {magnitude.min() * 1e3:.4g} to {magnitude.max() * 1e3:.4g} mS, "
                               f"outside {low * 1e3:g} to {high * 1e3:g} mS")
    return gm, extra, inputs, outputs


# CAPACITORS

def cap_fixture(width, length, units=UNITS):
    lines = ["* UNITS"]
    for unit in range(1, units + 1):
        lines += [f"Vu{unit} u{unit} 0 DC 0 AC 1",
                  f"XCu{unit} u{unit} 0 cap_cmim w={width:.6g} l={length:.6g}"]
    lines += [
        "",
        "* ARRAY PORTS",
        "* one array for each driven port, with the other two ports at AC ground",
        "Vd1 d1 0 DC 0 AC 1",
        "Xd1 d1 0 0 0 caparray",
        "Vd2 d2 0 DC 0 AC 1",
        "Xd2 0 d2 0 0 caparray",
        "Vd3 d3 0 DC 0 AC 1",
        "Xd3 0 0 d3 0 caparray",
    ]
    return "\n".join(lines) + "\n"


def cap_vectors(units=UNITS):
    return [f"i(vu{unit})" for unit in range(1, units + 1)] + ["i(vd1)", "i(vd2)", "i(vd3)"]


def cap_control(name, units=UNITS):
    return "\n".join([
        f"ac lin 1 {FREQ:g} {FREQ:g}",
        "set filetype=ascii",
        f"write {name}.raw {' '.join(cap_vectors(units))}",
    ])


def read_caps(folder, name, units=UNITS):
    """Unit capacitances, and C1, C2, C3 with the resistor in series with C3."""
    plot = single_point(folder / f"{name}.raw")
    omega = 2 * math.pi * FREQ
    unit_caps = np.array([-plot[f"i(vu{unit})"][0].imag / omega for unit in range(1, units + 1)])
    ports = [-plot[f"i(vd{port})"][0] for port in (1, 2, 3)]
    impedance = 1 / ports[2]
    array = {"c1": ports[0].imag / omega, "c2": ports[1].imag / omega,
             "c3": -1 / (omega * impedance.imag), "r3": impedance.real}
    if np.any(unit_caps <= 0) or min(array.values()) <= 0:
        raise bench.BenchError("a capacitor or the C3 resistor reads zero or negative")
    return unit_caps, array


# BUDGET

def model_of(gm, extra, inputs, outputs, array, wiring):
    omega = 2 * math.pi * FREQ
    return budget.FilterModel(
        gm=(complex(gm.mean()),) * ROLES,
        gm_extra=complex(extra.mean()),
        output=tuple(complex(value) for value in outputs.mean(axis=0)),
        input_cap=float(inputs.imag.mean() / omega),
        c1=array["c1"], c2=array["c2"], c3=array["c3"], r3=array["r3"],
        photodiode=PHOTODIODE_CAP, wiring=wiring, reference_hz=FREQ)


def run(setup):
    width, length = unit_size(setup.netlist)
    wiring = wiring_capacitance(setup.netlist)

    name = "budget_ota"
    text = setup.deck(f"Mintrio OTA mismatch, {COPIES} copies of bias, trim DAC and four OTAs",
                      ota_fixture(), ota_control(name))
    spice.run(setup.folder, name, text, outputs=(f"{name}_gm.raw", f"{name}_out.raw"))
    gm, extra, inputs, outputs = read_otas(setup.folder, name)

    name = "budget_caps"
    text = setup.deck(f"Mintrio capacitor mismatch, {UNITS} units and the array ports",
                      cap_fixture(width, length), cap_control(name))
    spice.run(setup.folder, name, text, outputs=(f"{name}.raw",))
    unit_caps, array = read_caps(setup.folder, name)

    # Component sigmas
    magnitude = np.abs(gm)
    own, common = budget.random_effects(magnitude / magnitude.mean())
    lag = -np.degrees(np.angle(gm))
    if own == 0:
        raise bench.BenchError("every OTA gives the same gm, so no mismatch acts in this run")
    sigmas = budget.Sigmas(gm_own=own, gm_common=common, cap_unit=budget.relative_sigma(unit_caps))

    # Sensitivities of the nodal model and the Monte Carlo
    model = model_of(gm, extra, inputs, outputs, array, wiring)
    nominal = model.fit()
    _, q_sensitivities = budget.sensitivities(model)
    f0_sigma, q_sigma = budget.budget(sigmas, q_sensitivities)

    omega = 2 * math.pi * FREQ
    figures = {
        "f0_sigma_rel": f0_sigma,
        "q_sigma_rel": q_sigma,
        "gm_own_sigma_rel": sigmas.gm_own,
        "gm_common_sigma_rel": sigmas.gm_common,
        "cap_unit_sigma_rel": sigmas.cap_unit,
        "cap_unit_kit_sigma_rel": budget.kit_unit_sigma(width, length),
    }
    figures.update({f"q_sens_{source}": q_sensitivities[source] for source in budget.SOURCES})
    figures.update({
        "draws": budget.DRAWS,
        "copies": COPIES,
        "units": UNITS,
        "gm_ms": float(magnitude.mean() * 1e3),
        "gm_lag_deg": float(lag.mean()),
        "gm_lag_own_sigma_deg": budget.random_effects(lag)[0],
        "gout_us": float(outputs.real.mean() * 1e6),
        "cout_ff": float(outputs.imag.mean() / omega * 1e15),
        "cin_ff": model.input_cap * 1e15,
        "c1_pf": array["c1"] * 1e12,
        "c2_pf": array["c2"] * 1e12,
        "c3_pf": array["c3"] * 1e12,
        "r3_ohm": array["r3"],
    })
    figures.update({f"wiring_{net}_ff": value * 1e15 for net, value in zip(("n1", "n2", "n3"), wiring)})
    figures.update({"model_f0_mhz": nominal.f0 / 1e6, "model_q": nominal.q})
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
