import math
from dataclasses import replace

import numpy as np
import pytest

from benches import budget as bench_budget
from mintrio import budget, spice
from mintrio.bench import BenchError, report
from mintrio.budget import BudgetError, FilterModel, Sigmas
from mintrio.spice import SimulationError

# Ideal filter at 10 MHz: g = 0.4 mS and C1:C2:C3 = 9:3:1
G = 0.4e-3
C3 = G / (3 * 2 * math.pi * 10e6)
IDEAL = FilterModel(gm=(G,) * 4, gm_extra=G, output=(0,) * 4, input_cap=0.0,
                    c1=9 * C3, c2=3 * C3, c3=C3, r3=1e-3, photodiode=0.0)

ZERO_Q = dict.fromkeys(budget.SOURCES, 0.0)


# MONTE CARLO

def test_one_source_with_a_third_gives_a_third_of_its_sigma():
    deviations = budget.draw(Sigmas(gm_own=0.03, gm_common=0.0, cap_unit=0.0))
    only_g1 = ZERO_Q | {"g1": 1 / 3}
    assert budget.spread(only_g1, deviations) == pytest.approx(0.01, rel=0.01)


def test_f0_from_the_own_terms_of_three_otas():
    f0, q = budget.budget(Sigmas(gm_own=0.03, gm_common=0.0, cap_unit=0.0), ZERO_Q)
    assert f0 == pytest.approx(0.03 / math.sqrt(3), rel=0.01)
    assert q == pytest.approx(0, abs=1e-12)


def test_common_term_moves_f0_in_full():
    f0, _ = budget.budget(Sigmas(gm_own=0.0, gm_common=0.015, cap_unit=0.0), ZERO_Q)
    assert f0 == pytest.approx(0.015, rel=0.01)


def test_common_and_own_terms_add_in_power():
    f0, _ = budget.budget(Sigmas(gm_own=0.03, gm_common=0.015, cap_unit=0.0), ZERO_Q)
    assert f0 == pytest.approx(math.sqrt(0.015 ** 2 + 0.03 ** 2 / 3), rel=0.01)


def test_common_term_reaches_q_through_the_sum_of_its_sensitivities():
    sensitivities = ZERO_Q | {"g1": 0.2, "g2": -1.1, "g3": 0.5, "g4": 0.5}
    _, q = budget.budget(Sigmas(gm_own=0.0, gm_common=0.02, cap_unit=0.0), sensitivities)
    assert q == pytest.approx(0.1 * 0.02, rel=0.01)


def test_capacitors_average_over_their_units():
    f0, _ = budget.budget(Sigmas(gm_own=0.0, gm_common=0.0, cap_unit=0.03), ZERO_Q)
    assert f0 == pytest.approx(0.01 * math.sqrt(1 / 36 + 1 / 12 + 1 / 4), rel=0.01)


def test_draws_repeat_with_the_seed():
    sigmas = Sigmas(gm_own=0.01, gm_common=0.01, cap_unit=0.01)
    assert budget.budget(sigmas, ZERO_Q) == pytest.approx(budget.budget(sigmas, ZERO_Q), rel=1e-9)


def test_missing_sensitivity_or_bad_sigma_fails():
    deviations = budget.draw(Sigmas(gm_own=0.01, gm_common=0.0, cap_unit=0.0), draws=10)
    with pytest.raises(BudgetError):
        budget.spread({"g1": 1 / 3}, deviations)
    with pytest.raises(BudgetError):
        budget.draw(Sigmas(gm_own=float("nan"), gm_common=0.0, cap_unit=0.0))
    with pytest.raises(BudgetError):
        budget.draw(Sigmas(gm_own=0.01, gm_common=-0.01, cap_unit=0.0))


# RANDOM EFFECTS

def test_random_effects_of_a_small_table():
    # within: four deviations of 1 over 2 degrees of freedom; means 2 and 6 spread by 8, less 2/2
    within, between = budget.random_effects([[1, 3], [5, 7]])
    assert within == pytest.approx(math.sqrt(2))
    assert between == pytest.approx(math.sqrt(7))


def test_random_effects_with_no_spread_between_copies():
    within, between = budget.random_effects([[0, 2], [2, 0]])
    assert within == pytest.approx(math.sqrt(2))
    assert between == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("within, between", [(0.02, 0.005), (0.005, 0.02)])
def test_random_effects_recovers_known_sigmas(within, between):
    rng = np.random.default_rng(7)
    copies, members = 4000, 4
    table = (1 + between * rng.standard_normal((copies, 1))
             + within * rng.standard_normal((copies, members)))
    found_within, found_between = budget.random_effects(table)
    assert found_within == pytest.approx(within, rel=0.05)
    assert found_between == pytest.approx(between, rel=0.1)


@pytest.mark.parametrize("table", [[[1, 2, 3]], [[1], [2]], [[1, 2], [3, float("nan")]], [1, 2, 3]])
def test_random_effects_of_a_bad_table_fails(table):
    with pytest.raises(BudgetError):
        budget.random_effects(table)


def test_relative_sigma_and_the_kit_model():
    assert budget.relative_sigma([0.9, 1.1]) == pytest.approx(math.sqrt(0.02))
    assert budget.kit_unit_sigma(17.6e-6, 17.6e-6) == pytest.approx(0.01 / 17.6)
    with pytest.raises(BudgetError):
        budget.relative_sigma([1.0])
    with pytest.raises(BudgetError):
        budget.kit_unit_sigma(0.0, 17.6e-6)


# NODAL MODEL

def test_ideal_filter_has_the_designed_f0_and_q():
    fit = IDEAL.fit()
    assert fit.f0 == pytest.approx(10e6, rel=1e-5)
    assert fit.q == pytest.approx(2.905, abs=0.002)


def test_photodiode_lowers_f0_and_raises_q():
    fit = replace(IDEAL, photodiode=2e-12).fit()
    assert fit.f0 / 10e6 == pytest.approx(0.967, abs=0.002)
    assert fit.q == pytest.approx(3.10, abs=0.01)


def test_lag_of_the_inductor_otas_raises_q():
    lag = np.exp(-1j * math.radians(1.0))
    lagging = replace(IDEAL, gm=(G, G, G * lag, G * lag))
    ratio = lagging.fit().q / IDEAL.fit().q
    assert ratio == pytest.approx(1 / (1 - 2.905 * math.radians(2.0)), rel=0.03)


def test_output_conductance_on_n3_lowers_q():
    loaded = replace(IDEAL, output=(0, 0, 1e-6, 0))
    assert loaded.fit().q < 0.99 * IDEAL.fit().q


def test_sensitivities_of_the_ideal_filter():
    f0, q = budget.sensitivities(IDEAL)
    for name in ("g1", "g3", "g4"):
        assert f0[name] == pytest.approx(1 / 3, abs=1e-3)
    for name in ("c1", "c2", "c3"):
        assert f0[name] == pytest.approx(-1 / 3, abs=1e-3)
    assert f0["g2"] == pytest.approx(0, abs=1e-3)

    # g2 damps, and scaling every gm or every capacitor leaves Q alone
    assert q["g2"] == pytest.approx(-1.06, abs=0.03)
    assert q["g3"] == pytest.approx(q["g4"])
    assert q["g3"] > 0.3
    assert sum(q[name] for name in ("g1", "g2", "g3", "g4")) == pytest.approx(0, abs=1e-3)
    assert sum(q[name] for name in ("c1", "c2", "c3")) == pytest.approx(0, abs=1e-3)


def test_unknown_component_fails():
    with pytest.raises(BudgetError):
        IDEAL.scaled("g5", 1.01)


# NETLIST READING

CELLS = """\
.subckt ota inp inn out outx vdd vss vbn vbnc vbpc
Cw0 out vss 3f
Cw1 inn tail 4f
.ends
.subckt caparray c1 c2 c3 vss
X0 vss vss cap_cmim l=17.6u w=17.6u
X1 c1 vss cap_cmim l=17.6u w=17.6u
X2 c3r vss cap_cmim l=17.6u
+ w=17.6u
Cw0 c3 vss 1f
.ends
.subckt filter n1 iout vcm vdd vss vbn vbnc vbpc
Cw0 n3 vss 10f
Cw1 n3 xg4_tail 5f
Cw2 n1 n3 1f
.ends
"""


def netlist(tmp_path, text=CELLS):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, value", [("17.6u", 17.6e-6), ("1.76e-05", 17.6e-6), ("50f", 50e-15),
                                         ("1meg", 1e6), ("2.5k", 2500.0), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u17", "1.2.3", "abc"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(spice.SimulationError):
        spice.spice_number(text)


def test_unit_size_skips_the_dummies(tmp_path):
    assert bench_budget.unit_size(netlist(tmp_path)) == pytest.approx((17.6e-6, 17.6e-6))


def test_array_without_an_active_unit_fails(tmp_path):
    text = CELLS.replace("X1 c1 vss", "X1 vss vss").replace("X2 c3r vss", "X2 vss vss")
    with pytest.raises(BenchError):
        bench_budget.unit_size(netlist(tmp_path, text))


def test_units_of_two_sizes_fail(tmp_path):
    text = CELLS.replace("X1 c1 vss cap_cmim l=17.6u", "X1 c1 vss cap_cmim l=8u")
    with pytest.raises(BenchError):
        bench_budget.unit_size(netlist(tmp_path, text))


def test_unit_without_width_fails(tmp_path):
    with pytest.raises(BenchError):
        bench_budget.unit_size(netlist(tmp_path, CELLS.replace("+ w=17.6u", "")))


def test_wiring_is_the_filter_total_less_the_cells(tmp_path):
    n1, n2, n3 = bench_budget.wiring_capacitance(netlist(tmp_path))
    # n3: 16 fF in the filter, less the out of g3, the inn of g4 and the c3 pin of the array
    assert n3 == pytest.approx(8e-15)
    # n1: 1 fF in the filter, less the outs of g2 and g4 and the inn of g2
    assert n1 == pytest.approx(-9e-15)
    assert n2 == pytest.approx(-7e-15)


def test_wiring_without_a_filter_cell_fails(tmp_path):
    text = CELLS[:CELLS.index(".subckt filter")]
    with pytest.raises(BenchError):
        bench_budget.wiring_capacitance(netlist(tmp_path, text))


# DECKS

def test_every_copy_has_its_own_reference_bias_and_dac():
    text = bench_budget.ota_fixture(copies=6)
    for copy in range(1, 7):
        assert f"XMiref_{copy} iref_{copy} iref_g_{copy} vbench vbench sg13_hv_pmos" in text
        assert f"Xbias_{copy} iref_{copy} " in text
        assert f"Xtrim_{copy} itail_{copy} " in text
        assert f"Xota_{copy}_1 inp_{copy}_1 cm_{copy} out_{copy}_1 outx_{copy} vdd" in text
        for role in (2, 3, 4):
            assert f"Xota_{copy}_{role} inp_{copy}_{role} cm_{copy} out_{copy}_{role} vdd vdd" in text
    names = [line.split()[0].lower() for line in text.splitlines() if line and not line.startswith("*")]
    assert len(names) == len(set(names))
    assert text.count(" ota\n") == 24


def raw(vectors, freq=bench_budget.FREQ):
    lines = ["Title: budget", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(vectors, 1)]
    lines += ["Values:", f" 0\t{freq:.15e},0.000000000000000e+00"]
    lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in vectors.values()]
    return "\n".join(lines) + "\n"


def ota_raws(tmp_path, copies=2, gm=0.4e-3, drop=None):
    drive = {}
    held = {}
    lag = np.exp(-1j * math.radians(2.0))
    for copy in range(1, copies + 1):
        for role in range(1, 5):
            name = f"{copy}_{role}"
            drive[f"i(vout_{name})"] = gm * (1 + 0.01 * role) * lag
            drive[f"i(ein_{name})"] = -2j * math.pi * 10e6 * 80e-15
            held[f"i(vout_{name})"] = -(1e-7 + 2j * math.pi * 10e6 * 15e-15)
        drive[f"i(vx_{copy})"] = gm * lag
    drive.pop(drop, None)
    (tmp_path / "b_gm.raw").write_text(raw(drive))
    (tmp_path / "b_out.raw").write_text(raw(held))


def test_ota_tables_from_the_raw_files(tmp_path):
    ota_raws(tmp_path)
    gm, extra, inputs, outputs = bench_budget.read_otas(tmp_path, "b", copies=2)
    assert gm.shape == (2, 4)
    assert abs(gm[1, 2]) == pytest.approx(0.4e-3 * 1.03)
    assert -math.degrees(np.angle(gm[0, 0])) == pytest.approx(2.0)
    assert inputs[0, 0].imag / (2 * math.pi * 10e6) == pytest.approx(80e-15)
    assert outputs[1, 3].real == pytest.approx(1e-7)
    assert outputs[1, 3].imag / (2 * math.pi * 10e6) == pytest.approx(15e-15)
    assert len(extra) == 2


def test_missing_ota_vector_fails(tmp_path):
    ota_raws(tmp_path, drop="i(vout_2_3)")
    with pytest.raises(SimulationError):
        bench_budget.read_otas(tmp_path, "b", copies=2)


def test_dead_bias_fails(tmp_path):
    ota_raws(tmp_path, gm=1e-6)
    with pytest.raises(BenchError):
        bench_budget.read_otas(tmp_path, "b", copies=2)


def test_raw_at_another_frequency_fails(tmp_path):
    ota_raws(tmp_path)
    (tmp_path / "b_gm.raw").write_text((tmp_path / "b_gm.raw").read_text().replace(
        f"{bench_budget.FREQ:.15e}", f"{1e6:.15e}"))
    with pytest.raises(SimulationError):
        bench_budget.read_otas(tmp_path, "b", copies=2)


def test_garbled_capacitor_raw_fails(tmp_path):
    omega = 2 * math.pi * bench_budget.FREQ
    vectors = {f"i(vu{unit})": -1j * omega * 0.46e-12 for unit in range(1, 4)}
    vectors |= {"i(vd1)": -1j * omega * 17e-12, "i(vd2)": -1j * omega * 5.7e-12, "i(vd3)": -1 / (600 + 1 / (1j * omega * 1.9e-12))}
    text = raw(vectors)
    (tmp_path / "c.raw").write_text(text)
    bench_budget.read_caps(tmp_path, "c", units=3)
    (tmp_path / "c.raw").write_text(text.replace("e-", "x-", 1))
    with pytest.raises(SimulationError):
        bench_budget.read_caps(tmp_path, "c", units=3)


def test_figure_that_is_not_a_number_fails():
    with pytest.raises(BenchError):
        report({"f0_sigma_rel": 0.01, "q_sigma_rel": float("nan")})


# Ideal stand-ins for the kit's MIM unit and an extracted array
UNIT_MODEL = """\
.subckt cap_cmim plus minus w=1e-6 l=1e-6
C1 plus minus {w*l*1.5e-3}
.ends
"""
ARRAY = """\
.subckt caparray c1 c2 c3 vss
""" + "".join(f"XC{net}_{index} {node} vss cap_cmim w=17.6u l=17.6u\n"
              for net, node, count in ((1, "c1", 36), (2, "c2", 12), (3, "c3r", 4)) for index in range(count)) + """\
R3 c3 c3r 600
Cw1 c1 c2 30f
Cw3 c3r vss 20f
.ends
"""
UNIT = 17.6e-6 ** 2 * 1.5e-3


def cap_run(tmp_path, cells, header="", units=5):
    name = "caps"
    text = "\n".join(["Capacitor mismatch", header, cells,
                      bench_budget.cap_fixture(17.6e-6, 17.6e-6, units),
                      ".control", bench_budget.cap_control(name, units), ".endc", ".end", ""])
    spice.run(tmp_path, name, text, osdi=False)
    return bench_budget.read_caps(tmp_path, name, units)


@pytest.mark.ngspice
def test_array_ports_of_a_known_array(tmp_path):
    unit_caps, array = cap_run(tmp_path, UNIT_MODEL + ARRAY)
    assert unit_caps == pytest.approx([UNIT] * 5, rel=1e-6)
    assert array["c1"] == pytest.approx(36 * UNIT + 30e-15, rel=1e-4)
    assert array["c2"] == pytest.approx(12 * UNIT + 30e-15, rel=1e-4)
    assert array["c3"] == pytest.approx(4 * UNIT + 20e-15, rel=1e-4)
    assert array["r3"] == pytest.approx(600, rel=1e-4)


@pytest.mark.ngspice
def test_unit_mismatch_of_the_kit(tmp_path):
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    header = f".lib {models}/cornerCAP.lib cap_typ_mismatch\n.option seed=3"
    unit_caps, _ = cap_run(tmp_path, ARRAY, header, units=bench_budget.UNITS)
    found = budget.relative_sigma(unit_caps)
    # 100 units give the sigma within about 7%
    assert found == pytest.approx(budget.kit_unit_sigma(17.6e-6, 17.6e-6), rel=0.25)
