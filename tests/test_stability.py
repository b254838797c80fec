import pytest

from benches import loopgain, stability
from benches.stability import Probe, ProbeError, definition, device_under_test, probed_copy
from mintrio import bench
from mintrio.spice import SimulationError

BIAS = """\
* bias
.subckt bias iref itail vbn vbpc n1 track pd vdd vss
*.PININFO iref:B itail:B
XMB pb itail vdd vdd sg13_hv_pmos w=12u l=1.2u ng=2 m=1
XMBc vbn vbpc pb vdd sg13_hv_pmos w=24u
+ l=0.6u ng=8 m=1
XMNP vbpc vbn vss vss sg13_hv_nmos w = 10u l=2u
XMP1 tn tp vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1
XRS ts vss vss rppd w=1u l=20u m=1 b=0
.ends
.subckt other a b
R1 a b 1k
.ends other
"""

EXPECTED = [
    ".subckt bias_probed iref itail vbn vbpc n1 track pd vdd vss",
    "XMB pb itail vdd vdd sg13_hv_pmos w=12u l=1.2u ng=2 m=1",
    "XMBc vbn vbpcb pb vdd sg13_hv_pmos w=24u l=0.6u ng=8 m=1",
    "XMNP vbpc vbn vss vss sg13_hv_nmos w=10u l=2u",
    "XMP1 tn tpb vdd vdd sg13_hv_pmos w=4u l=2u ng=1 m=1",
    "XRS ts vss vss rppd w=1u l=20u m=1 b=0",
    "Vlpb vbpc vbpcb 0",
    "Ilpb 0 vbpcb 0",
    "Vlpt tp tpb 0",
    "Ilpt 0 tpb 0",
    ".ends bias_probed",
]

TOP = """\
.subckt mintrio iin iout iref trim0 trim1 trim2 trim3 trim4 trim5 track pd vdd vss
Xfilter iin iout vcm vdd vss vbn vbnc vbpc filter
Xbias iref itail vbn vbpc iin track pd vdd vss bias
Cwbn vbn vss 50f
.ends mintrio
"""

PORTS = "iin iout iref trim0 trim1 trim2 trim3 trim4 trim5 track pd vdd vss".split()


def bias_lines(tmp_path, text=BIAS):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return definition([path], "bias")


# DEFINITIONS

def test_definition_is_read_with_its_continuation(tmp_path):
    lines = bias_lines(tmp_path)
    assert lines[0] == ".subckt bias iref itail vbn vbpc n1 track pd vdd vss"
    assert lines[2].split() == "XMBc vbn vbpc pb vdd sg13_hv_pmos w=24u l=0.6u ng=8 m=1".split()
    assert lines[-1] == ".ends"
    assert len(lines) == 7


def test_missing_definition_fails(tmp_path):
    with pytest.raises(ProbeError, match="no subcircuit bias"):
        bias_lines(tmp_path, BIAS.replace(".subckt bias", ".subckt bias2"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        definition([tmp_path / "missing.spice"], "bias")


def test_definition_twice_or_unended_fails(tmp_path):
    with pytest.raises(SimulationError, match="twice"):
        bias_lines(tmp_path, BIAS + BIAS.replace(".subckt bias iref", ".subckt bias iref2"))
    with pytest.raises(SimulationError, match="no .ends"):
        bias_lines(tmp_path, BIAS.split(".ends")[0])


# PROBED COPIES

def test_bias_copy_moves_both_gates_onto_probes(tmp_path):
    assert probed_copy(bias_lines(tmp_path), "bias_probed", stability.BIAS_PROBES) == EXPECTED


def test_missing_device_fails(tmp_path):
    text = BIAS.replace("XMP1 tn tp", "XMP2 tn tp")
    with pytest.raises(ProbeError, match="no instance xmp1"):
        probed_copy(bias_lines(tmp_path, text), "bias_probed", stability.BIAS_PROBES)


def test_gate_on_the_wrong_net_fails(tmp_path):
    for old, new in (("XMBc vbn vbpc pb", "XMBc vbn vbn pb"), ("XMP1 tn tp vdd", "XMP1 tp tn vdd")):
        with pytest.raises(ProbeError, match="terminal 2"):
            probed_copy(bias_lines(tmp_path, BIAS.replace(old, new)), "bias_probed",
                        stability.BIAS_PROBES)


def test_device_of_another_model_fails(tmp_path):
    text = BIAS.replace("XMBc vbn vbpc pb vdd sg13_hv_pmos", "XMBc vbn vbpc pb vdd sg13_hv_nmos")
    with pytest.raises(ProbeError, match="not a sg13_hv_pmos"):
        probed_copy(bias_lines(tmp_path, text), "bias_probed", stability.BIAS_PROBES)


def test_probe_net_already_in_the_cell_fails(tmp_path):
    text = BIAS.replace("XRS ts vss", "XRS tpb vss")
    with pytest.raises(ProbeError, match="already has a net tpb"):
        probed_copy(bias_lines(tmp_path, text), "bias_probed", stability.BIAS_PROBES)


def test_top_copy_takes_the_probed_levels(tmp_path):
    path = tmp_path / "mintrio.spice"
    path.write_text(TOP)
    copy = probed_copy(definition([path], "mintrio"), "mintrio_probed", models=stability.TOP_MODELS)
    assert copy == [
        ".subckt mintrio_probed " + " ".join(PORTS),
        "Xfilter iin iout vcm vdd vss vbn vbnc vbpc filter_probed",
        "Xbias iref itail vbn vbpc iin track pd vdd vss bias_probed",
        "Cwbn vbn vss 50f",
        ".ends mintrio_probed",
    ]
    with pytest.raises(ProbeError, match="no instance of bias"):
        probed_copy(definition([path], "mintrio")[:2] + [".ends"], "mintrio_probed",
                    models=stability.TOP_MODELS)


def test_filter_level_copy_breaks_g1_and_g2():
    copy = probed_copy(definition([stability.FILTER_LEVEL], "filter"), "filter_probed",
                       stability.FILTER_PROBES)
    assert "Xg1 n1 g1n n2 iout vdd vss vbn vbnc vbpc vbpair ota" in copy
    assert "Xg2 vcm g2n n1 vdd vdd vss vbn vbnc vbpc vbpair ota" in copy
    assert copy[-5:] == ["Vlp1 n2 g1n 0", "Ilp1 0 g1n 0", "Vlp2 n1 g2n 0", "Ilp2 0 g2n 0",
                         ".ends filter_probed"]


# TESTBENCH

def test_device_pins_follow_the_code_and_mode():
    lines = device_under_test(PORTS, 21, 1)
    assert "Rtrim0_21t trim0_21t vdd21t 1k" in lines
    assert "Rtrim1_21t trim1_21t 0 1k" in lines
    assert "Rtrim4_21t trim4_21t vdd21t 1k" in lines
    assert "Rtrim5_21t trim5_21t 0 1k" in lines
    assert "Rtrack_21t track_21t vdd21t 1k" in lines
    assert "Rpd_21t pd_21t 0 1k" in lines
    assert ("Xdut21t iin21t out21t iref21t trim0_21t trim1_21t trim2_21t trim3_21t trim4_21t "
            "trim5_21t track_21t pd_21t vdd21t 0 mintrio_probed") in lines
    assert "Rtrack_63 track_63 0 1k" in device_under_test(PORTS, 63, 0)


def test_top_level_without_mode_pins_fails():
    with pytest.raises(ProbeError, match="no port pd, track"):
        device_under_test([port for port in PORTS if port not in ("track", "pd")], 0, 0)
    with pytest.raises(ProbeError, match="port spare"):
        device_under_test(PORTS + ["spare"], 0, 0)


def test_control_writes_every_vector_that_is_read():
    control = stability.ac_control()
    for probe, tags in loopgain.RUNS:
        voltage_run = next(line for line in control.splitlines()
                           if line.startswith(f"write {probe.name}_v.raw"))
        current_run = next(line for line in control.splitlines()
                           if line.startswith(f"write {probe.name}_i.raw"))
        for name in tags:
            assert all(vector in voltage_run.split() for vector in probe.voltages(name))
            assert probe.current(name) in current_run.split()
            for source in probe.sources(name):
                assert f"alter {source}=1" in control
                assert f"alter {source}=0" in control
    assert set(stability.OUTPUTS) >= {"lpt_v.raw", "lpt_i.raw", "lpb_v.raw", "lp1_i.raw"}
    assert all(f"i(vdd{name})" in stability.op_control() for name in stability.ALL_TAGS)


# BIAS CHECK

def test_bias_check_names_the_device_that_did_not_start(tmp_path):
    path = tmp_path / "stability.op"
    values = {name: -1.2e-3 for name in stability.ALL_TAGS}
    path.write_text("".join(f"i(vdd{name}) = {value:e}\n" for name, value in values.items()))
    stability.bias_check(path)

    values["21t"] = -1e-9
    path.write_text("".join(f"i(vdd{name}) = {value:e}\n" for name, value in values.items()))
    with pytest.raises(bench.BenchError, match="xdut21t"):
        stability.bias_check(path)

    path.write_text("i(vdd0) = -1.2e-3\n")
    with pytest.raises(SimulationError, match="xdut21"):
        stability.bias_check(path)


# NODESETS

def test_node_voltages_become_nodesets(tmp_path):
    path = tmp_path / "stability_op.ic"
    path.write_text("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                    ".ic v(vbench) = 3.3\n.ic v(xdut0t.xbias.tp) = 2.24144\n"
                    ".ic v(xdut0.xfilter.g1n) = -1.5e-03\n")
    assert stability.nodesets(path) == [".nodeset v(vbench)=3.3", ".nodeset v(xdut0t.xbias.tp)=2.24144",
                                        ".nodeset v(xdut0.xfilter.g1n)=-0.0015"]


@pytest.mark.parametrize("text", ["* nothing\n", ".ic v(vbench) = nan\n", ".ic v(vbench) = 3.3x\n",
                                  ".ic i(vdd0) = 1e-3\n", "v(vbench) = 3.3\n"])
def test_garbled_node_voltages_fail(tmp_path, text):
    path = tmp_path / "stability_op.ic"
    path.write_text(text)
    with pytest.raises(SimulationError):
        stability.nodesets(path)


def test_missing_node_voltages_fail(tmp_path):
    with pytest.raises(SimulationError):
        stability.nodesets(tmp_path / "stability_op.ic")
