import sys

import numpy as np

from mintrio import bench, spice, supply
from mintrio.bench import BenchError
from mintrio.fixture import fixture

# Filter nets and their names in the testbench; n1 is the filter's port on the iin pin
NODES = {"n1": "iin", "n2": "xdut.xfilter.n2", "n3": "xdut.xfilter.n3"}

# Each analysis and the one source that it drives, in the order run; the deck starts as the first
ANALYSES = (("vdd", "vdd"), *((node, f"iinj_{node}") for node in NODES), ("iin", "ipd"))

# Injection into n1 must repeat the photodiode with the opposite sign
GAIN_MATCH = 1e-3


def check_nodes(netlist):
    """Raise unless the netlist wires the filter's nets as NODES names them.

    The injection goes into the node named exactly n2 or n3, which an extraction with resistance
    keeps beside the net's pieces.
    """
    paths = [netlist, *bench.LEVELS]
    definitions = spice.read_definitions(paths)
    for cell in ("filter", "mintrio"):
        if cell not in definitions:
            raise BenchError(f"no subcircuit {cell} in the netlist")
    ports = definitions["filter"][0]
    nodes = spice.element_nodes(spice.subcircuits(paths)["filter"])
    for net in ("n2", "n3"):
        if net in ports:
            raise BenchError(f"{net} is a port of the filter, not an inner net")
        if net not in nodes:
            raise BenchError(f"the filter has no node named exactly {net} to inject into")

    top_ports, top_instances = definitions["mintrio"]
    wiring = [dict(zip(ports, nodes)) for name, nodes, model in top_instances
              if name == "xfilter" and model == "filter"]
    if len(wiring) != 1 or wiring[0].get("n1") != NODES["n1"] or NODES["n1"] not in top_ports:
        raise BenchError(f"n1 of the filter is not the pin {NODES['n1']}")


# DECK

def magnitudes(source):
    return {other: int(other == source) for _, other in ANALYSES}


def injections():
    lines = ["", "* INJECTION INTO THE FILTER NODES"]
    for node, net in NODES.items():
        lines.append(f"Iinj_{node} 0 inj_{node} DC 0 AC 0")
        lines.append(f"Vinj_{node} inj_{node} {net} 0")
    return "\n".join(lines) + "\n"


def vectors():
    return (["i(vmeas)", "v(vdd)"] + [f"v({net})" for net in NODES.values()]
            + [f"i(vinj_{node})" for node in NODES])


def control(name, f0):
    """Operating point, then one AC point at F0 for each analysis, its sources switched by alter."""
    lines = bench.op_control([], f"{name}.op").splitlines() + ["set filetype=ascii"]
    saved = " ".join(vectors())
    previous = magnitudes(ANALYSES[0][1])
    for analysis, source in ANALYSES:
        wanted = magnitudes(source)
        lines += [f"alter {other} acmag={value}" for other, value in wanted.items()
                  if value != previous[other]]
        lines.append(f"ac lin 1 {f0:.9g} {f0:.9g}")
        lines.append(f"write {name}_{analysis}.raw {saved}")
        previous = wanted
    return "\n".join(lines)


def outputs(name):
    return [f"{name}.op"] + [f"{name}_{analysis}.raw" for analysis, _ in ANALYSES]


# RESULTS

def read_analysis(path, analysis, source):
    """The analysis's one point, checked against the source that it was meant to drive."""
    plot = spice.read_raw(path)[-1]
    values = {vector: complex(plot[vector][0]) for vector in vectors()}

    # ipd has no sense source, so ripple_figures checks it through the gain
    driven = magnitudes(source)
    expected = {"v(vdd)": driven["vdd"]}
    expected.update({f"i(vinj_{node})": driven[f"iinj_{node}"] for node in NODES})
    for vector, value in expected.items():
        if abs(values[vector] - value) > 1e-9:
            raise BenchError(f"{path.name}: {vector} is {values[vector]:.4g}, not {value}, "
                             f"so the {analysis} analysis ran on the wrong sources")
    return values


def read_results(folder, name):
    return {analysis: read_analysis(folder / f"{name}_{analysis}.raw", analysis, source)
            for analysis, source in ANALYSES}


def ripple_figures(results):
    """The ripple on iout and its share through each node, referred to the input, in nA/mV."""
    gain = results["iin"]["i(vmeas)"]
    transfer = np.array([results[node]["i(vmeas)"] for node in NODES])
    if abs(transfer[0] + gain) > GAIN_MATCH * abs(gain):
        raise BenchError(f"injection into n1 gives {abs(transfer[0]):.4g} against "
                         f"{abs(gain):.4g} from the photodiode")

    node_voltages = [f"v({net})" for net in NODES.values()]
    transimpedance = np.array([[results[node][vector] for node in NODES] for vector in node_voltages])
    ripple = results["vdd"]
    shares, direct = supply.ripple_paths(
        ripple["i(vmeas)"], [ripple[vector] for vector in node_voltages], transimpedance, transfer)

    figures = {"psrr_f0_na_per_mv": supply.input_referred(ripple["i(vmeas)"], gain)}
    for node, share in zip(NODES, shares):
        figures[f"share_{node}_na_per_mv"] = supply.input_referred(share, gain)
    figures["share_iout_na_per_mv"] = supply.input_referred(direct, gain)
    return figures


def supply_rejection(setup, code, f0, track=0):
    """iout ripple at F0 for 1 V on vdd, referred to the input, and its share through each node."""
    check_nodes(setup.netlist)
    name = "psrr_track" if track else "psrr"
    text = setup.deck(f"Mintrio supply ripple at code {code}",
                      fixture(code, track=track, vdd_ac=1.0) + injections(), control(name, f0))
    spice.run(setup.folder, name, text, outputs=outputs(name))
    idd, _ = bench.read_op(setup.folder / f"{name}.op", [])
    bench.bias_check(idd)
    return ripple_figures(read_results(setup.folder, name))


def run(setup, track=0):
    trim = bench.trimmed(setup, track=track)
    f0 = trim.result.f0
    return {"code": trim.code, "f0_mhz": f0 / 1e6,
            **supply_rejection(setup, trim.code, f0, track=track)}


if __name__ == "__main__":
    sys.exit(bench.main(run))
