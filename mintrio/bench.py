import math
import os
import re
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from . import measure, spice
from .fit import fit_bp3
from .fixture import VIOUT, Tone, fixture
from .trim import search
from .spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
LEVELS = (ROOT / "spice" / "mintrio.spice",)
SUPPLIES = ("vdd", "vss")
OPTIONS = ".options reltol=1e-4 method=gear"
# KLU solves the whole IP about a fifth faster than the default solver, and found every operating
# point that the default solver needed its transient start for, but it breaks .noise.
KLU = " klu"

# AC sweep: 100 points a decade from 1 MHz, so 1 MHz is a point of the sweep
AC_POINTS = 100
AC_START = 1e6
AC_STOP = 100e6

# The IP draws 0.47 mA at code 0 (ss_hot) and about 0.95 mA at code 21 once its bias is up
BIAS_UP_A = 0.2e-3

TARGET_HZ = 10e6


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        values = {}
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            value = os.environ.get(name)
            if not value:
                raise BenchError(f"{name} is not set")
            values[name] = Path(value).resolve()
        folder = values["SIGNOFF_DIR"]
        if not folder.is_dir():
            raise BenchError(f"run folder {folder} does not exist")
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not values[name].is_file():
                raise BenchError(f"{name} names a missing file {values[name]}")
        return cls(folder, values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"])

    def deck(self, title, body, control, temp=None, klu=True):
        """A deck under the sign-off header; TEMP, when given, overrides the corner's temperature.
        A deck with a .noise analysis needs klu=False."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {level}" for level in LEVELS]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        options = OPTIONS + (KLU if klu else "")
        lines += ["", body, options, "", ".control", control.strip(), ".endc", ".end", ""]
        return "\n".join(lines)

    @cached_property
    def filter_devices(self):
        """ngspice name -> terminals of every MOS in the filter, from the netlist under judgement."""
        definitions = spice.read_definitions([self.netlist, *LEVELS])
        return spice.flat_mos(definitions, "filter", "xdut.xfilter")

    @property
    def ota_devices(self):
        return list(self.filter_devices)

    @cached_property
    def tail_devices(self):
        """Tail net -> the filter's devices whose gate is on vbn or its pieces, one net for each OTA."""
        return measure.tail_groups(self.filter_devices, "vbn", "vss")

    @cached_property
    def iout_branch(self):
        """Copies and cascodes that drive the iout pin, found by their connections."""
        branch = spice.series_branch(self.filter_devices, "iout", SUPPLIES)
        if not branch:
            raise BenchError("no device of the filter drives iout")
        return branch


# OPERATING POINT

def op_control(devices, output):
    lines = ["op", f"print -i(vdd) > {output}"]
    for device in devices:
        params = " ".join(f"@{device}[{name}]" for name in ("vds", "vdss", "ids"))
        lines.append(f"print {params} >> {output}")
    return "\n".join(lines)


def read_op(path, devices):
    values = spice.read_prints(path)
    idd = values.get("-i(vdd)")
    if idd is None:
        raise SimulationError(f"{path} holds no supply current")
    table = {}
    for device in devices:
        try:
            table[device] = tuple(values[f"@{device}[{name}]"] for name in ("vds", "vdss", "ids"))
        except KeyError:
            raise SimulationError(f"{path} lacks the operating point of {device}") from None
    return idd, table


def temperatures(log):
    """Every temperature at which the log says ngspice ran an analysis, in order."""
    found = []
    for value in re.findall(r"Doing analysis at TEMP\s*=\s*(\S+)", log):
        try:
            found.append(float(value))
        except ValueError:
            raise BenchError(f"unreadable analysis temperature '{value}'") from None
    return found


def temperature_check(log, temp, where):
    """Raise unless every analysis in the log ran at TEMP (in C)."""
    seen = temperatures(log)
    if not seen:
        raise BenchError(f"{where}: the log names no analysis temperature")
    wrong = [value for value in seen if abs(value - temp) > 1e-6]
    if wrong:
        raise BenchError(f"{where}: ran at {wrong[0]:g} C, not {temp:g} C")


def bias_check(idd):
    if idd < BIAS_UP_A:
        raise BenchError(f"supply current {idd * 1e3:.3g} mA: the bias did not come up")


# AC RESPONSE

@dataclass(frozen=True)
class AcResult:
    code: int
    fit: object
    rejection_db: float
    peak_db: float
    idd: float
    margin_v: float
    margin_device: str
    op: dict

    def margin_of(self, member):
        """Least saturation margin (V) over the OTA devices whose name passes MEMBER."""
        return measure.saturation_margin(
            {name: values for name, values in self.op.items() if member(name)})[0]

    @property
    def f0(self):
        return self.fit.f0


def mode_suffix(track, temp):
    """Part of a run's name for track mode and for a temperature of its own (-40 is m40)."""
    suffix = "_track" if track else ""
    if temp is not None:
        suffix += f"_at_{temp:g}".replace("-", "m")
    return suffix


def ac_response(setup, code, viout=VIOUT, idc=0.0, name=None, track=0, temp=None):
    """One AC run of the whole IP at a trim code, fitted. TEMP overrides the corner's temperature."""
    if name is None:
        name = f"ac_{code}_{viout:g}_{idc:g}".replace(".", "p") + mode_suffix(track, temp)
    devices = setup.ota_devices
    control = "\n".join([
        op_control(devices, f"{name}.op"),
        f"ac dec {AC_POINTS} {AC_START:g} {AC_STOP:g}",
        "set filetype=ascii",
        f"write {name}.raw i(vmeas)",
    ])
    text = setup.deck(f"Mintrio AC response at code {code}",
                      fixture(code, idc=idc, ac=1.0, viout=viout, track=track), control, temp=temp)
    log = spice.run(setup.folder, name, text, outputs=(f"{name}.op", f"{name}.raw"))
    if temp is not None:
        temperature_check(log, temp, name)

    idd, table = read_op(setup.folder / f"{name}.op", devices)
    bias_check(idd)
    margin, device = measure.saturation_margin(table)

    plots = spice.read_raw(setup.folder / f"{name}.raw")
    ac = plots[-1]
    freq = ac["frequency"].real
    h = ac["i(vmeas)"]
    fit = fit_bp3(freq, h)
    return AcResult(code=code, fit=fit, rejection_db=measure.rejection_db(freq, h, AC_START),
                    peak_db=measure.peak(freq, h)[1], idd=idd, margin_v=margin,
                    margin_device=device, op=table)


def operating_point(setup, code, track=0, temp=None, name=None, idc=0.0, exact_iref=False):
    """Supply current and the operating point of every OTA device at a trim code. EXACT_IREF puts
    exactly the documented reference current into iref in place of the bench mirror."""
    name = name or (f"op_{code}_{idc:g}".replace(".", "p") + mode_suffix(track, temp)
                    + ("_exact" if exact_iref else ""))
    devices = setup.ota_devices
    text = setup.deck(f"Mintrio operating point at code {code}",
                      fixture(code, idc=idc, track=track, exact_iref=exact_iref),
                      op_control(devices, f"{name}.op"), temp=temp)
    log = spice.run(setup.folder, name, text, outputs=(f"{name}.op",))
    if temp is not None:
        temperature_check(log, temp, name)
    idd, table = read_op(setup.folder / f"{name}.op", devices)
    bias_check(idd)
    return idd, table


def least_tail(setup, table):
    """Least of the OTA tail currents (A) in an operating point table."""
    currents = {name: values[2] for name, values in table.items()}
    return min(measure.tail_currents(setup.tail_devices, currents).values())


def trimmed(setup, viout=VIOUT, track=0, temp=None):
    return search(lambda code: ac_response(setup, code, viout=viout, track=track, temp=temp),
                  target=TARGET_HZ)


# TRANSIENT

def transient(setup, code, name, cycles, freq, peak, step_per_cycle=400):
    """Transient of the IP with a tone on the photodiode; returns time and the iout current."""
    stop = cycles / freq
    step = 1 / (freq * step_per_cycle)
    control = "\n".join([
        "save i(vmeas)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "set filetype=ascii",
        f"write {name}.raw i(vmeas)",
    ])
    text = setup.deck(f"Mintrio tone at code {code}",
                      fixture(code, tone=Tone(peak, freq)), control)
    spice.run(setup.folder, name, text, outputs=(f"{name}.raw",))
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return plot["time"].real, plot["i(vmeas)"].real


# PRINTING

def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(body):
    """Run a bench body that returns its figures, and exit non-zero on any failure."""
    try:
        setup = Setup.from_environment()
        figures = body(setup)
        report(figures)
    except RuntimeError as error:
        print(f"{type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0
