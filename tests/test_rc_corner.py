import difflib
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import CASES, PDK_ROOT, ROOT

SCRIPT = ROOT / "benches" / "rc_corner.tcl"
KIT = Path(PDK_ROOT) / "sky130A" / "libs.tech"
KIT_FILES = ["combined/continuous/parameters_res_nom.spice", "combined/continuous/parameters_res_high.spice",
             "combined/continuous/parameters_res_low.spice", "combined/continuous/models_resistors.spice",
             "combined/rescap/res_typical__cap_typical.spice", "combined/rescap/res_high__cap_high.spice",
             "combined/rescap/res_low__cap_low.spice", "magic/sky130A.tech"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
ROWS = {"ndiff", "pdiff", "mvndiff", "mvpdiff", "nwell", "poly", "li", "m1", "m2", "m3", "m4", "m5",
        "ndc", "ndic", "mvndc", "pdc", "pdic", "mvpdc", "pc", "mcon", "via1", "via2", "via3", "via4"}


def rc_corner(*arguments, res="typ", cap=None, temp="30", pdk=PDK_ROOT, drop=None, **more):
    env = dict(os.environ, PDK_ROOT=str(pdk), SIGNOFF_RES=res, SIGNOFF_CAP=cap or res, SIGNOFF_TEMP=temp,
               **{name: str(value) for name, value in more.items()})
    if drop:
        del env[drop]
    result = subprocess.run(["tclsh", str(SCRIPT), *map(str, arguments)], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def factors(**settings):
    code, figures, text = rc_corner("factors", **settings)
    assert code == 0, text
    return {name.removeprefix("factor_"): value for name, value in figures.items()}


# Stand-in kit: copies of the real files, one of them edited
def kit(tmp_path, name=None, edit=None):
    root = tmp_path / "pdk"
    for file in KIT_FILES:
        target = root / "sky130A" / "libs.tech" / file
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / file, target)
    if name:
        path = next(root.rglob(name))
        text = path.read_text()
        changed = edit(text)
        assert changed != text
        path.write_text(changed)
    return root


def without(marker):
    return lambda text: "".join(line for line in text.splitlines(True) if marker not in line)


def assert_fails(code, figures, text, phrase):
    assert code != 0, text
    assert not figures, text
    assert phrase in text, text


# HAND FIGURES
# Sheets from the continuous parameter files, contacts from the rescap file of
# the res and cap pair, as the kit's models read them
@pytest.mark.parametrize("res, temp, name, expected", [
    ("high", "125", "ndc", 296.1 / 182 * (1 + 2.254e-4 * 95 - 1.038e-6 * 95**2)),
    ("low", "-40", "m1", 0.105 / 0.124 * (1 - 3.179e-3 * 70 + 3.094e-7 * 70**2)),
    ("high", "-40", "pc", 213.88 / 145.28 * (1 - 1.249e-3 * 70 - 6.647e-6 * 70**2)),
    ("low", "125", "via1", 2.75 / 4.5 * (1 + 1.081e-3 * 95 - 1.903e-7 * 95**2)),
    ("high", "125", "pdc", 789 / 600 * (1 + 5.25e-4 * 95 + 3.544e-6 * 95**2)),
    ("low", "-40", "mcon", 3.91 / 9.3 * (1 - 1.067e-3 * 70 - 5.324e-6 * 70**2)),
])
def test_factor_reads_hand_figure(res, temp, name, expected):
    assert factors(res=res, temp=temp)[name] == pytest.approx(expected, rel=1e-8)


# The kit's generic poly resistor has no .model, so its tc1 and tc2 run from
# ngspice's TNOM of 27 C instead of the tref of 30 C that every .model gives.
def test_every_factor_is_one_at_typ_and_its_own_tref():
    at_30 = factors(temp="30")
    assert set(at_30) == ROWS
    assert {name for name, value in at_30.items() if value != 1.0} == {"poly"}
    assert factors(temp="27")["poly"] == 1.0


# KIT FILES THAT FAIL
@pytest.mark.parametrize("name, marker, phrase", [
    ("res_high__cap_high.spice", "+ rcn=", "res_high__cap_high.spice has no rcn"),
    ("res_typical__cap_typical.spice", "+ rcvia=", "res_typical__cap_typical.spice has no rcvia"),
    ("parameters_res_nom.spice", "sw_sky130_fd_pr__res_generic_m2_rs ", "sw_sky130_fd_pr__res_generic_m2_rs"),
    ("models_resistors.spice", "tc1rcl1=", "tc1rcl1"),
    ("models_resistors.spice", ".model mrcvia2 ", "mrcvia2"),
])
def test_missing_kit_entry_fails(tmp_path, name, marker, phrase):
    code, figures, text = rc_corner("factors", res="high", temp="125",
                                    pdk=kit(tmp_path, name, without(marker)))
    assert_fails(code, figures, text, phrase)


@pytest.mark.parametrize("name, old, new, phrase", [
    ("parameters_res_high.spice", "{0.124+corner_factor*0.01899999999999999}",
     "{0.124+corner_factr*0.01899999999999999}", "cannot read"),
    ("parameters_res_nom.spice", "{120.0+corner_factor*0.0}", "{120.0+corner_factor*}", "cannot read"),
    ("models_resistors.spice", "tc2 = {tc2rcn} res = {rcn}", "tc2 {tc2rcn} res = {rcn}", "cannot read"),
    ("models_resistors.spice", "tc1rvia=  1.081e-3", "tc1rvia=  1.081e-3x", "cannot read"),
    ("res_high__cap_high.spice", "+ rcn=296.1", "+ rcn=296.1x", "gives rcn for ndc as no plain number"),
])
def test_garbled_kit_line_fails(tmp_path, name, old, new, phrase):
    code, figures, text = rc_corner("factors", res="high", temp="125",
                                    pdk=kit(tmp_path, name, lambda text: text.replace(old, new)))
    assert_fails(code, figures, text, phrase)


def test_model_that_disagrees_with_the_table_fails(tmp_path):
    edit = lambda text: text.replace("res = {rcn} tref = 30", "res = {rcp} tref = 30")
    code, figures, text = rc_corner("factors", pdk=kit(tmp_path, "models_resistors.spice", edit))
    assert_fails(code, figures, text, ".model mrcn reads rcp")


# CORNER SETTINGS THAT FAIL
@pytest.mark.parametrize("res", ["nom", "typical", "HIGH"])
def test_unknown_res_fails(res):
    code, figures, text = rc_corner("factors", res=res, cap="typ")
    assert_fails(code, figures, text, "SIGNOFF_RES")


def test_unknown_cap_fails():
    code, figures, text = rc_corner("factors", res="high", cap="hi")
    assert_fails(code, figures, text, "SIGNOFF_CAP")


def test_missing_cap_fails():
    code, figures, text = rc_corner("factors", drop="SIGNOFF_CAP")
    assert_fails(code, figures, text, "SIGNOFF_CAP is not set")


def test_typical_res_with_high_cap_has_no_variant(tmp_path):
    code, figures, text = rc_corner("tech", tmp_path / "out.tech", res="typ", cap="high")
    assert_fails(code, figures, text, "name no extraction variant")


def test_missing_temp_fails():
    code, figures, text = rc_corner("factors", drop="SIGNOFF_TEMP")
    assert_fails(code, figures, text, "SIGNOFF_TEMP is not set")


def test_temp_that_is_no_number_fails():
    code, figures, text = rc_corner("factors", temp="hot")
    assert_fails(code, figures, text, "SIGNOFF_TEMP")


# TECHNOLOGY COPY
# At res and cap high the lines of variant (hrhc) take the nominal value of
# variant () times the factor, and variants (), (hrlc) and the rest keep theirs
def test_copy_scales_the_corner_variant_only(tmp_path):
    target = tmp_path / "sky130A.tech"
    code, _, text = rc_corner("tech", target, res="high", temp="125")
    assert code == 0, text
    written = target.read_text()
    m1 = round(125 * 0.143 / 0.124 * (1 + 3.179e-3 * 95 + 3.094e-7 * 95**2))
    ndc = round(185000 * 296.1 / 182 * (1 + 2.254e-4 * 95 - 1.038e-6 * 95**2))
    assert re.search(rf"\nvariants \(hrhc\)\n resist \(allm1\)/metal1 {m1}\n"
                     r"variants \(hrlc\)\n resist \(allm1\)/metal1\s+145\n", written)
    assert re.search(rf"\nvariants \(hrhc\)\n contact ndc,nsc {ndc}\n", written)
    assert re.search(r"\n resist \(allm1\)/metal1\s+125\n", written)   # variant () as the kit has it
    assert re.search(r"\n resist \(pwell,isosub\)/well\s+4400000\n", written)


def test_copy_at_typ_and_30_changes_poly_alone(tmp_path):
    target = tmp_path / "sky130A.tech"
    code, _, text = rc_corner("tech", target)
    assert code == 0, text
    kit_lines = (KIT / "magic" / "sky130A.tech").read_text().splitlines()
    changes = [line for line in difflib.unified_diff(kit_lines, target.read_text().splitlines(), n=0, lineterm="")
               if line[:1] in "+-" and line[:3] not in ("+++", "---")]
    assert changes == ["+variants ()", "+ resist (allpolynonres)/active 48329", "+variants (orig),(si)",
                       "+variants (),(orig),(si)"]


def test_technology_lacking_a_table_line_fails(tmp_path):
    edit = lambda text: text.replace(" contact ndc,nsc\t\t185000\n", "", 1)
    code, figures, text = rc_corner("tech", tmp_path / "out.tech", pdk=kit(tmp_path, "sky130A.tech", edit))
    assert_fails(code, figures, text, "'contact ndc,nsc'")
    assert not (tmp_path / "out.tech").exists()


def test_technology_with_a_line_outside_the_table_fails(tmp_path):
    edit = lambda text: text.replace(" contact mcon\t\t\t  9300\n", " contact mcon\t\t\t  9300\n contact mcon2 100\n", 1)
    code, figures, text = rc_corner("tech", tmp_path / "out.tech", pdk=kit(tmp_path, "sky130A.tech", edit))
    assert_fails(code, figures, text, "'contact mcon2'")


# WHOLE BENCH ON A LIBRARY CELL
def bench(library, tmp_path, deck, cell="lib_mirror", post=None, **settings):
    header = tmp_path / "header.spice"
    header.write_text(f"* stand-in header\n.lib {KIT}/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n")
    run = tmp_path / "run"
    run.mkdir()
    before = () if post is None else ("-post", post)
    return rc_corner(*before, CASES / deck, cell, SIGNOFF_DIR=run, SIGNOFF_HEADER=header, GX_LAYOUT=library,
                     **settings), run


def test_bench_prints_factors_and_figures(library, tmp_path):
    (code, figures, text), run = bench(library, tmp_path, "rc_corner_mirror.sp", res="high", temp="125")
    assert code == 0, text
    assert figures["iout_ua"] == pytest.approx(40, rel=0.01)
    assert figures["factor_ndc"] == pytest.approx(296.1 / 182 * (1 + 2.254e-4 * 95 - 1.038e-6 * 95**2), rel=1e-8)
    deck = (run / "run.sp").read_text().splitlines()
    assert deck[0].startswith("* rc_corner stand-in")
    assert deck[1:3] == [f".include {tmp_path / 'header.spice'}", ".include cells.spice"]
    assert ".subckt lib_mirror DREF DOUT G S B" in (run / "cells.spice").read_text()
    assert "set num_threads=1" in (run / ".spiceinit").read_text()
    assert re.search(r"^ contact ndc,nsc 304606$", (run / "sky130A.tech").read_text(), re.MULTILINE)
    assert "extract style ngspice(hrhc)" in (run / "lib_mirror" / "extract.tcl").read_text()


def test_bench_without_figure_fails(library, tmp_path):
    (code, figures, text), _ = bench(library, tmp_path, "rc_corner_silent.sp")
    assert_fails(code, figures, text, "no figure")


def test_bench_without_layout_fails(library, tmp_path):
    (code, figures, text), _ = bench(library, tmp_path, "rc_corner_mirror.sp", cell="lib_nothing")
    assert_fails(code, figures, text, "lib_nothing.mag")


# POST SCRIPT
# The deck prints the figure names of ota_ac, and ota_judge derives its own
# from run.log: pm of each load is 180 degrees plus its phase, pm_deg the least
def test_post_script_adds_the_judge_figures(library, tmp_path):
    (code, figures, text), _ = bench(library, tmp_path, "rc_corner_ota_figures.sp",
                                     post="tclsh benches/ota_judge.tcl figures")
    assert code == 0, text
    assert 0.3 < figures["gain_db"] < 1.2, text   # a padded meas line
    assert figures["vocm_mv"] == 900
    assert figures["pm_i2p2_deg"] == pytest.approx(180 - 95)
    assert figures["pm_deg"] == pytest.approx(180 - 108)
    assert figures["ugf_mhz"] == pytest.approx(25)
    assert figures["fom"] == pytest.approx(25 * 0.647 / (40 / 1000))


@pytest.mark.parametrize("post, phrase", [
    ("exit 3", "the post script 'exit 3' failed"),
    ("echo nothing", "printed no figure"),
    ("", "-post takes a command"),
])
def test_post_script_that_fails(library, tmp_path, post, phrase):
    (code, figures, text), _ = bench(library, tmp_path, "rc_corner_ota_figures.sp", post=post)
    assert_fails(code, figures, text, phrase)


def test_failed_measure_fails(library, tmp_path):
    (code, figures, text), _ = bench(library, tmp_path, "rc_corner_failed_measure.sp")
    assert_fails(code, figures, text, "Error: measure")


# HIERARCHICAL LAYOUT
# lib_mirror placed in a top cell whose own metal2 strap carries DOUT, so
# the port is open unless the top cell's wiring and the subcell are both read
def placed(library, tmp_path, old="", new="", subcells="layout"):
    folder = tmp_path / "layout"
    folder.mkdir()
    (tmp_path / subcells).mkdir(exist_ok=True)
    shutil.copy(library / "lib_mirror.mag", tmp_path / subcells)
    text = (CASES / "rc_corner_hier.mag").read_text()
    assert old in text
    (folder / "rc_corner_hier.mag").write_text(text.replace(old, new))
    return folder


def devices(netlist):
    return sorted(line.split()[-1] for line in netlist.splitlines() if line[:1] in "Xx")


def test_hierarchy_reads_as_the_flat_cell(library, tmp_path):
    for name in ("flat", "placed"):
        (tmp_path / name).mkdir()
    (code, flat, text), flat_run = bench(library, tmp_path / "flat", "rc_corner_mirror.sp", res="high", temp="125")
    assert code == 0, text
    (code, figures, text), run = bench(placed(library, tmp_path / "placed"), tmp_path / "placed", "rc_corner_hier.sp",
                                       cell="rc_corner_hier", res="high", temp="125")
    assert code == 0, text
    assert figures["iout_ua"] == pytest.approx(flat["iout_ua"], rel=1e-4)
    netlist = (run / "cells.spice").read_text()
    assert ".subckt rc_corner_hier DREF DOUT G S B" in netlist
    assert devices(netlist) == devices((flat_run / "cells.spice").read_text())
    assert "xmirror" not in netlist   # the subcell's labels are dropped
    assert "flatten -dotoplabels flat" in (run / "rc_corner_hier" / "gds.tcl").read_text()
    assert "flatten" not in (flat_run / "lib_mirror" / "gds.tcl").read_text()


# Magic reads a use line's path from the folder of the cell that holds it
def test_hierarchy_with_a_relative_subcell_path(library, tmp_path):
    layout = placed(library, tmp_path, "use lib_mirror  xmirror", "use lib_mirror xmirror ../cells", subcells="cells")
    (code, figures, text), run = bench(layout, tmp_path, "rc_corner_hier.sp", cell="rc_corner_hier")
    assert code == 0, text
    assert figures["iout_ua"] == pytest.approx(40, rel=0.01)
    assert f"use lib_mirror xmirror {tmp_path / 'cells'}" in (run / "rc_corner_hier" / "layout" / "rc_corner_hier.mag").read_text()


@pytest.mark.parametrize("old, new, subcells, phrase", [
    ("use lib_mirror  xmirror", "use lib_nothing  xmirror", "layout", "couldn't be read"),
    ("use lib_mirror  xmirror", "use lib_mirror xmirror ../nowhere", "cells", "couldn't be read"),
    ("use lib_mirror  xmirror", "use flat  xmirror", "layout", "places a cell called flat"),
    ("use lib_mirror  xmirror", "use", "layout", "use line"),
    ("rlabel metal2 -400 632 -348 684 0 DOUT", "rlabel metal2 -400 632 -347 684 0 DOUT", "layout", "off the grid"),
    ("<< end >>", "", "layout", "does not end with"),
])
def test_hierarchy_that_cannot_be_read_fails(library, tmp_path, old, new, subcells, phrase):
    (code, figures, text), _ = bench(placed(library, tmp_path, old, new, subcells), tmp_path, "rc_corner_hier.sp",
                                     cell="rc_corner_hier")
    assert_fails(code, figures, text, phrase)


# CAPACITANCE AT THE CORNER
def match(library, tmp_path, cell, **settings):
    run = tmp_path / "run"
    run.mkdir(parents=True)
    return rc_corner("match", cell, SIGNOFF_DIR=run, GX_LAYOUT=library, **settings)


def test_match_reads_the_symmetric_pair_at_every_cap(library, tmp_path):
    totals = {}
    for res in ("typ", "high", "low"):
        code, figures, text = match(library, tmp_path / res, "lib_diffpair2", res=res, temp="27")
        assert code == 0, text
        assert figures["worst_af"] == 0, text
        totals[res] = figures["ga_ff"]
    assert totals["low"] < totals["typ"] < totals["high"]


def test_match_without_layout_fails(library, tmp_path):
    code, figures, text = match(library, tmp_path, "lib_nothing")
    assert_fails(code, figures, text, "lib_nothing.mag")


# Two lib_diffpair2 placed 60 um apart in a stand-in named ota, so that each
# reads as the pair alone, and CMC on a strap of its own far from both
def test_match_reads_the_ota_table_on_placed_pairs(library, tmp_path):
    layout = tmp_path / "layout"
    layout.mkdir()
    shutil.copy(library / "lib_diffpair2.mag", layout)
    shutil.copy(CASES / "rc_corner_ota.mag", layout / "ota.mag")
    code, figures, text = match(layout, tmp_path / "ota", "ota", res="high", temp="27")
    assert code == 0, text
    code, pair, text = match(library, tmp_path / "pair", "lib_diffpair2", res="high", temp="27")
    assert code == 0, text
    for nets, names in ((("inp", "inn"), ("ga", "gb")), (("x1", "x2"), ("da", "db")),
                        (("y1", "y2"), ("ga", "gb")), (("outp", "outn"), ("da", "db"))):
        for net, name in zip(nets, names):
            assert figures[f"{net}_ff"] == pair[f"{name}_ff"], text
    assert all(figures[name] == 0 for name in ("d_in_af", "d_x_af", "d_y_af", "d_out_af", "d_out_cmc_af")), text


def test_match_of_a_cell_without_table_fails(library, tmp_path):
    code, figures, text = match(library, tmp_path, "lib_mirror")
    assert_fails(code, figures, text, "no table for the cell lib_mirror")


# WIRING NETWORK
def network(tmp_path, body):
    script = tmp_path / "network.tcl"
    lines = " ".join("{" + line + "}" for line in body)
    script.write_text(f"""source {{{ROOT / "benches" / "rc_corner.tcl"}}}
if {{[catch {{rc_corner::fewer [list {lines}]}} out]}} {{
    puts stderr $out
    exit 1
}}
puts [join $out \\n]
""")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def resistors(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("Rw"):
            found[tuple(sorted(words[1:3]))] = float(words[3])
    return found


def test_fewer_keeps_a_ladder_exact(tmp_path):
    # A and B are pinned by the capacitor and the device, and n1 and n2 form a
    # ladder between them. With A at 1 V and B at 0 V the nodes give
    # 2.5 v1 - v2 = 1.5 and -v1 + 2.5 v2 = 0.5, so v2 = 11/21 V, which flows
    # into B through 1 ohm: 21/11 ohm from A to B.
    body = ["C1 A 0 1f", "X1 B G S B model", "R1 A n1 1", "R2 n1 n2 1", "R3 n2 B 1", "R4 n1 A 2", "R5 n2 A 2"]
    code, out, err = network(tmp_path, body)
    assert code == 0, err
    found = resistors(out)
    assert list(found) == [("A", "B")], out
    assert found[("A", "B")] == pytest.approx(21 / 11, rel=1e-5)
    assert "C1 A 0 1f" in out and "X1 B G S B model" in out


def test_fewer_keeps_parallel_resistors_in_both_orders(tmp_path):
    for body in (["C1 A 0 1f", "C2 B 0 1f", "R1 A B 2", "R2 B A 3"],
                 ["C1 A 0 1f", "C2 B 0 1f", "R1 B A 3", "R2 A B 2"]):
        code, out, err = network(tmp_path, body)
        assert code == 0, err
        assert resistors(out)[("A", "B")] == pytest.approx(1.2, rel=1e-5)


@pytest.mark.parametrize("line", ["R1 A B", "R1 A B ohm", "R1 A B -1"])
def test_fewer_refuses_a_garbled_resistor(tmp_path, line):
    code, out, err = network(tmp_path, ["C1 A 0 1f", line])
    assert code != 0
    assert "cannot read the resistor" in err


def capacitance_case(tmp_path, capacitance):
    body = ["X1 A.t1 G S B model", "R1 A A.t1 1", "R2 A.t1 A.n2 1", "C7 A.t1 0 9f", "C8 A.n2 G 9f"]
    script = tmp_path / "capacitance.tcl"
    script.write_text(f"""source {{{ROOT / "benches" / "rc_corner.tcl"}}}
set body [list {" ".join("{" + line + "}" for line in body)}]
if {{[catch {{rc_corner::with_capacitance $body {{{capacitance}}} cell}} out]}} {{
    puts stderr $out
    exit 1
}}
puts [join $out \\n]
""")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_capacitors_come_from_the_capacitance_extraction(tmp_path):
    code, out, err = capacitance_case(tmp_path, ".subckt cell A G\nC1 A G 2f\nC2 A 0 3f\n.ends cell")
    assert code == 0, err
    capacitors = [line for line in out.splitlines() if line.startswith("C")]
    assert capacitors == ["C1 A G 2f", "C2 A 0 3f"], out
    assert "X1 A.t1 G S B model" in out


def test_capacitor_on_an_unknown_node_fails(tmp_path):
    code, out, err = capacitance_case(tmp_path, "C1 A H 2f")
    assert code != 0
    assert "node H" in err


def test_capacitance_extraction_without_capacitor_fails(tmp_path):
    code, out, err = capacitance_case(tmp_path, ".subckt cell A G\n.ends cell")
    assert code != 0
    assert "holds no capacitor" in err
