"""The whole IP with its drawn filter extracted with the wiring's resistance.

At code 63 an operating point gives the drop on vdd and vss at each OTA's supply terminals. At
code 21 an AC run with the benches' photodiode and load gives f0 and Q through the project's fit.
The bias generator and the trim DAC are their schematics' netlists, so the bias lines follow
the circuit that the IP holds.
"""
import sys

from mintrio import bench, network, spice
from mintrio.fit import fit_bp3
from mintrio.fixture import NOMINAL_CODE, fixture

TOP_CODE = 63
SCHEMATICS = (bench.ROOT / "build" / "netlist" / "bias.spice",
              bench.ROOT / "build" / "netlist" / "trimdac.spice")
SUPPLY_LEVEL = {"vdd": "v(vdd)", "vss": "v(vss)"}
FILTER = "xdut.xfilter"
# The default solver. KLU reports a singular matrix on this netlist and finds the operating point
# by gmin stepping alone. When the bias lines came from ideal sources, that stepping failed on
# copies with one small change (vbn 0.5 mV lower, 1e12 Ohm shunts) and KLU's transient start ran
# past 6 minutes, where the default solver found every copy's operating point in 20 to 28 s.
KLU = False


def body(code, ac=0.0):
    """The benches' fixture around the IP at CODE, with the bias and DAC schematics."""
    for path in SCHEMATICS:
        if not path.is_file():
            raise bench.BenchError(f"missing netlist {path}: run make netlist")
    return "\n".join(f".include {path}" for path in SCHEMATICS) + "\n\n" + fixture(code, ac=ac)


def printed(values, vector, path):
    """The value that ngspice printed for VECTOR into PATH."""
    if vector not in values:
        raise bench.BenchError(f"{path} holds no {vector}")
    return values[vector]


def node(name):
    """The deck's name of a node of the filter: its supply pins are the IP's and the bench's."""
    return name if "__" not in name else f"{FILTER}.{name}"


def drops(setup, terminals):
    """Supply -> (worst drop in V, OTA) at code 63, from an operating point of the filter."""
    name = "op_63"
    vectors = dict(SUPPLY_LEVEL)
    for supply, found in terminals.items():
        for nodes in found.values():
            vectors.update({piece: f"v({node(piece)})" for piece in nodes})
    lines = ["op", f"print -i(vdd) > {name}.op"]
    names = sorted(set(vectors.values()))
    for start in range(0, len(names), 8):
        lines.append(f"print {' '.join(names[start:start + 8])} >> {name}.op")
    text = setup.deck(f"Filter supply drop at code {TOP_CODE}", body(TOP_CODE), "\n".join(lines),
                      klu=KLU)
    spice.run(setup.folder, name, text, outputs=(f"{name}.op",))
    path = setup.folder / f"{name}.op"
    values = spice.read_prints(path)
    idd = printed(values, "-i(vdd)", path)
    bench.bias_check(idd)

    worst = {}
    for supply, found in terminals.items():
        level = printed(values, SUPPLY_LEVEL[supply], path)
        for ota, nodes in found.items():
            drop = max(abs(printed(values, vectors[piece], path) - level) for piece in nodes)
            if supply not in worst or drop > worst[supply][0]:
                worst[supply] = (drop, ota)
    return worst, idd


def response(setup):
    """f0 and Q at code 21, fitted, and the supply current."""
    name = f"ac_{NOMINAL_CODE}"
    control = "\n".join(["op", f"print -i(vdd) > {name}.op",
                         f"ac dec {bench.AC_POINTS} {bench.AC_START:g} {bench.AC_STOP:g}",
                         "set filetype=ascii", f"write {name}.raw i(vmeas)"])
    text = setup.deck(f"Filter response at code {NOMINAL_CODE}", body(NOMINAL_CODE, ac=1.0),
                      control, klu=KLU)
    spice.run(setup.folder, name, text, outputs=(f"{name}.op", f"{name}.raw"))
    path = setup.folder / f"{name}.op"
    idd = printed(spice.read_prints(path), "-i(vdd)", path)
    bench.bias_check(idd)
    ac = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return fit_bp3(ac["frequency"].real, ac["i(vmeas)"]), idd


def run(setup):
    try:
        flat = network.read_flat(setup.netlist, "filter")
        terminals = {supply: network.supply_terminals(flat, supply) for supply in SUPPLY_LEVEL}
        for supply in SUPPLY_LEVEL:
            network.Network(flat, supply)   # fails on a netlist without resistance
        worst, idd_top = drops(setup, terminals)
        fit, idd = response(setup)
        figures = {"f0_mhz": fit.f0 / 1e6, "q": fit.q, "fit_error_db": fit.fit_error_db,
                   "idd_ma": idd * 1e3, "idd_top_ma": idd_top * 1e3}
        for supply, (drop, ota) in worst.items():
            figures[f"{supply}_drop_mv"] = drop * 1e3
            figures[f"{supply}_drop_ota"] = network.ota_number(ota)
    except network.NetworkError as error:
        raise bench.BenchError(str(error)) from None
    return figures


if __name__ == "__main__":
    sys.exit(bench.main(run))
