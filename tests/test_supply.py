import math

import numpy as np
import pytest

from benches import psrr
from mintrio import bench, spice, supply
from mintrio.fixture import fixture
from mintrio.measure import MeasureError

FREQ = 10e6
OMEGA = 2 * math.pi * FREQ

# Three nodes, each to ground and coupled to vdd, with a transconductance from n1 into n3
CONDUCTANCE = (1 / 2e3, 1 / 3e3, 1 / 5e3)
COUPLING = (1e-12, 2e-12, 3e-12)
GM_31 = 1e-3
GM_OUT = (1e-3, 2e-3, -0.5e-3)      # from each node into iout
DIRECT = 1 / 100e3                  # vdd straight into iout


def network():
    """Transimpedance, transfer to iout, and the ripple's node voltages and iout, with its true injections."""
    admittance = np.diag([g + 1j * OMEGA * c for g, c in zip(CONDUCTANCE, COUPLING)])
    admittance[2, 0] -= GM_31
    transimpedance = np.linalg.inv(admittance)
    transfer = np.array(GM_OUT) @ transimpedance
    injected = 1j * OMEGA * np.array(COUPLING)
    voltages = transimpedance @ injected
    output = complex(np.array(GM_OUT) @ voltages) + DIRECT
    return transimpedance, transfer, voltages, output, injected


# SOLVE

def test_shares_of_a_diagonal_network_by_hand():
    shares, direct = supply.ripple_paths(10, [2, -4, 8j], np.diag([2, 4, 8]), [1, 2, 3])
    assert list(shares) == pytest.approx([1, -2, 3j], abs=1e-12)
    assert direct == pytest.approx(11 - 3j, abs=1e-12)


def test_shares_of_a_coupled_network():
    transimpedance, transfer, voltages, output, injected = network()
    assert list(supply.injected_currents(voltages, transimpedance)) == pytest.approx(list(injected), rel=1e-9)

    shares, direct = supply.ripple_paths(output, voltages, transimpedance, transfer)
    assert list(shares) == pytest.approx(list(transfer * injected), rel=1e-9)
    assert direct == pytest.approx(DIRECT, rel=1e-9)


def test_input_referred_figure():
    assert supply.input_referred(3e-6j, -0.5) == pytest.approx(6.0)
    with pytest.raises(MeasureError, match="zero"):
        supply.input_referred(3e-6, 0)


def test_singular_matrix_raises():
    matrix = np.array([[1, 2, 2], [3, 1, 1], [2, 5, 5]], dtype=complex)
    with pytest.raises(MeasureError, match="singular"):
        supply.ripple_paths(1, [1, 2, 3], matrix, [1, 1, 1])


@pytest.mark.parametrize("voltages, matrix, transfer", [
    ([1, 2], np.eye(3), [1, 1, 1]),
    ([1, 2, 3], np.eye(3)[:2], [1, 1, 1]),
    ([1, 2, 3], np.eye(3), [1, 1]),
    ([1, math.nan, 3], np.eye(3), [1, 1, 1]),
    ([1, 2, 3], np.eye(3), [1, math.inf, 1]),
    ([], np.eye(0), []),
    (["a", 2, 3], np.eye(3), [1, 1, 1]),
])
def test_garbled_input_raises(voltages, matrix, transfer):
    with pytest.raises(MeasureError):
        supply.ripple_paths(1, voltages, matrix, transfer)


# FIXTURE

def test_ripple_reaches_the_ip_alone():
    quiet = fixture(21).splitlines()
    rippled = fixture(21, vdd_ac=1.0).splitlines()
    changed = [(before, after) for before, after in zip(quiet, rippled) if before != after]
    assert len(quiet) == len(rippled)
    assert changed == [("Vdd vdd 0 {vdd}", "Vdd vdd 0 {vdd} AC 1")]
    on_vdd = [line.split()[0] for line in rippled if "vdd" in line.split()[1:]]
    assert on_vdd == ["Vdd", "Xdut"]


# BENCH

def test_nodes_of_the_filter(tmp_path):
    psrr.check_nodes(bench.ROOT / "spice" / "filter.spice")
    renamed = tmp_path / "filter.spice"
    renamed.write_text((bench.ROOT / "spice" / "filter.spice").read_text().replace(" n3 ", " n3x "))
    with pytest.raises(bench.BenchError, match="n3"):
        psrr.check_nodes(renamed)


LEVELS = """\
.subckt filter n1 iout vdd
Rg1 n1 0 2k
Rg2 n2 0 3k
Rg3 n3 0 5k
Cc1 vdd n1 1p
Cc2 vdd n2 2p
Cc3 vdd n3 3p
G31 0 n3 n1 0 1m
G1 0 iout n1 0 1m
G2 0 iout n2 0 2m
G3 0 iout n3 0 -0.5m
Rd vdd iout 100k
.ends
.subckt mintrio iin iout vdd
Xfilter iin iout vdd filter
.ends
Vdd vdd 0 0 AC 1
Ipd iin 0 DC 0 AC 0
Xdut iin iout vdd mintrio
Vmeas iout 0 0
"""


@pytest.mark.ngspice
def test_bench_deck_on_a_known_network(tmp_path):
    text = "Supply ripple paths\n" + LEVELS + psrr.injections()
    text += ".control\n" + psrr.control("ripple", FREQ) + "\n.endc\n.end\n"
    spice.run(tmp_path, "ripple", text, outputs=psrr.outputs("ripple"), osdi=False)
    figures = psrr.ripple_figures(psrr.read_results(tmp_path, "ripple"))

    transimpedance, transfer, _, output, injected = network()
    gain = -transfer[0]
    expected = {"psrr_f0_na_per_mv": abs(output) / abs(gain) * 1e6,
                "share_iout_na_per_mv": DIRECT / abs(gain) * 1e6}
    for node, share in zip(psrr.NODES, transfer * injected):
        expected[f"share_{node}_na_per_mv"] = abs(share) / abs(gain) * 1e6
    assert figures == pytest.approx(expected, rel=1e-6)


@pytest.mark.ngspice
def test_bench_deck_with_a_source_left_on_fails(tmp_path):
    text = "Supply ripple paths\n" + LEVELS + psrr.injections()
    control = psrr.control("ripple", FREQ).replace("alter vdd acmag=0", "")
    text += ".control\n" + control + "\n.endc\n.end\n"
    spice.run(tmp_path, "ripple", text, outputs=psrr.outputs("ripple"), osdi=False)
    with pytest.raises(bench.BenchError, match="wrong sources"):
        psrr.read_results(tmp_path, "ripple")
