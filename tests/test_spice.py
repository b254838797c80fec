import math

import numpy as np
import pytest

from mintrio import spice
from mintrio.spice import SimulationError

REAL_RAW = """\
Title: divider
Date: Thu Jan  1 00:00:00  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tV(out)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t0.000000000000000e+00
\t1.000000000000000e+00
\t-1.000000000000000e-03

 1\t1.000000000000000e-09
\t1.250000000000000e+00
\t-1.100000000000000e-03

 2\t2.000000000000000e-09
\t1.500000000000000e+00
\t-1.200000000000000e-03

"""

COMPLEX_RAW = """\
Title: divider
Date: Thu Jan  1 00:00:00  2026
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(out)\tvoltage
Values:
 0\t1.000000000000000e+06,0.000000000000000e+00
\t7.500000000000000e-01,-2.500000000000000e-01

 1\t1.000000000000000e+07,0.000000000000000e+00
\t5.000000000000000e-01,5.000000000000000e-01

"""

DIVIDER = """\
Resistor divider
V1 in 0 DC 2 AC 1
R1 in out 1k
R2 out 0 3k
C1 out 0 1n
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def divider_deck(control):
    return DIVIDER + ".control\nset rndseed=1\n" + control.strip() + "\n.endc\n.end\n"


# RAW FILES

def test_read_real_raw(tmp_path):
    (plot,) = spice.read_raw(write(tmp_path, "tran.raw", REAL_RAW))
    assert plot.name == "Transient Analysis"
    assert list(plot.vectors) == ["time", "v(out)", "i(v1)"]
    assert np.array_equal(plot["time"], [0.0, 1e-9, 2e-9])
    assert np.array_equal(plot["V(OUT)"], [1.0, 1.25, 1.5])
    assert np.array_equal(plot["i(v1)"], [-1e-3, -1.1e-3, -1.2e-3])
    assert plot["time"].dtype == float


def test_read_complex_raw(tmp_path):
    (plot,) = spice.read_raw(write(tmp_path, "ac.raw", COMPLEX_RAW))
    assert np.array_equal(plot["frequency"].real, [1e6, 1e7])
    assert np.array_equal(plot["v(out)"], [0.75 - 0.25j, 0.5 + 0.5j])


def test_read_two_plots(tmp_path):
    plots = spice.read_raw(write(tmp_path, "both.raw", REAL_RAW + COMPLEX_RAW))
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert plots[1]["v(out)"][1] == 0.5 + 0.5j


def test_missing_vector_raises(tmp_path):
    (plot,) = spice.read_raw(write(tmp_path, "tran.raw", REAL_RAW))
    with pytest.raises(SimulationError, match="no vector"):
        plot["v(in)"]


@pytest.mark.parametrize("cut", [40, 150, 200, 330, -30])
def test_truncated_raw_raises(tmp_path, cut):
    with pytest.raises(SimulationError):
        spice.read_raw(write(tmp_path, "cut.raw", REAL_RAW[:cut]))


@pytest.mark.parametrize("old, new", [
    ("1.250000000000000e+00", "1.25000000000x000e+00"),
    ("No. Variables: 3", "No. Variables: three"),
    ("No. Points: 3", "No. Points: some"),
    ("\n 1\t", "\n 4\t"),
    ("1.250000000000000e+00", "nan"),
    ("\t1\tV(out)\tvoltage\n", "\t1\n"),
])
def test_garbled_raw_raises(tmp_path, old, new):
    assert old in REAL_RAW
    with pytest.raises(SimulationError):
        spice.read_raw(write(tmp_path, "garbled.raw", REAL_RAW.replace(old, new, 1)))


@pytest.mark.parametrize("old, new", [
    ("-2.500000000000000e-01", ""),
    ("Flags: complex", "Flags: real"),
])
def test_garbled_complex_raw_raises(tmp_path, old, new):
    with pytest.raises(SimulationError):
        spice.read_raw(write(tmp_path, "garbled.raw", COMPLEX_RAW.replace(old, new, 1)))


def test_binary_raw_raises(tmp_path):
    header = REAL_RAW.split("Values:")[0] + "Binary:\n"
    path = tmp_path / "binary.raw"
    path.write_bytes(header.encode() + np.array([0.0, 1.0, -1e-3, 1e-9, 1.25, -1.1e-3]).tobytes())
    with pytest.raises(SimulationError, match="binary"):
        spice.read_raw(path)


def test_missing_raw_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_raw(tmp_path / "absent.raw")


def test_empty_raw_raises(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_raw(write(tmp_path, "empty.raw", ""))


# PRINT FILES

def test_read_prints(tmp_path):
    path = write(tmp_path, "op.txt", "-i(vdd) = 1.300000e-03\n\n@n.xdut.xm1.nsg13_hv_nmos[vds] = 5.0e-01\n")
    assert spice.read_prints(path) == {"-i(vdd)": 1.3e-3, "@n.xdut.xm1.nsg13_hv_nmos[vds]": 0.5}


@pytest.mark.parametrize("line", ["v(out) = 1.5e+0x", "v(out) = nan", "v(out) = ", "v(out) = inf"])
def test_garbled_print_raises(tmp_path, line):
    path = write(tmp_path, "op.txt", f"i(v1) = -5.0e-04\n{line}\n")
    with pytest.raises(SimulationError):
        spice.read_prints(path)


def test_missing_or_empty_prints_raise(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.read_prints(tmp_path / "absent.txt")
    with pytest.raises(SimulationError, match="no values"):
        spice.read_prints(write(tmp_path, "blank.txt", "\nNo values\n"))


# RUNNING NGSPICE

@pytest.mark.ngspice
def test_run_divider(tmp_path):
    control = """
    op
    print v(out) i(v1) > op.txt
    ac dec 10 1k 10meg
    set filetype=ascii
    write ac.raw v(out)
    """
    log = spice.run(tmp_path, "divider", divider_deck(control), outputs=("op.txt", "ac.raw"), osdi=False)
    assert "divider" in log.lower()
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    assert (tmp_path / "divider.log").read_text() == log

    values = spice.read_prints(tmp_path / "op.txt")
    assert values["v(out)"] == pytest.approx(1.5, rel=1e-6)
    assert values["i(v1)"] == pytest.approx(-0.5e-3, rel=1e-6)

    # Divider of 3/4 with its pole at 1 / (2 pi 750 ohm 1 nF)
    (plot,) = spice.read_raw(tmp_path / "ac.raw")
    freq = plot["frequency"].real
    pole = 1 / (2 * math.pi * 750 * 1e-9)
    assert np.allclose(plot["v(out)"], 0.75 / (1 + 1j * freq / pole), rtol=1e-6)


@pytest.mark.ngspice
def test_run_deck_error_raises(tmp_path):
    text = DIVIDER + "X1 out 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        spice.run(tmp_path, "broken", text, osdi=False)


@pytest.mark.ngspice
def test_run_error_in_log_raises(tmp_path):
    # ngspice exits 0 here, so only the log shows the failure
    with pytest.raises(SimulationError, match="invalid"):
        spice.run(tmp_path, "soft", divider_deck("op\nlet level = v(nosuch)"), osdi=False)


@pytest.mark.ngspice
def test_run_exit_code_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited with 3"):
        spice.run(tmp_path, "quit", divider_deck("op\nquit 3"), osdi=False)


@pytest.mark.ngspice
def test_run_missing_output_raises(tmp_path):
    with pytest.raises(SimulationError, match="wrote no op.txt"):
        spice.run(tmp_path, "quiet", divider_deck("op"), outputs=("op.txt",), osdi=False)


@pytest.mark.ngspice
def test_run_removes_stale_output(tmp_path):
    write(tmp_path, "op.txt", "v(out) = 1.5\n")
    with pytest.raises(SimulationError, match="wrote no op.txt"):
        spice.run(tmp_path, "quiet", divider_deck("op"), outputs=("op.txt",), osdi=False)
    assert not (tmp_path / "op.txt").exists()


# KIT

def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        spice.kit_root()


def test_wrong_kit_raises(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="ihp-sg13g2"):
        spice.kit_root()


def test_missing_osdi_model_raises(tmp_path, monkeypatch):
    osdi = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_bytes(b"")
    (osdi / "psp103_nqs.osdi").write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="r3_cmc.osdi"):
        spice.write_spiceinit(tmp_path)


def fake_kit(root):
    osdi = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for model in (*spice.OSDI_MODELS, "mosvar.osdi"):
        (osdi / model).write_bytes(b"")
    return osdi


def test_spiceinit_loads_osdi_models(tmp_path, monkeypatch):
    osdi = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    spice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines == ["set num_threads=1"] + [f"osdi '{osdi / model}'" for model in spice.OSDI_MODELS]


def handed(tmp_path, monkeypatch, text):
    folder = tmp_path / "signoff"
    folder.mkdir()
    (folder / ".spiceinit").write_text(text)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))


def test_models_handed_by_signoff_are_loaded_beside_the_kit(tmp_path, monkeypatch):
    osdi = fake_kit(tmp_path)
    own = tmp_path / "build" / "ota.osdi"
    own.parent.mkdir()
    own.write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    handed(tmp_path, monkeypatch, "set num_threads=1\n"
           f"osdi {osdi / 'mosvar.osdi'}\nosdi {osdi / 'psp103.osdi'}\nosdi '{own}'\n"
           "setcs sourcepath = ( $sourcepath '/project' )\n")
    assert spice.handed_osdi() == [own]
    spice.write_spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert lines[-1] == f"osdi '{own}'"
    assert len(lines) == 2 + len(spice.OSDI_MODELS)


def test_missing_handed_model_or_start_up_file_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "nowhere"))
    with pytest.raises(SimulationError, match="no .spiceinit"):
        spice.handed_osdi()
    handed(tmp_path, monkeypatch, f"osdi '{tmp_path / 'missing.osdi'}'\n")
    with pytest.raises(SimulationError, match="missing OSDI model"):
        spice.handed_osdi()


def test_nothing_is_handed_outside_signoff(monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    assert spice.handed_osdi() == []


# NETLIST HIERARCHY

TOP = """\
* top level
.include cells.spice
.subckt mintrio iin iout vdd vss
Xbias vdd vss bias
Xota1 iin iout vdd vss
+ ota gm=2
.ends
"""

CELLS = """\
.subckt ota in out vdd vss gm=1
XM1 out in vss vss sg13_hv_nmos w=2u l=1u $ input pair
XM2 out out vdd vdd sg13_hv_pmos w = 4u l = 1u
.ends ota
.subckt bias vdd vss
XMs1 vss vss vss vss sg13_hv_nmos w=1u l=1u
Rload vdd vss 10k
.ends
"""


def test_flat_mos_walks_the_hierarchy(tmp_path):
    write(tmp_path, "cells.spice", CELLS)
    definitions = spice.read_definitions([write(tmp_path, "top.spice", TOP)])
    assert definitions["mintrio"] == (["iin", "iout", "vdd", "vss"],
                                      [("xbias", ["vdd", "vss"], "bias"), ("xota1", ["iin", "iout", "vdd", "vss"], "ota")])
    assert spice.flat_mos(definitions, "mintrio", "xdut") == {
        "n.xdut.xbias.xms1.nsg13_hv_nmos": ("vss", "vss", "vss", "vss"),
        "n.xdut.xota1.xm1.nsg13_hv_nmos": ("iout", "iin", "vss", "vss"),
        "n.xdut.xota1.xm2.nsg13_hv_pmos": ("iout", "iout", "vdd", "vdd"),
    }


def test_missing_subcircuit_or_include_raises(tmp_path):
    write(tmp_path, "cells.spice", CELLS)
    definitions = spice.read_definitions([write(tmp_path, "top.spice", TOP)])
    with pytest.raises(SimulationError):
        spice.flat_mos(definitions, "filter", "xdut")
    with pytest.raises(SimulationError, match="missing netlist"):
        spice.read_definitions([write(tmp_path, "lost.spice", ".include absent.spice\n")])


def test_subcircuits_keep_their_lines_from_subckt_to_ends(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt a x y\nR1 x y\n+ 1k\n.ends a\n.subckt b z\n.ends\n")
    cells = spice.subcircuits([path])
    assert [line.split() for line in cells["a"]] == [[".subckt", "a", "x", "y"], ["R1", "x", "y", "1k"],
                                                     [".ends", "a"]]
    assert cells["b"] == [".subckt b z", ".ends"]


def test_a_definition_repeated_word_for_word_is_kept_once(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt a x\nR1 x 0 1k\n.ends\n.subckt b y\nXa y a\n.ends\n.subckt a x\nR1  x 0 1k\n.ends\n")
    cells = spice.subcircuits([path])
    assert sorted(cells) == ["a", "b"]
    assert cells["a"] == [".subckt a x", "R1 x 0 1k", ".ends"]


@pytest.mark.parametrize("text, words", [
    (".subckt a x\n.ends\n.subckt a x y\n.ends\n", "twice"),
    (".subckt a x\nR1 x 0 1k\n.ends\n.subckt a x\nR1 x 0 2k\n.ends\n", "twice"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "nested"),
    (".subckt a x\nR1 x 0 1k\n", "no .ends"),
])
def test_garbled_subcircuits_fail(tmp_path, text, words):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(SimulationError, match=words):
        spice.subcircuits([path])
