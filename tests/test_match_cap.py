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
def edited(tmp_path, old, new, case="match_cap_symmetric.spice"):
    text = (CASES / case).read_text()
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
    ("match_cap_a_larger.spice", "ota", "has no .subckt ota"),
    ("match_cap_a_larger.spice", "lib_mirror", "no table for the cell lib_mirror"),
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


# Magic marks a capacitor on a floating net with an inline comment
@pytest.mark.parametrize("comment", [" $ **FLOATING", " ; floating", "\t$"])
def test_inline_comment_is_dropped(tmp_path, comment):
    netlist = edited(tmp_path, "C3 DA__n1 S__n1 1.5e-16", f"C3 DA__n1 S__n1 1.5e-16{comment}")
    code, figures, text = match_cap(tmp_path, netlist)
    assert code == 0, text
    assert figures == match_cap(tmp_path, CASES / "match_cap_symmetric.spice")[1], text


# Magic prints a coupling below its resolution as 0, which loads nothing
def test_zero_capacitor_loads_nothing(tmp_path):
    netlist = edited(tmp_path, "C3 DA__n1 S__n1 1.5e-16", "C3 DA__n1 S__n1 0\nC3b DA__n1 S__n1 1.5e-16")
    code, figures, text = match_cap(tmp_path, netlist)
    assert code == 0, text
    reference = match_cap(tmp_path, CASES / "match_cap_symmetric.spice")[1]
    assert figures == reference, text


# OTA TABLE
# Hand sums of the P-side case in fF, every capacitor with one end on the net
P_SIDE = {
    "inp_ff": 0.3 + 0.05,
    "inn_ff": 0.25 + 0.04,
    "x1_ff": 0.05 + 1.2 + 0.02,
    "x2_ff": 0.04 + 1.1 + 0.01,
    "y1_ff": 0.02 + 0.6 + 0.1,
    "y2_ff": 0.7 + 0.01,
    "outp_ff": 0.3 + 0.44 + 0.1 + 0.03 + 0.05,
    "outn_ff": 0.22 + 0.5 + 0.03,
}
OUTP_CMC = 0.3 + 0.05
OUTN_CMC = 0.22
PAIRS = {"d_in_af": ("inp_ff", "inn_ff"), "d_x_af": ("x1_ff", "x2_ff"), "d_y_af": ("y1_ff", "y2_ff"),
         "d_out_af": ("outp_ff", "outn_ff")}


def ota_figures(larger):
    if larger == "P":
        totals, cmc = P_SIDE, (OUTP_CMC, OUTN_CMC)
    else:
        swap = {"inp": "inn", "inn": "inp", "x1": "x2", "x2": "x1", "y1": "y2", "y2": "y1", "outp": "outn", "outn": "outp"}
        totals = {f"{swap[name[:-3]]}_ff": value for name, value in P_SIDE.items()}
        cmc = (OUTN_CMC, OUTP_CMC)
    figures = dict(totals)
    for name, (first, second) in PAIRS.items():
        figures[name] = (totals[first] - totals[second]) * 1000
    figures["d_out_cmc_af"] = (cmc[0] - cmc[1]) * 1000
    return figures


@pytest.mark.parametrize("netlist, larger", [
    ("match_cap_ota_inp_larger.spice", "P"),
    ("match_cap_ota_inn_larger.spice", "N"),
])
def test_ota_reads_hand_sums(tmp_path, netlist, larger):
    code, figures, text = match_cap(tmp_path, CASES / netlist, "ota")
    assert code == 0, text
    assert figures == pytest.approx(ota_figures(larger), abs=1e-3), text
    assert all((figures[name] > 0) == (larger == "P") for name in [*PAIRS, "d_out_cmc_af"]), text
    assert "worst_af" not in figures


# The P-side case less the capacitors named, with their continuation lines
def ota_without(tmp_path, *names):
    kept, removed, dropping = [], set(), False
    for line in (CASES / "match_cap_ota_inp_larger.spice").read_text().splitlines(True):
        if not line.startswith("+"):
            dropping = line.split()[0] in names
            removed |= {line.split()[0]} & set(names)
        if not dropping:
            kept.append(line)
    assert removed == set(names)
    netlist = tmp_path / "edited.spice"
    netlist.write_text("".join(kept))
    return netlist


@pytest.mark.parametrize("names, phrase", [
    (("C3", "C5", "C9"), "no capacitor on X2"),
    (("C6", "C7", "C14"), "no capacitor on Y1"),
    (("C10", "C11", "C17"), "no capacitor on CMC"),
])
def test_ota_net_without_capacitor_fails(tmp_path, names, phrase):
    assert_fails(*match_cap(tmp_path, ota_without(tmp_path, *names), "ota"), phrase)


def test_ota_without_port_cmc_fails(tmp_path):
    netlist = edited(tmp_path, "VCM CMC P1", "VCM P1", case="match_cap_ota_inp_larger.spice")
    assert_fails(*match_cap(tmp_path, netlist, "ota"), "has no port CMC")
