import math
import re
import sys
from dataclasses import dataclass, replace

from mintrio import bench, spice
from mintrio.fit import fit_bp3
from mintrio.fixture import VIOUT, bias_and_trim, fixture, supplies_and_trim
from mintrio.ota_fit import OtaFitError, admittance, at_point, fit_compression, fit_gm

MODULE = "ota_va"
OSDI = "ota.osdi"
PORTS = ("inp", "inn", "out", "outx", "vdd", "vss", "vbn", "vbnc", "vbpc", "vbpair")

# OTA sweep, 20 points a decade so that 10 MHz is a point of it
SWEEP_POINTS = 20
SWEEP_START = 100e3
SWEEP_STOP = 1e9
AT_HZ = 10e6
FIT_TOP_HZ = 100e6      # the poles are fitted over the filter's band and a decade beyond f0

LEAST_GM = 0.1e-3       # about 0.34 mS at the lowest trimmed tail
DC_TOLERANCE = 10e-3    # n1 to n3 of the model filter against vcm

# DC sweep of the differential input, out to where the pair is steered fully to one side
TRANSFER_SPAN = 0.25
TRANSFER_STEP = 2.5e-3
GM_AGREEMENT = 0.05     # DC slope against the fitted gm


@dataclass(frozen=True)
class OtaParameters:
    gm: float
    fp1: float
    fp2: float
    gout: float
    goutx: float
    cout: float
    coutx: float
    cid: float
    cic: float
    vout0: float
    voutx0: float
    ilim: float = 1.0   # linear unless the transfer was fitted
    knee: float = 0.0

    def card(self, name):
        values = " ".join(f"{field}={getattr(self, field):.9g}" for field in self.__dataclass_fields__)
        return f".model {name} {MODULE} {values}"


# ONE OTA OF THE NETLIST

def ota_ports(netlist):
    definitions = spice.read_definitions([netlist])
    if "ota" not in definitions:
        raise bench.BenchError("the netlist holds no ota cell")
    ports = definitions["ota"][0]
    if sorted(ports) != sorted(PORTS):
        raise bench.BenchError(f"the ota cell has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return ports


def ota_fixture(code, ports, drive=None):
    """One OTA with its own bias and trim DAC, inputs at vcm, out at vcm and outx at the load's level.

    DRIVE names the source that carries the AC signal: inp, out, outx, or None for a DC sweep.
    """
    if drive not in ("inp", "out", "outx", None):
        raise ValueError(f"no source drives {drive}")

    def ac(name):
        return " AC 1" if name == drive else ""

    lines = supplies_and_trim(code) + bias_and_trim()
    lines += [
        "",
        "* INPUTS AND HELD OUTPUTS",
        "* A buffered copy of vcm sets the levels, so that vcm carries no signal current.",
        "Ecm cm 0 vcm 0 1",
        f"Vinp inp cm DC 0{ac('inp')}",
        "Vinn inn cm DC 0",
        f"Vout out cm DC 0{ac('out')}",
        f"Voutx outx 0 DC {VIOUT:g}{ac('outx')}",
        "",
        "* OTA",
        f"Xota {' '.join(ports)} ota",
    ]
    return "\n".join(lines) + "\n"


def ota_control(name):
    return "\n".join([
        "op",
        f"print v(vcm) > {name}.op",
        f"ac dec {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
        "set filetype=ascii",
        f"write {name}.raw i(vinp) i(vinn) i(vout) i(voutx)",
    ])


def sweep(setup, code, ports, drive):
    name = f"ota_{drive}_{code}"
    text = setup.deck(f"Mintrio OTA driven on {drive} at code {code}",
                      ota_fixture(code, ports, drive), ota_control(name))
    spice.run(setup.folder, name, text, outputs=(f"{name}.op", f"{name}.raw"))
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return vcm_of(setup.folder / f"{name}.op"), plot


def transfer_control(name):
    return "\n".join([
        f"dc vinp {-TRANSFER_SPAN:g} {TRANSFER_SPAN:g} {TRANSFER_STEP:g}",
        "set filetype=ascii",
        f"write {name}.raw i(vout)",
    ])


def transfer(setup, code, ports):
    """Output current of out against the differential input, from a DC sweep of the + input."""
    name = f"ota_dc_{code}"
    text = setup.deck(f"Mintrio OTA transfer at code {code}", ota_fixture(code, ports),
                      transfer_control(name))
    spice.run(setup.folder, name, text, outputs=(f"{name}.raw",))
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return plot["v(v-sweep)"].real, plot["i(vout)"].real


def vcm_of(path):
    values = spice.read_prints(path)
    if "v(vcm)" not in values:
        raise bench.BenchError(f"{path} holds no vcm")
    return values["v(vcm)"]


@dataclass(frozen=True)
class Characterisation:
    parameters: OtaParameters
    gm_at: complex          # gm at AT_HZ
    gm_fit_error: float
    compression: object = None     # CompressionFit of the DC sweep, when it was made


def characterise(setup, code, large_signal=True):
    ports = ota_ports(setup.netlist)

    # gm, and the input capacitances from the currents of both input sources
    vcm, plot = sweep(setup, code, ports, "inp")
    freq = plot["frequency"].real
    gm = plot["i(vout)"]
    fit = fit_gm(freq, gm, FIT_TOP_HZ)
    if fit.gm < LEAST_GM:
        raise bench.BenchError(f"gm of {fit.gm * 1e3:.3g} mS: the bias did not come up")
    _, c_inp = admittance(freq, plot["i(vinp)"], AT_HZ)
    _, c_across = admittance(freq, plot["i(vinn)"], AT_HZ)
    cid = -c_across
    cic = c_inp - cid

    # Each output alone, the other held
    _, plot = sweep(setup, code, ports, "out")
    gout, cout = admittance(plot["frequency"].real, plot["i(vout)"], AT_HZ)
    _, plot = sweep(setup, code, ports, "outx")
    goutx, coutx = admittance(plot["frequency"].real, plot["i(voutx)"], AT_HZ)

    parameters = OtaParameters(gm=fit.gm, fp1=fit.fp1, fp2=fit.fp2, gout=gout, goutx=goutx,
                               cout=cout, coutx=coutx, cid=cid, cic=cic, vout0=vcm, voutx0=VIOUT)

    # Compression from the DC transfer, applied to the AC gm
    compression = None
    if large_signal:
        try:
            compression = fit_compression(*transfer(setup, code, ports))
        except OtaFitError as error:
            raise bench.BenchError(f"transfer of the OTA at code {code}: {error}") from None
        if abs(compression.gm / fit.gm - 1) > GM_AGREEMENT:
            raise bench.BenchError(f"DC slope {compression.gm * 1e3:.4g} mS against a fitted gm of "
                                   f"{fit.gm * 1e3:.4g} mS")
        parameters = replace(parameters, ilim=compression.ilim, knee=compression.knee)
    check(parameters)
    return Characterisation(parameters, complex(at_point(freq, gm, AT_HZ)), fit.error, compression)


def check(parameters):
    """The model takes no negative conductance or capacitance, and the bench passes none on."""
    for name in ("gout", "goutx", "cout", "coutx", "cid", "cic", "ilim", "knee"):
        value = getattr(parameters, name)
        least_ok = value > 0 if name in ("gout", "goutx", "ilim") else value >= 0
        if not (math.isfinite(value) and least_ok):
            raise bench.BenchError(f"{name} of the OTA is {value:.4g}")


# FILTER OF FOUR MODEL OTAS

def rename(text, pattern, replacement, count, what):
    text, found = re.subn(pattern, replacement, text, flags=re.IGNORECASE | re.MULTILINE)
    if found != count:
        raise bench.BenchError(f"found {found} {what}, not {count}")
    return text


def model_levels(parameters, ports):
    """The filter and top levels with every ota replaced by the Verilog-A model."""
    filter_text = (bench.ROOT / "spice" / "filter.spice").read_text()
    filter_text = rename(filter_text, r"^(\.subckt\s+)filter\b", r"\1filter_model", 1,
                         "filter subcircuits in spice/filter.spice")
    filter_text = rename(filter_text, r"^(\.ends\s+)filter\b", r"\1filter_model", 1,
                         "ends of the filter in spice/filter.spice")
    filter_text = rename(filter_text, r"^(x\S*\s.*\s)ota[ \t]*$", r"\1ota_model", 4,
                         "ota instances in spice/filter.spice")

    top_text = (bench.ROOT / "spice" / "mintrio.spice").read_text()
    top_text = rename(top_text, r"^(\.subckt\s+)mintrio\b", r"\1mintrio_model", 1,
                      "mintrio subcircuits in spice/mintrio.spice")
    top_text = rename(top_text, r"^(\.ends\s+)mintrio\b", r"\1mintrio_model", 1,
                      "ends of mintrio in spice/mintrio.spice")
    top_text = rename(top_text, r"^(x\S*\s.*\s)filter[ \t]*$", r"\1filter_model", 1,
                      "filter instances in spice/mintrio.spice")

    return model_wrapper(parameters, ports) + "\n" + "\n".join(
        [filter_text.strip(), "", top_text.strip()]) + "\n"


def model_wrapper(parameters, ports):
    """Subcircuit ota_model, with the ports of the ota cell, around one Verilog-A OTA."""
    return "\n".join([
        "* OTA MODEL",
        parameters.card("ota_card"),
        f".subckt ota_model {' '.join(ports)}",
        "Nota inp inn out outx vss ota_card",
        ".ends ota_model",
    ]) + "\n"


def model_fixture(code, ac=1.0, tone=None):
    return rename(fixture(code, ac=ac, tone=tone), r"^(xdut\s.*\s)mintrio[ \t]*$",
                  r"\1mintrio_model", 1, "instances of mintrio in the fixture")


def model_control(name):
    return "\n".join([
        "op",
        f"print v(xdut.vcm) v(iin) v(xdut.xfilter.n2) v(xdut.xfilter.n3) > {name}.op",
        f"ac dec {bench.AC_POINTS} {bench.AC_START:g} {bench.AC_STOP:g}",
        "set filetype=ascii",
        f"write {name}.raw i(vmeas)",
    ])


def dc_check(values, where):
    try:
        vcm = values["v(xdut.vcm)"]
        levels = {node: values[f"v({name})"] for node, name in
                  (("n1", "iin"), ("n2", "xdut.xfilter.n2"), ("n3", "xdut.xfilter.n3"))}
    except KeyError as missing:
        raise bench.BenchError(f"{where} lacks {missing.args[0]}") from None
    for node, level in levels.items():
        if abs(level - vcm) > DC_TOLERANCE:
            raise bench.BenchError(f"{node} of the model filter sits at {level:.4g} V, vcm at {vcm:.4g} V")


def needs_model():
    if not any(path.name == OSDI for path in spice.handed_osdi()):
        raise bench.BenchError(f"signoff handed no {OSDI}: [spice] osdi must name the compiled model")


def model_response(setup, code, parameters):
    needs_model()
    name = f"model_{code}"
    body = model_levels(parameters, ota_ports(setup.netlist)) + "\n" + model_fixture(code)
    text = setup.deck(f"Mintrio filter of model OTAs at code {code}", body, model_control(name))
    spice.run(setup.folder, name, text, outputs=(f"{name}.op", f"{name}.raw"))
    dc_check(spice.read_prints(setup.folder / f"{name}.op"), f"{name}.op")
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return fit_bp3(plot["frequency"].real, plot["i(vmeas)"])


def model_transient(setup, code, parameters, name, tone, cycles, steps_per_cycle, extra=(),
                    probes=()):
    """Transient of the model filter with a tone on the photodiode; returns time and iout, and
    the PROBES vectors after them.

    EXTRA lines are added to the fixture, for example a second source on iin.
    """
    needs_model()
    stop = cycles / tone.freq
    step = 1 / (tone.freq * steps_per_cycle)
    vectors = " ".join(("i(vmeas)",) + tuple(probes))
    control = "\n".join([
        f"save {vectors}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "set filetype=ascii",
        f"write {name}.raw {vectors}",
    ])
    body = "\n".join([model_levels(parameters, ota_ports(setup.netlist)),
                      model_fixture(code, ac=0.0, tone=tone), *extra]) + "\n"
    text = setup.deck(f"Mintrio filter of model OTAs with a tone at code {code}", body, control)
    spice.run(setup.folder, name, text, outputs=(f"{name}.raw",))
    plot = spice.read_raw(setup.folder / f"{name}.raw")[-1]
    return (plot["time"].real, plot["i(vmeas)"].real, *(plot[probe].real for probe in probes))


# BENCH

def figures(trim, ota, model):
    """Figures of the transistors' trimmed filter, of the OTA there, and of the model filter."""
    transistors = trim.result.fit
    parameters = ota.parameters
    values = {
        "code": trim.code,
        "f0_mhz": transistors.f0 / 1e6,
        "f0_model_mhz": model.f0 / 1e6,
        "f0_error_pct": abs(model.f0 / transistors.f0 - 1) * 100,
        "q": transistors.q,
        "q_model": model.q,
        "gm_ms": abs(ota.gm_at) * 1e3,
        "gm_phase_deg": math.degrees(math.atan2(ota.gm_at.imag, ota.gm_at.real)),
        "gm_fit_ms": parameters.gm * 1e3,
        "gm_fit_error_pct": ota.gm_fit_error * 100,
        "fp1_mhz": parameters.fp1 / 1e6,
        "fp2_mhz": parameters.fp2 / 1e6,
        "gout_out_us": parameters.gout * 1e6,
        "gout_outx_us": parameters.goutx * 1e6,
        "rout_mohm": 1 / max(parameters.gout, parameters.goutx) / 1e6,
        "cout_out_ff": parameters.cout * 1e15,
        "cout_outx_ff": parameters.coutx * 1e15,
        "cin_diff_ff": parameters.cid * 1e15,
        "cin_cm_ff": parameters.cic * 1e15,
        "vcm_v": parameters.vout0,
    }
    if ota.compression is not None:
        values.update({
            "gm_dc_ms": ota.compression.gm * 1e3,
            "ilim_ua": parameters.ilim * 1e6,
            "knee": parameters.knee,
            "offset_mv": ota.compression.offset_v * 1e3,
            "transfer_fit_error_pct": ota.compression.error * 100,
            "transfer_span_mv": TRANSFER_SPAN * 1e3,
        })
    return values


def stand(setup):
    """Trim the transistors, characterise one OTA at the trimmed code, and fit the model filter."""
    trim = bench.trimmed(setup)
    ota = characterise(setup, trim.code)
    return trim, ota, model_response(setup, trim.code, ota.parameters)


def run(setup):
    return figures(*stand(setup))


if __name__ == "__main__":
    sys.exit(bench.main(run))
