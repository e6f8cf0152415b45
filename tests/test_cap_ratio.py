import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "cap_ratio.tcl"
DESIGN = CASES / "cap_ratio_design.tcl"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# Stand in for signoff: an empty model header, the netlist and a run folder
def cap_ratio(tmp_path, netlist, cell="lib_caparray", design=DESIGN, drop=None):
    header = tmp_path / "header.spice"
    header.write_text("* no models, the stand-ins use ideal capacitors\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CASES / netlist),
               SIGNOFF_DIR=str(tmp_path))
    if drop:
        del env[drop]
    result = subprocess.run(["tclsh", str(SCRIPT), str(design), cell], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def assert_fails(code, figures, text, phrase):
    assert code != 0, text
    assert "ratio_err_pct" not in figures, text
    assert phrase in text, text


def test_exact_ratio_reads_zero(tmp_path):
    code, figures, text = cap_ratio(tmp_path, "cap_standin_exact.spice")
    assert code == 0, text
    assert figures["c1_ff"] == pytest.approx(50.0, rel=1e-6)
    assert figures["c2_ff"] == pytest.approx(200.0, rel=1e-6)
    assert abs(figures["ratio_err_pct"]) < 1e-6
    assert figures["cross_pct"] == pytest.approx(0.05, rel=1e-4)


@pytest.mark.parametrize("netlist, expected", [("cap_standin_plus_1pct.spice", 1.0),
                                               ("cap_standin_minus_1pct.spice", -1.0)])
def test_planted_error_sets_sign_and_size(tmp_path, netlist, expected):
    code, figures, text = cap_ratio(tmp_path, netlist)
    assert code == 0, text
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("netlist, expected", [("cap_standin_trio_second.spice", 0.3),
                                               ("cap_standin_trio_third.spice", 0.3),
                                               ("cap_standin_trio_negative.spice", -0.3)])
def test_worst_of_three_in_either_place(tmp_path, netlist, expected):
    code, figures, text = cap_ratio(tmp_path, netlist, cell="trio")
    assert code == 0, text
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-6)
    assert set(figures) == {"c1_ff", "c2_ff", "c3_ff", "ratio_err_pct", "cross_pct"}


@pytest.mark.parametrize("netlist, phrase", [
    ("cap_standin_bot2_open.spice", "capacitor 2 reads 0"),
    ("cap_standin_negative.spice", "capacitor 2 reads -"),
    ("cap_standin_floating.spice", "ngspice: Warning: singular matrix"),
    ("cap_standin_no_bot2.spice", "has no port BOT2"),
    ("cap_standin_garbled.spice", "is not a valid capacitor instance line"),
    ("cap_standin_other_cell.spice", "has no .subckt lib_caparray"),
    ("no_such_netlist.spice", "cannot read the netlist"),
])
def test_bad_netlist_fails(tmp_path, netlist, phrase):
    assert_fails(*cap_ratio(tmp_path, netlist), phrase)


def test_cell_that_is_no_array_fails(tmp_path):
    assert_fails(*cap_ratio(tmp_path, "cap_standin_exact.spice", cell="lib_mirror"),
                 "is not a gx_caparray")


def test_missing_design_fails(tmp_path):
    assert_fails(*cap_ratio(tmp_path, "cap_standin_exact.spice", design=tmp_path / "none.tcl"),
                 "cannot read the design file")


def test_missing_netlist_variable_fails(tmp_path):
    assert_fails(*cap_ratio(tmp_path, "cap_standin_exact.spice", drop="SIGNOFF_NETLIST"),
                 "SIGNOFF_NETLIST is not set")
