import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "match_cap.tcl"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
DIFFERENCES = ("d_total_af", "d_s_af", "g_total_af", "g_s_af")


def match_cap(tmp_path, netlist, cell="lib_diffpair", drop=None):
    env = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    if drop:
        del env[drop]
    result = subprocess.run(["tclsh", str(SCRIPT), cell], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


# The symmetric cell with one line changed
def edited(tmp_path, old, new):
    text = (CASES / "match_cap_symmetric.spice").read_text()
    assert old in text
    netlist = tmp_path / "edited.spice"
    netlist.write_text(text.replace(old, new))
    return netlist


def assert_fails(code, figures, text, phrase):
    assert code != 0, text
    assert not figures, text
    assert phrase in text, text


def test_symmetric_cell_reads_zero(tmp_path):
    code, figures, text = match_cap(tmp_path, CASES / "match_cap_symmetric.spice")
    assert code == 0, text
    assert all(figures[name] == 0 for name in DIFFERENCES + ("worst_af",)), text
    assert "= -" not in text
    assert figures["da_ff"] == pytest.approx(0.5, abs=1e-6)


def test_capacitor_inside_one_net_is_no_load(tmp_path):
    netlist = edited(tmp_path, ".ends", "C9 DA__n1 DA__n2 1e-12\nC10 S__n1 S__n2 1e-12\n.ends")
    code, figures, text = match_cap(tmp_path, netlist)
    assert code == 0, text
    assert figures["da_ff"] == pytest.approx(0.5, abs=1e-6)
    assert figures["worst_af"] == 0, text


A_LARGER = {"da_ff": 0.53, "db_ff": 0.38, "ga_ff": 1.01, "gb_ff": 0.91, "d_total_af": 150,
            "d_s_af": 50, "g_total_af": 100, "g_s_af": 300, "worst_af": 300}
B_LARGER = {"da_ff": 0.38, "db_ff": 0.83, "ga_ff": 0.91, "gb_ff": 0.88, "d_total_af": -450,
            "d_s_af": -50, "g_total_af": 30, "g_s_af": -20, "worst_af": 450}


@pytest.mark.parametrize("netlist, expected", [
    ("match_cap_a_larger.spice", A_LARGER),
    ("match_cap_a_larger_plain.spice", A_LARGER),
    ("match_cap_b_larger.spice", B_LARGER),
    ("match_cap_b_larger_suffix.spice", B_LARGER),
])
def test_unequal_sides_read_sign_and_size(tmp_path, netlist, expected):
    code, figures, text = match_cap(tmp_path, CASES / netlist)
    assert code == 0, text
    assert figures == pytest.approx(expected, abs=1e-3), text


@pytest.mark.parametrize("netlist, cell, phrase", [
    ("none.spice", "lib_diffpair", "cannot read the netlist"),
    ("match_cap_a_larger.spice", "lib_diffpair2", "has no .subckt lib_diffpair2"),
    ("match_cap_no_port.spice", "lib_diffpair", "has no port S"),
    ("match_cap_no_gb_cap.spice", "lib_diffpair", "no capacitor on GB"),
    ("match_cap_garbled.spice", "lib_diffpair", "not a capacitor with two nodes and a value"),
])
def test_bad_netlist_fails(tmp_path, netlist, cell, phrase):
    assert_fails(*match_cap(tmp_path, CASES / netlist, cell), phrase)


@pytest.mark.parametrize("value, phrase", [
    ("-1.5e-16", "not a positive, finite"),
    ("1e999", "not a positive, finite"),
    ("1.5q", "unreadable value"),
    ("1.5e-16 m=2", "not a capacitor with two nodes"),
])
def test_bad_capacitor_value_fails(tmp_path, value, phrase):
    netlist = edited(tmp_path, "C3 DA__n1 S__n1 1.5e-16", f"C3 DA__n1 S__n1 {value}")
    assert_fails(*match_cap(tmp_path, netlist), phrase)


def test_unknown_line_fails(tmp_path):
    netlist = edited(tmp_path, "C8 ", "V1 DA__n1 0 1\nC8 ")
    assert_fails(*match_cap(tmp_path, netlist), "is no device of lib_diffpair")


def test_missing_netlist_variable_fails(tmp_path):
    assert_fails(*match_cap(tmp_path, CASES / "match_cap_symmetric.spice", drop="SIGNOFF_NETLIST"),
                 "SIGNOFF_NETLIST is not set")


# Magic prints a coupling below its resolution as 0, which loads nothing
def test_zero_capacitor_loads_nothing(tmp_path):
    netlist = edited(tmp_path, "C3 DA__n1 S__n1 1.5e-16", "C3 DA__n1 S__n1 0\nC3b DA__n1 S__n1 1.5e-16")
    code, figures, text = match_cap(tmp_path, netlist)
    assert code == 0, text
    reference = match_cap(tmp_path, CASES / "match_cap_symmetric.spice")[1]
    assert figures == reference, text
