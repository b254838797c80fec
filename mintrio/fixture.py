from dataclasses import dataclass
from pathlib import Path

from .spice import SimulationError, subcircuits

TOP_LEVEL = Path(__file__).resolve().parents[1] / "spice" / "mintrio.spice"

VIOUT = 1.65            # V held on iout by the load
VIOUT_RANGE = (1.3, 2.0)
IREF = 10e-6
LOAD_CURRENT = 20e-6
PHOTODIODE_CAP = 2e-12
AMBIENT = 10e-6         # A of ambient light, the specification's DC input
TRIM_BITS = 6
NOMINAL_CODE = 21

# Load devices and their bias, as instance names in the deck
LOAD_DEVICES = ("xmcg", "xmsink", "xmsinkref", "xmcgref")


@dataclass(frozen=True)
class Tone:
    peak: float
    freq: float


def trim_levels(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


def supplies(vdd_ac=0.0):
    return [
        "* SUPPLIES",
        "Vdd vdd 0 {vdd}" + (f" AC {vdd_ac:g}" if vdd_ac else ""),
        "Vss vss 0 0",
        "Vbench vbench 0 {vdd}",
    ]


def reference_mirror(suffix="", drain=None):
    """The bench's PMOS mirror that sources IREF into node iref (or DRAIN), each name followed by
    SUFFIX."""
    drain = drain or f"iref{suffix}"
    return [
        f"Iiref{suffix} iref_g{suffix} 0 {IREF:g}",
        f"XMirefd{suffix} iref_g{suffix} iref_g{suffix} vbench vbench sg13_hv_pmos w=4u l=4u",
        f"XMiref{suffix} {drain} iref_g{suffix} vbench vbench sg13_hv_pmos w=4u l=4u",
    ]


def exact_reference(suffix=""):
    """Exactly IREF into node iref from an ideal source, each name followed by SUFFIX.

    The bench mirror stays in the deck with its drain parked on a source of its own, so that the
    deck keeps the same devices in the same order as one with the mirror on iref."""
    return reference_mirror(suffix, drain=f"iref_park{suffix}") + [
        f"Vpark{suffix} iref_park{suffix} 0 1",
        f"Iexact{suffix} vbench iref{suffix} {IREF:g}",
    ]


def trim_sources(code):
    lines = []
    for index, level in enumerate(trim_levels(code)):
        lines.append(f"Vtrim{index} trim{index}_s 0 " + ("{vdd}" if level else "0"))
        lines.append(f"Rtrim{index} trim{index}_s trim{index} 1k")
    return lines


def mode_sources(track=0, pd=0):
    """The static mode pins, at 0 or vdd through 1 kOhm like the trim bits."""
    lines = []
    for name, level in (("track", track), ("pd", pd)):
        if level not in (0, 1):
            raise ValueError(f"{name} must be 0 or 1, not {level}")
        lines.append(f"V{name} {name}_s 0 " + ("{vdd}" if level else "0"))
        lines.append(f"R{name} {name}_s {name} 1k")
    return lines


def supplies_and_trim(code, track=0, vdd_ac=0.0, exact_iref=False):
    """Supplies, the reference current through the bench mirror (or exactly IREF from an ideal
    source with EXACT_IREF), the trim bits and the mode pins."""
    reference = exact_reference() if exact_iref else reference_mirror()
    return (supplies(vdd_ac) + ["", "* REFERENCE CURRENT"] + reference
            + ["", "* TRIM CODE"] + trim_sources(code)
            + ["", "* MODE"] + mode_sources(track))


def bias_and_trim():
    """Bias generator and trim DAC as the top level wires them, with its wire loads.

    No filter sits on the power-down clamp, so its drain is tied to vss.
    """
    return [
        "",
        "* BIAS AND TRIM DAC",
        "Xbias iref itail vrn vrnc vbn vbnc vbpc vbpair vcm vss track pd vdd vss bias",
        "Xtrim itail vrn vrnc trim0 trim1 trim2 trim3 trim4 trim5 vdd vss trimdac",
    ] + [f"{name} {net} vss {value}" for name, net, value in wire_loads()]


def wire_loads(level=TOP_LEVEL):
    """(name, net, value) of every estimated wire load of the top level, each a capacitor to vss."""
    cells = subcircuits([level])
    if "mintrio" not in cells:
        raise SimulationError(f"{level} holds no subcircuit mintrio")
    loads = []
    for line in cells["mintrio"]:
        words = line.split()
        if not words[0].lower().startswith("cw"):
            continue
        if len(words) != 4 or words[2].lower() != "vss":
            raise SimulationError(f"wire load '{line}' is not one capacitor to vss")
        loads.append((words[0], words[1], words[3]))
    if not loads:
        raise SimulationError(f"{level} holds no wire load")
    return loads


def photodiode_and_load(idc=0.0, ac=0.0, tone=None, viout=VIOUT):
    """The photodiode into node iin and the load that holds iout at VIOUT and measures its current
    in Vmeas. The load runs from vbench, which supplies() makes."""
    if tone is None:
        photodiode = f"Ipd iin 0 DC {idc:g} AC {ac:g}"
    else:
        photodiode = f"Ipd iin 0 DC {idc:g} AC {ac:g} SIN({idc:g} {tone.peak:g} {tone.freq:.9g} 0)"
    return [
        "* PHOTODIODE",
        photodiode,
        f"Cpd iin 0 {PHOTODIODE_CAP:g}",
        "",
        "* LOAD",
        "Vmeas iout load_s 0",
        "Vsense vbench load_d 0",
        "Hsense sense 0 Vsense 1k",
        "XMcg load_d cg_g load_s 0 sg13_hv_nmos w=20u l=1u ng=2",
        f"Isink vbench sink_g {LOAD_CURRENT:g}",
        "XMsinkref sink_g sink_g 0 0 sg13_hv_nmos w=2u l=10u",
        "Csink sink_g 0 100p",
        "XMsink load_s sink_g 0 0 sg13_hv_nmos w=2u l=10u",
        f"Vhold hold 0 {viout:g}",
        f"Icgref vbench cg_g {LOAD_CURRENT:g}",
        "XMcgref cg_g cg_g hold 0 sg13_hv_nmos w=20u l=1u ng=2",
        "Ccg cg_g 0 100p",
    ]


def fixture(code, idc=0.0, ac=0.0, tone=None, viout=VIOUT, track=0, vdd_ac=0.0, exact_iref=False):
    """Testbench around Xdut. Every variant has the same devices in the same order."""
    lines = supplies_and_trim(code, track, vdd_ac, exact_iref)
    lines += [""] + photodiode_and_load(idc, ac, tone, viout) + [
        "",
        "* DEVICE UNDER TEST",
        "Xdut iin iout iref trim0 trim1 trim2 trim3 trim4 trim5 track pd vdd vss mintrio",
    ]
    return "\n".join(lines) + "\n"
