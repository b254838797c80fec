import math
import shutil
import subprocess

import numpy as np
import pytest

from mintrio import bench, spice
from mintrio.ota_fit import compression

CARD = ("gm=0.4m fp1=1G fp2=1G gout=0.1u goutx=0.1u vout0=0 voutx0=0 cid=40f cic=30f "
        "ilim=30u knee=0.1")


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    # The build compiles the model after the tests, so each test run compiles its own
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on the PATH")
    path = tmp_path_factory.mktemp("model") / "ota.osdi"
    process = subprocess.run(["openvaf", str(bench.ROOT / "model" / "ota.va"), "-o", str(path)],
                             capture_output=True, text=True)
    assert process.returncode == 0, process.stdout + process.stderr
    return path


def simulate(folder, osdi, card, analysis):
    text = "\n".join([
        "one model OTA",
        ".control",
        f"pre_osdi {osdi}",
        ".endc",
        f".model card ota_va {card}",
        "Vin inp 0 DC 0 AC 1",
        "Vinn inn 0 0",
        "Vout out 0 0",
        "Voutx outx 0 0",
        "Nota inp inn out outx 0 card",
        ".options reltol=1e-6",
        ".control",
        analysis,
        "set filetype=ascii",
        "write model.raw i(vout) i(voutx) i(vin) i(vinn)",
        ".endc",
        ".end",
        "",
    ])
    spice.run(folder, "model", text, outputs=("model.raw",), osdi=False)
    return spice.read_raw(folder / "model.raw")[-1]


@pytest.mark.ngspice
def test_transfer_follows_the_compression(tmp_path, compiled):
    plot = simulate(tmp_path, compiled, CARD, "dc vin -0.3 0.3 0.01")
    v = plot["v(v-sweep)"].real
    expected = compression(v, 0.4e-3, 30e-6, 0.1)
    assert np.allclose(plot["i(vout)"].real, expected, rtol=1e-5, atol=1e-11)
    assert np.allclose(plot["i(voutx)"].real, expected, rtol=1e-5, atol=1e-11)
    assert plot["i(vout)"].real[-1] == pytest.approx(30e-6, rel=1e-3)


@pytest.mark.ngspice
def test_limit_leaves_the_small_signal_model_alone(tmp_path, compiled):
    linear = CARD.replace("ilim=30u knee=0.1", "")
    for card in (CARD, linear):
        plot = simulate(tmp_path, compiled, card, "ac lin 2 1e6 10e6")
        gm = plot["i(vout)"][0]
        assert abs(gm) == pytest.approx(0.4e-3, rel=1e-5)
        assert gm.real > 0

        # Both input capacitances: cic + cid on the driven input, cid across to the other
        omega = 2 * math.pi * 1e6
        assert -plot["i(vin)"][0].imag / omega == pytest.approx(70e-15, rel=1e-6)
        assert plot["i(vinn)"][0].imag / omega == pytest.approx(40e-15, rel=1e-6)
