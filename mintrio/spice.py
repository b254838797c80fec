import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")

# Phrases in a log that void a run even when ngspice exits 0
FAILURE_PATTERNS = (
    re.compile(r"error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
)


class SimulationError(RuntimeError):
    pass


# RUNNING NGSPICE

def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set, so the OSDI models cannot be found")
    root = Path(pdk_root) / "ihp-sg13g2"
    if not root.is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under {pdk_root}")
    return root


def handed_osdi():
    """Compiled models beyond the kit's that signoff names in its start-up file ([spice] osdi).

    signoff puts them in the .spiceinit of $SPICE_USERINIT_DIR, but ngspice reads the .spiceinit of
    the run folder in its place, so they are repeated there.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        return []
    path = Path(folder) / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"SPICE_USERINIT_DIR names {folder}, which holds no .spiceinit")
    kit = (kit_root() / "libs.tech" / "ngspice" / "osdi").resolve()
    models = []
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) != 2 or words[0] != "osdi":
            continue
        model = Path(words[1].strip().strip("'\""))
        if not model.is_file():
            raise SimulationError(f"{path} names a missing OSDI model {model}")
        if model.resolve().parent != kit:
            models.append(model)
    return models


def write_spiceinit(folder, osdi=True):
    lines = ["set num_threads=1"]
    if osdi:
        osdi_folder = kit_root() / "libs.tech" / "ngspice" / "osdi"
        for model in OSDI_MODELS:
            path = osdi_folder / model
            if not path.is_file():
                raise SimulationError(f"missing OSDI model {path}")
            lines.append(f"osdi '{path}'")
        lines += [f"osdi '{path}'" for path in handed_osdi()]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(folder, name, text, outputs=(), osdi=True):
    """Run deck NAME.sp in FOLDER and return its log. Raises on any sign of failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, osdi=osdi)

    # Stale results from an earlier run must never be read as this run's
    for output in outputs:
        (folder / output).unlink(missing_ok=True)

    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        process = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    log = process.stdout + process.stderr
    log_path = folder / f"{name}.log"
    log_path.write_text(log)

    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {deck} (see {log_path})")
    for pattern in FAILURE_PATTERNS:
        match = pattern.search(log)
        if match:
            line = log[log.rfind("\n", 0, match.start()) + 1:log.find("\n", match.end())]
            raise SimulationError(f"{deck}: {line.strip()} (see {log_path})")
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck} wrote no {output} (see {log_path})")
    return log


# READING RESULTS

@dataclass
class Plot:
    name: str
    vectors: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise SimulationError(f"plot '{self.name}' has no vector {name}")
        return self.vectors[key]


def _number(token, complex_values):
    try:
        if complex_values:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise SimulationError(f"unreadable value '{token}' in a raw file") from None


def read_raw(path):
    """Read an ASCII raw file (set filetype=ascii) into a list of plots."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing raw file {path}")
    # Decode leniently so that a binary raw file reaches the check on its header
    lines = path.read_bytes().decode("utf-8", errors="replace").splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            index += 1
            continue

        # Header
        header = {}
        names = []
        index += 1
        while index < len(lines) and lines[index].strip() != "Values:":
            line = lines[index]
            if line.strip() == "Binary:":
                raise SimulationError(f"{path} is a binary raw file (set filetype=ascii)")
            if line.startswith("Variables:"):
                try:
                    count = int(header.get("no. variables", ""))
                except ValueError:
                    raise SimulationError(f"garbled header in {path}") from None
                for offset in range(1, count + 1):
                    if index + offset >= len(lines):
                        raise SimulationError(f"truncated variable list in {path}")
                    parts = lines[index + offset].split()
                    if len(parts) < 2:
                        raise SimulationError(f"garbled variable line in {path}")
                    names.append(parts[1].lower())
                index += count
            elif ":" in line:
                key, value = line.split(":", 1)
                header[key.strip().lower()] = value.strip()
            index += 1
        if index >= len(lines):
            raise SimulationError(f"no values in {path}")
        index += 1

        # Values, one point after another
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise SimulationError(f"garbled header in {path}") from None
        if count != len(names) or points < 1:
            raise SimulationError(f"{path} holds no data")
        complex_values = "complex" in header.get("flags", "")
        tokens = []
        needed = points * (count + 1)
        while index < len(lines) and len(tokens) < needed:
            if lines[index].startswith("Title:"):
                break
            tokens.extend(lines[index].split())
            index += 1
        if len(tokens) < needed:
            raise SimulationError(f"{path} is truncated: {len(tokens)} of {needed} values")
        table = []
        for point in range(points):
            row = tokens[point * (count + 1):(point + 1) * (count + 1)]
            if int(_number(row[0], False)) != point:
                raise SimulationError(f"{path}: point {point} is out of order")
            table.append([_number(token, complex_values) for token in row[1:]])
        data = np.array(table)

        plot = Plot(header.get("plotname", ""))
        for column, name in enumerate(names):
            values = data[:, column]
            if not np.all(np.isfinite(values)):
                raise SimulationError(f"{path}: vector {name} is not a number")
            if name in plot.vectors:
                continue
            plot.vectors[name] = values
        plots.append(plot)

    if not plots:
        raise SimulationError(f"{path} holds no plot")
    return plots


def read_prints(path):
    """Read 'name = value' lines written by ngspice print."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing print file {path}")
    values = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, text = line.rsplit("=", 1)
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{path}: '{line.strip()}' is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {name.strip()} is not a number")
        values[name.strip().lower()] = value
    if not values:
        raise SimulationError(f"{path} holds no values")
    return values


# NETLIST HIERARCHY

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def words(line):
    """The lowercase words of a netlist line, with NAME=VALUE kept as one word."""
    return re.sub(r"\s*=\s*", "=", line.lower()).split()


def logical_lines(path, seen):
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    if not path.is_file():
        raise SimulationError(f"missing netlist {path}")
    pending = None
    for raw in path.read_text().splitlines() + [""]:
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if stripped.startswith("+"):
            if pending is not None:
                pending += " " + stripped[1:]
            continue
        if pending is not None:
            yield pending
            pending = None
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            yield from logical_lines(target, seen)
            continue
        pending = stripped


def subcircuits(paths):
    """Map every subcircuit name (lower case) to its logical lines, from .subckt to .ends."""
    found = {}
    lines = None
    seen = set()
    for path in paths:
        for line in logical_lines(path, seen):
            words = line.lower().split()
            if words[0] == ".subckt" and len(words) > 1:
                if lines is not None:
                    raise SimulationError(f"subcircuit {words[1]} is nested in another")
                lines = [line]
            elif lines is not None:
                lines.append(line)
                if words[0] == ".ends":
                    keep(found, lines)
                    lines = None
    if lines is not None:
        raise SimulationError(f"subcircuit {lines[0].split()[1]} has no .ends")
    return found


def keep(found, lines):
    # A schematic netlist of a parent repeats its children's definitions word for word, which is
    # harmless. Two different definitions under one name are not.
    name = lines[0].lower().split()[1]
    if name in found and [line.split() for line in found[name]] != [line.split() for line in lines]:
        raise SimulationError(f"subcircuit {name} is defined twice, differently")
    found.setdefault(name, lines)


def read_definitions(paths):
    """Map every subcircuit name to (ports, instances), each instance as (name, nodes, model)."""
    definitions = {}
    for name, lines in subcircuits(paths).items():
        header, *body, _ = (words(line) for line in lines)
        instances = []
        for parts in body:
            if not parts[0].startswith("x"):
                continue
            positional = [word for word in parts[1:] if "=" not in word]
            if not positional:
                raise SimulationError(f"instance {parts[0]} in {name} names no subcircuit")
            instances.append((parts[0], positional[:-1], positional[-1]))
        definitions[name] = ([word for word in header[2:] if "=" not in word], instances)
    return definitions


def flat_mos(definitions, top, prefix):
    """ngspice name -> (drain, gate, source, bulk) of every kit MOS below TOP, nets named as in TOP."""
    if top not in definitions:
        raise SimulationError(f"no subcircuit {top} in the netlist")
    devices = {}

    def walk(name, path, nets):
        ports, instances = definitions[name]
        for instance, nodes, model in instances:
            mapped = tuple(nets.get(node, f"{path}.{node}".lstrip(".")) for node in nodes)
            if model in MOS_MODELS:
                if len(mapped) != 4:
                    raise SimulationError(f"{instance} in {name} has {len(mapped)} terminals")
                devices[f"n.{prefix}{path}.{instance}.n{model}"] = mapped
            elif model in definitions:
                child_ports = definitions[model][0]
                if len(child_ports) != len(mapped):
                    raise SimulationError(f"{instance} in {name} connects {len(mapped)} of the "
                                          f"{len(child_ports)} ports of {model}")
                walk(model, f"{path}.{instance}", dict(zip(child_ports, mapped)))

    ports = definitions[top][0]
    walk(top, "", {port: port for port in ports})
    return devices


def base_net(node):
    """The net that a node belongs to. An extraction with resistance splits a net NET into the node
    NET and pieces named NET__..., and every other node is its own net."""
    return node.split("__", 1)[0]


def element_nodes(lines):
    """Every node of a subcircuit's elements (R, C, L and X lines), from its logical lines."""
    nodes = set()
    for line in lines[1:-1]:
        parts = words(line)
        if parts[0][0] in "rcl":
            nodes.update(parts[1:3])
        elif parts[0][0] == "x":
            nodes.update([word for word in parts[1:] if "=" not in word][:-1])
    return nodes


def series_branch(devices, net, supplies):
    """Devices with a channel terminal on NET, and the devices in series with them up to a supply.

    Nets are followed by their base names, so the pieces of a net count as the net.
    """
    branch = set()
    frontier = {base_net(net)}
    reached = set()
    while frontier:
        node = frontier.pop()
        reached.add(node)
        for name, (drain, _, source, _) in devices.items():
            channel = (base_net(drain), base_net(source))
            if node in channel and name not in branch:
                branch.add(name)
                for other in channel:
                    if other not in reached and other not in supplies:
                        frontier.add(other)
    return branch
