import os
import sys
from pathlib import Path

from benches.budget import capacitors, subckt_lines
from mintrio.bench import BenchError, report
from mintrio.spice import SimulationError

CELL = "filter"
NET = "n3"


def on_net(name, net):
    """True for the net itself and for the pieces that an RC extraction splits it into (NET__N)."""
    return name == net or name.startswith(f"{net}__")


def wiring_capacitance(netlist, cell=CELL, net=NET):
    """Sum of the extracted capacitors that touch NET in CELL, in farads.

    Magic writes the wiring as plain capacitors and leaves junction and gate capacitance to the
    device models, which the schematic has as well, so the capacitors alone are the wiring. The
    MIM units are subcircuits and do not count.
    """
    cells = subckt_lines([netlist])
    if cell not in cells:
        raise BenchError(f"{netlist} holds no {cell} cell")
    if not any(on_net(word, net) for words in cells[cell] for word in words[1:]):
        raise BenchError(f"no element of {cell} in {netlist} reaches {net}")
    found = [value for plus, minus, value in capacitors(cells, cell)
             if on_net(plus, net) != on_net(minus, net)]
    if not found:
        raise BenchError(f"{cell} in {netlist} holds no extracted capacitance on {net}")
    return sum(found)


def main():
    try:
        value = os.environ.get("SIGNOFF_NETLIST")
        if not value:
            raise BenchError("SIGNOFF_NETLIST is not set")
        netlist = Path(value)
        if not netlist.is_file():
            raise BenchError(f"SIGNOFF_NETLIST names a missing file {netlist}")
        report({f"{NET}_wiring_ff": wiring_capacitance(netlist) * 1e15})
    except (BenchError, SimulationError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
