import re
from dataclasses import dataclass

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from .spice import MOS_MODELS, SimulationError, base_net as base, spice_number, subcircuits, words

CAPACITOR = "cap_cmim"
LEAD = "rppd"
OWNER = re.compile(r"x(g\d+)_")
CASCODE_GATES = ("vbnc", "vbpc", "vbpair")   # bias lines of the OTAs' cascodes


class NetworkError(RuntimeError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str


@dataclass(frozen=True)
class Flat:
    resistors: tuple    # (node, node, ohms)
    devices: tuple      # Device

    def on(self, net):
        return [device for device in self.devices if any(base(node) == net for node in device.nodes)]


def read_flat(path, cell):
    """Resistors and devices of the flat subcircuit CELL of an extracted netlist."""
    try:
        cells = subcircuits([path])
    except SimulationError as error:
        raise NetworkError(str(error)) from None
    if cell not in cells:
        raise NetworkError(f"{path} holds no {cell} cell")
    resistors, devices = [], []
    for line in cells[cell][1:-1]:
        parts = words(line)
        kind = parts[0][0]
        if kind == "r":
            if len(parts) < 4:
                raise NetworkError(f"{path}: resistor line '{line}' is garbled")
            try:
                ohms = spice_number(parts[3].removeprefix("r="))
            except SimulationError as error:
                raise NetworkError(f"{path}: {error}") from None
            if ohms <= 0:
                raise NetworkError(f"{path}: resistor {parts[0]} has {ohms:g} Ohm")
            resistors.append((parts[1], parts[2], ohms))
        elif kind == "x":
            positional = [word for word in parts[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetworkError(f"{path}: device line '{line}' is garbled")
            devices.append(Device(parts[0], tuple(positional[:-1]), positional[-1]))
    if not devices:
        raise NetworkError(f"the {cell} cell of {path} holds no device")
    return Flat(tuple(resistors), tuple(devices))


# SOLVING

class Network:
    """The extracted resistors of one net, solved for the node voltages of given injections."""

    def __init__(self, flat, net):
        self.net = net
        resistors = [(a, b, ohms) for a, b, ohms in flat.resistors if base(a) == net and base(b) == net]
        nodes = {node for device in flat.devices for node in device.nodes if base(node) == net}
        nodes.update(node for a, b, _ in resistors for node in (a, b))
        if not nodes:
            raise NetworkError(f"no node of {net} in the netlist")
        if not resistors:
            raise NetworkError(f"no resistor on {net}: the netlist was extracted without resistance")
        self.index = {node: number for number, node in enumerate(sorted(nodes))}
        size = len(self.index)
        rows, columns, values = [], [], []
        for a, b, ohms in resistors:
            i, j = self.index[a], self.index[b]
            if i == j:
                continue
            g = 1.0 / ohms
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [g, g, -g, -g]
        self.conductance = coo_matrix((values, (rows, columns)), shape=(size, size)).toarray()
        adjacency = coo_matrix((np.ones(len(rows)), (rows, columns)), shape=(size, size))
        _, self.component = connected_components(adjacency, directed=False)

    def voltages(self, injections, ground):
        """Node -> volts for INJECTIONS (node -> amps into the net), with GROUND at 0 V.

        The injections must add up to zero unless they all return through GROUND.
        """
        if ground not in self.index:
            raise NetworkError(f"{ground} is not a node of {self.net}")
        current = np.zeros(len(self.index))
        for node, amps in injections.items():
            if node not in self.index:
                raise NetworkError(f"{node} is not a node of {self.net}")
            if self.component[self.index[node]] != self.component[self.index[ground]]:
                raise NetworkError(f"{node} has no path to {ground} on {self.net}")
            current[self.index[node]] += amps
        reached = np.flatnonzero(self.component == self.component[self.index[ground]])
        kept = reached[reached != self.index[ground]]
        result = np.zeros(len(self.index))
        if kept.size:
            result[kept] = np.linalg.solve(self.conductance[np.ix_(kept, kept)], current[kept])
        return {node: result[number] for node, number in self.index.items()
                if self.component[number] == self.component[self.index[ground]]}


def spread(groups):
    """Node -> share of a unit current split evenly over GROUPS, and evenly over each group's nodes."""
    shares = {}
    for nodes in groups:
        for node in nodes:
            shares[node] = shares.get(node, 0.0) + 1.0 / (len(groups) * len(nodes))
    return shares


def mean(voltages, nodes):
    return sum(voltages[node] for node in nodes) / len(nodes)


# TERMINALS

def ota_number(name):
    """2 for the OTA instance g2."""
    if not OWNER.fullmatch(f"x{name}_"):
        raise NetworkError(f"{name} is not an OTA of the filter")
    return int(name[1:])



def owner(device, net):
    """The OTA instance (g1 to g4) that a device of the flat filter belongs to, else its own name."""
    for node in device.nodes:
        if base(node) != net:
            match = OWNER.match(node)
            if match:
                return match[1]
    return device.name


def terminals(flat, net):
    """Force, sense and capacitor terminals of a signal net.

    A force terminal is an OTA output: the channel terminals of its devices on NET, a list for
    each device type, since the PMOS and the NMOS side each carry half of the signal current.
    A sense terminal is an OTA input: the gates of its devices on NET. The capacitor is every
    MIM top plate and lead resistor terminal on NET.
    """
    force, sense, capacitor = {}, {}, []
    for device in flat.on(net):
        if device.model in MOS_MODELS:
            drain, gate, source, _ = device.nodes
            if base(gate) == net:
                sense.setdefault(owner(device, net), []).append(gate)
            channel = [node for node in (drain, source) if base(node) == net]
            if len(channel) == 2:
                raise NetworkError(f"{device.name} has its drain and source on {net}")
            if channel:
                sides = force.setdefault(owner(device, net), {})
                sides.setdefault(device.model, []).append(channel[0])
        elif device.model == CAPACITOR and base(device.nodes[0]) == net:
            capacitor.append(device.nodes[0])
        elif device.model == LEAD:
            capacitor += [node for node in device.nodes[:2] if base(node) == net]
    force = {name: list(sides.values()) for name, sides in force.items()}
    for kind, found in (("OTA output", force), ("OTA input", sense), ("capacitor", capacitor)):
        if not found:
            raise NetworkError(f"no {kind} on {net}")
    return force, sense, capacitor


@dataclass(frozen=True)
class Path:
    ohms: float
    source: str
    to: str


def sense_paths(flat, net):
    """Shared resistance from each OTA output on NET to each OTA input on NET, worst first.

    A unit current enters at the output and leaves evenly through the capacitor's terminals. The
    shared resistance is what that puts on the input's gates, against the capacitor's mean voltage.
    """
    force, sense, capacitor = terminals(flat, net)
    network = Network(flat, net)
    ground = capacitor[0]
    paths = []
    for output, sides in sorted(force.items()):
        injections = spread(sides)
        for node, share in spread([capacitor]).items():
            injections[node] = injections.get(node, 0.0) - share
        voltages = network.voltages(injections, ground)
        reference = mean(voltages, capacitor)
        for name, gates in sorted(sense.items()):
            paths.append(Path(mean(voltages, gates) - reference, output, name))
    return sorted(paths, key=lambda path: -abs(path.ohms))


def capacitor_numbers(flat):
    """Top-plate net -> capacitor: n1 is C1's and n2 is C2's, and C3's is the net that the lead
    resistor joins to n3."""
    numbers = {"n1": 1, "n2": 2}
    for device in flat.devices:
        ends = [base(node) for node in device.nodes[:2]]
        if device.model == LEAD and "n3" in ends:
            numbers[next((end for end in ends if end != "n3"), "n3")] = 3
    if 3 not in numbers.values():
        raise NetworkError("no lead resistor joins n3 to C3")
    return numbers


def plate_paths(flat, supply="vss"):
    """Resistance from each capacitor's bottom plates to the SUPPLY pin, worst first.

    Each capacitor is the MIM units whose top plates share one net, and a unit current leaves
    evenly through their bottom plates. Dummies, with both plates on SUPPLY, carry none.
    """
    plates = {}
    for device in flat.on(supply):
        top, bottom = device.nodes[:2]
        if device.model == CAPACITOR and base(bottom) == supply and base(top) != supply:
            plates.setdefault(base(top), []).append(bottom)
    if not plates:
        raise NetworkError(f"no capacitor has its bottom plate on {supply}")
    network = Network(flat, supply)
    paths = []
    for top, nodes in sorted(plates.items()):
        voltages = network.voltages(spread([nodes]), supply)
        paths.append(Path(mean(voltages, nodes), top, supply))
    return sorted(paths, key=lambda path: -abs(path.ohms))


def supply_terminals(flat, supply):
    """OTA instance -> the sources of its devices on SUPPLY.

    A source is a channel terminal on the rail that the device's body is tied to as well, so
    an NMOS output cascode whose drain is tied to vdd does not count. Nor does a cascode of
    either type (its gate on a cascode bias line): where an unused output is tied to vdd, its
    drain sits on that tie, which carries the other side's current and biases nothing.
    """
    found = {}
    for device in flat.on(supply):
        if device.model not in MOS_MODELS:
            continue
        drain, gate, source, bulk = device.nodes
        if base(bulk) != supply or base(gate) in CASCODE_GATES:
            continue
        name = owner(device, supply)
        if not OWNER.fullmatch(f"x{name}_"):
            continue
        for node in (drain, source):
            if base(node) == supply:
                found.setdefault(name, []).append(node)
    if not found:
        raise NetworkError(f"no OTA device has a channel terminal on {supply}")
    return found
