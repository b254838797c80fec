import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import loopgain
from mintrio import bench, spice
from mintrio.fixture import LOAD_CURRENT, PHOTODIODE_CAP, TRIM_BITS, VIOUT, reference_mirror, trim_levels

FILTER_LEVEL = bench.ROOT / "spice" / "filter.spice"
TOP_LEVEL = bench.ROOT / "spice" / "mintrio.spice"
AC_SWEEP = "ac dec 50 1k 10g"
OP_FILE = "stability.op"
NODE_FILE = "stability_op.ic"
ALL_TAGS = loopgain.IREF_TAGS + loopgain.TRACK_TAGS
OUTPUTS = tuple(f"{probe.name}_{run}.raw" for probe, _ in loopgain.RUNS for run in "vi")


class ProbeError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    name: str           # sources V{name} and I{name}
    instance: str
    model: str
    net: str            # where the terminal sits in the cell, the driving side
    load: str           # new net of the terminal, the loaded side
    terminal: int = 1   # gate of a MOS, inn of an ota


# The probes are zero in operation. Each breaks its loop when driven, the V source in series and
# the I source injecting on the loaded side.
FILTER_PROBES = (
    Probe("lp1", "xg1", "ota", "n2", "g1n"),
    Probe("lp2", "xg2", "ota", "n1", "g2n"),
)
BIAS_PROBES = (
    Probe("lpb", "xmbc", "sg13_hv_pmos", "vbpc", "vbpcb"),
    Probe("lpt", "xmp1", "sg13_hv_pmos", "tp", "tpb"),
)
TOP_MODELS = {"filter": "filter_probed", "bias": "bias_probed"}


# PROBED COPIES

def definition(paths, name):
    """Logical lines of subcircuit NAME, from its .subckt line to its .ends."""
    cells = spice.subcircuits(paths)
    if name.lower() not in cells:
        raise ProbeError(f"no subcircuit {name} in {', '.join(str(path) for path in paths)}")
    return cells[name.lower()]


def probed_copy(lines, name, probes=(), models=None):
    """The definition renamed NAME, each probe's terminal moved to its own net behind a zero V and
    I source pair, and every instance of a model in MODELS given its new model."""
    models = {key.lower(): value for key, value in (models or {}).items()}
    header, *body, _ = lines
    words = header.split()
    cell = words[1]
    copy = [" ".join([words[0], name, *words[2:]])]

    # Every positional word counts as a net, so that a new net can never join an old one
    nets = set(word.lower() for word in words[2:])
    elements = set()
    parsed = []
    for line in body:
        words = re.sub(r"\s*=\s*", "=", line).split()
        positions = [index for index in range(1, len(words)) if "=" not in words[index]]
        elements.add(words[0].lower())
        nets.update(words[index].lower() for index in positions)
        parsed.append((words, positions))

    pending = {probe.instance.lower(): probe for probe in probes}
    for probe in probes:
        if probe.load.lower() in nets:
            raise ProbeError(f"{cell} already has a net {probe.load}")
        for prefix in "vi":
            if f"{prefix}{probe.name}".lower() in elements:
                raise ProbeError(f"{cell} already has an element {prefix}{probe.name}")

    used = set()
    for words, positions in parsed:
        key = words[0].lower()
        if words[0][0] in "xX" and positions:
            model = words[positions[-1]].lower()
            if key in pending:
                probe = pending.pop(key)
                nodes = positions[:-1]
                if model != probe.model:
                    raise ProbeError(f"{words[0]} in {cell} is a {model}, not a {probe.model}")
                if len(nodes) <= probe.terminal:
                    raise ProbeError(f"{words[0]} in {cell} has {len(nodes)} terminals")
                net = words[nodes[probe.terminal]]
                if net.lower() != probe.net.lower():
                    raise ProbeError(f"{words[0]} in {cell} has terminal {probe.terminal + 1} on "
                                     f"{net}, not on {probe.net}")
                words[nodes[probe.terminal]] = probe.load
            if model in models:
                words[positions[-1]] = models[model]
                used.add(model)
        copy.append(" ".join(words))

    if pending:
        raise ProbeError(f"no instance {', '.join(sorted(pending))} in {cell}")
    unused = set(models) - used
    if unused:
        raise ProbeError(f"no instance of {', '.join(sorted(unused))} in {cell}")
    for probe in probes:
        copy.append(f"V{probe.name} {probe.net} {probe.load} 0")
        copy.append(f"I{probe.name} 0 {probe.load} 0")
    copy.append(f".ends {name}")
    return copy


def probed_levels(netlist):
    """Probed copies of the filter level, of bias from NETLIST and of the top level."""
    return (
        probed_copy(definition([FILTER_LEVEL], "filter"), "filter_probed", FILTER_PROBES),
        probed_copy(definition([netlist], "bias"), "bias_probed", BIAS_PROBES),
        probed_copy(definition([TOP_LEVEL], "mintrio"), "mintrio_probed", models=TOP_MODELS),
    )


# TESTBENCH

def device_under_test(ports, code, track):
    """One IP on its own supply, reference mirror, pins, photodiode and load."""
    name = loopgain.tag(code, track)
    supply = f"vdd{name}"
    levels = dict(zip((f"trim{bit}" for bit in range(TRIM_BITS)), trim_levels(code)))
    levels.update(track=track, pd=0)
    fixed = {"iin": f"iin{name}", "iout": f"out{name}", "iref": f"iref{name}", "vdd": supply,
             "vss": "0"}
    missing = set(levels) - {port.lower() for port in ports}
    if missing:
        raise ProbeError(f"mintrio has no port {', '.join(sorted(missing))}")

    pins = []
    static = []
    for port in ports:
        key = port.lower()
        if key in fixed:
            pins.append(fixed[key])
        elif key in levels:
            pin = f"{key}_{name}"
            static.append(f"R{pin} {pin} {supply if levels[key] else '0'} 1k")
            pins.append(pin)
        else:
            raise ProbeError(f"mintrio port {port} has no connection in the stability bench")

    return [
        f"* CODE {code}, TRACK {track}",
        f"Vdd{name} {supply} 0 {{vdd}}",
        *reference_mirror(name),
        *static,
        f"Cpd{name} iin{name} 0 {PHOTODIODE_CAP:g}",
        f"Icgref{name} vbench cg_g{name} {LOAD_CURRENT:g}",
        f"XMcgref{name} cg_g{name} cg_g{name} hold 0 sg13_hv_nmos w=20u l=1u ng=2",
        f"Ccg{name} cg_g{name} 0 100p",
        f"Isink{name} vbench sink_g{name} {LOAD_CURRENT:g}",
        f"XMsinkref{name} sink_g{name} sink_g{name} 0 0 sg13_hv_nmos w=2u l=10u",
        f"Csink{name} sink_g{name} 0 100p",
        f"XMcg{name} vbench cg_g{name} out{name} 0 sg13_hv_nmos w=20u l=1u ng=2",
        f"XMsink{name} out{name} sink_g{name} 0 0 sg13_hv_nmos w=2u l=10u",
        f"Xdut{name} {' '.join(pins)} mintrio_probed",
        "",
    ]


def testbench(netlist):
    levels = probed_levels(netlist)
    ports = levels[-1][0].split()[2:]
    lines = ["* SUPPLIES", "Vbench vbench 0 {vdd}", f"Vhold hold 0 {VIOUT:g}", ""]
    lines += ["* DEVICES UNDER TEST"]
    for track in (0, 1):
        for code in loopgain.CODES:
            lines += device_under_test(ports, code, track)
    lines += ["* PROBED LEVELS"]
    for level in levels:
        lines += level + [""]
    return "\n".join(lines)


def op_control():
    return "\n".join([
        "op",
        "print " + " ".join(f"i(vdd{name})" for name in ALL_TAGS) + f" > {OP_FILE}",
        f"wrnodev {NODE_FILE}",
    ])


def ac_control():
    # The devices are separate circuits, so one run drives the same probe in all that need it
    lines = ["set filetype=ascii"]
    for probe, tags in loopgain.RUNS:
        sources = [probe.sources(name) for name in tags]
        lines += [f"alter {voltage}=1" for voltage, _ in sources]
        lines += [AC_SWEEP, f"write {probe.name}_v.raw "
                  + " ".join(" ".join(probe.voltages(name)) for name in tags)]
        lines += [f"alter {voltage}=0" for voltage, _ in sources]
        lines += [f"alter {current}=1" for _, current in sources]
        lines += [AC_SWEEP, f"write {probe.name}_i.raw "
                  + " ".join(probe.current(name) for name in tags)]
        lines += [f"alter {current}=0" for _, current in sources]
    return "\n".join(lines)


def bias_check(path):
    """Every device under test draws its bias current; a loop at zero current shows no gain."""
    values = spice.read_prints(path)
    for name in ALL_TAGS:
        current = values.get(f"i(vdd{name})")
        if current is None:
            raise spice.SimulationError(f"{path} holds no supply current of xdut{name}")
        if -current < bench.BIAS_UP_A:
            raise bench.BenchError(f"xdut{name} draws {-current * 1e3:.3g} mA: its bias did not come up")


def nodesets(path):
    """The node voltages that wrnodev wrote, as .nodeset lines."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"missing node voltages {path}")
    lines = []
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+(v\([^()\s]+\))\s*=\s*(\S+)", line, re.IGNORECASE)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise spice.SimulationError(f"{path}: unreadable node voltage '{line}'")
        lines.append(f".nodeset {match[1]}={value:.9g}")
    if not lines:
        raise spice.SimulationError(f"{path} holds no node voltages")
    return lines


def run(setup):
    title = "Mintrio loop gain of the g1 and g2 follower loops and the bias loops"
    body = testbench(setup.netlist)
    spice.run(setup.folder, "stability_op", setup.deck(title, body, op_control()),
              outputs=(OP_FILE, NODE_FILE))
    bias_check(setup.folder / OP_FILE)

    # Every AC run solves its own operating point, which takes one to two minutes from nothing with
    # six devices under test on the default solver. The first run's solution is handed to them as
    # nodesets, so each takes a quarter of that. KLU cannot place these nodesets in its matrix and
    # stops each AC run with "out of memory", so this deck keeps the default solver.
    start = "\n".join(["* OPERATING POINT OF THE FIRST RUN", *nodesets(setup.folder / NODE_FILE)])
    spice.run(setup.folder, "stability", setup.deck(title, body + "\n" + start, ac_control(), klu=False),
              outputs=OUTPUTS)
    return loopgain.margins(setup.folder)


if __name__ == "__main__":
    sys.exit(bench.main(run))
