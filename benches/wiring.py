import os
import sys
from pathlib import Path

from benches.budget import capacitors, subckt_lines
from mintrio import network
from mintrio.bench import BenchError, report
from mintrio.spice import SimulationError, base_net

CELL = "filter"
NET = "n3"
SIGNAL_NETS = ("n1", "n2", "n3")


def wiring_capacitance(netlist, cell=CELL, net=NET):
    """Sum of the extracted capacitors that touch NET in CELL, in farads.

    Magic writes the wiring as plain capacitors and leaves junction and gate capacitance to the
    device models, which the schematic has as well, so the capacitors alone are the wiring. The
    MIM units are subcircuits and do not count.
    """
    cells = subckt_lines([netlist])
    if cell not in cells:
        raise BenchError(f"{netlist} holds no {cell} cell")
    if not any(base_net(word) == net for words in cells[cell] for word in words[1:]):
        raise BenchError(f"no element of {cell} in {netlist} reaches {net}")
    found = [value for plus, minus, value in capacitors(cells, cell)
             if (base_net(plus) == net) != (base_net(minus) == net)]
    if not found:
        raise BenchError(f"{cell} in {netlist} holds no extracted capacitance on {net}")
    return sum(found)


def resistance_figures(flat):
    """The worst shared resistance of each signal net and of the bottom plates, with its ends.

    The ends are numbered: the OTA of the output and of the input (2 for g2), and the capacitor
    (1 to 3). Each worst also goes to stderr in words.
    """
    figures = {}
    for net in SIGNAL_NETS:
        worst = network.sense_paths(flat, net)[0]
        figures[f"{net}_sense_ohm"] = abs(worst.ohms)
        figures[f"{net}_sense_output"] = network.ota_number(worst.source)
        figures[f"{net}_sense_input"] = network.ota_number(worst.to)
        print(f"wiring: {net} worst {abs(worst.ohms):.3g} Ohm, from {worst.source}'s output to "
              f"{worst.to}'s input", file=sys.stderr)
    plates = network.plate_paths(flat, "vss")
    numbers = network.capacitor_numbers(flat)
    if sorted(path.source for path in plates) != sorted(numbers):
        raise BenchError(f"the capacitors with their bottom plates on vss have their top plates on "
                         f"{', '.join(sorted(path.source for path in plates))}, not on "
                         f"{', '.join(sorted(numbers))}")
    worst = plates[0]
    figures["plates_ohm"] = abs(worst.ohms)
    figures["plates_capacitor"] = numbers[worst.source]
    print(f"wiring: bottom plates worst {abs(worst.ohms):.3g} Ohm, under C"
          f"{figures['plates_capacitor']} (top plate on {worst.source})", file=sys.stderr)
    return figures


def main():
    try:
        value = os.environ.get("SIGNOFF_NETLIST")
        if not value:
            raise BenchError("SIGNOFF_NETLIST is not set")
        netlist = Path(value)
        if not netlist.is_file():
            raise BenchError(f"SIGNOFF_NETLIST names a missing file {netlist}")
        figures = {f"{NET}_wiring_ff": wiring_capacitance(netlist) * 1e15}
        figures.update(resistance_figures(network.read_flat(netlist, CELL)))
        report(figures)
    except (BenchError, SimulationError, network.NetworkError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
