import sys

from mintrio import bench, spice
from mintrio.fixture import LOAD_DEVICES, fixture
from mintrio.measure import noise_shares

# vcm generator in the bias block: its string, resistor and capacitor
VCM_DEVICES = ("xmv", "xmvc", "xmv1", "xmv2", "xrv1", "xrv2", "xcvm", "xcv")


def vcm_member(name):
    return any(f"xdut.xbias.{device}." in name or name.endswith(f"xdut.xbias.{device}")
               for device in VCM_DEVICES)


def load_member(name):
    return any(f".{device}." in f".{name}." for device in LOAD_DEVICES)


def input_noise(setup, code, f0, track=0, temp=None):
    """Input-referred noise at F0 and the shares of vcm and of the load, at a trim code."""
    # the sense output is 1 kOhm times the load's current; KLU is left off for .noise
    name = "noise_track" if track else "noise"
    control = "\n".join([
        f"noise v(sense) ipd lin 1 {f0:.9g} {f0:.9g} 1",
        "setplot noise1",
        f"print all > {name}.txt",
    ])
    text = setup.deck(f"Mintrio noise at code {code}",
                      fixture(code, ac=1.0, track=track), control, temp=temp, klu=False)
    log = spice.run(setup.folder, name, text, outputs=(f"{name}.txt",))
    if temp is not None:
        bench.temperature_check(log, temp, name)
    values = spice.read_prints(setup.folder / f"{name}.txt")

    if "inoise_spectrum" not in values:
        raise bench.BenchError(f"{name}.txt holds no input-referred noise")
    output = {key[len("onoise_"):]: value for key, value in values.items()
              if key.startswith("onoise_")}
    shares = noise_shares(output, {"vcm": vcm_member, "load": load_member})
    return {
        "input_noise_pa": values["inoise_spectrum"] * 1e12,
        "vcm_share_pct": shares["vcm"],
        "load_share_pct": shares["load"],
    }


def run(setup):
    trim = bench.trimmed(setup)
    return {"code": trim.code, **input_noise(setup, trim.code, trim.result.fit.f0)}


if __name__ == "__main__":
    sys.exit(bench.main(run))
