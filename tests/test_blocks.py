import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import spice_lines, tool

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
SPICE = ROOT / "build" / "spice"
BLOCKS = ("ota", "bias")
TIMEOUT = 120

sys.path.insert(0, str(XSCHEM))
import gx_caparray_symbols  # noqa: E402


def subckts(text):
    found = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current and not line.startswith("*"):
            found[current]["lines"].append(words)
    return found


def block_netlist(block):
    path = SPICE / f"{block}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make blocks")
    return subckts(path.read_text())


# GENERATED VIEWS


def test_block_views_match_their_generator(tmp_path):
    run = subprocess.run([tool("tclsh"), str(XSCHEM / "blocks.tcl"), str(tmp_path)], capture_output=True,
                         text=True, timeout=TIMEOUT)
    assert run.returncode == 0, run.stderr
    for block in BLOCKS:
        for ext in ("sch", "sym"):
            assert (tmp_path / f"{block}.{ext}").read_text() == (XSCHEM / f"{block}.{ext}").read_text(), \
                f"xschem/{block}.{ext} differs from what xschem/blocks.tcl writes"


def test_four_capacitor_symbol_matches_its_generator():
    assert gx_caparray_symbols.symbol(4, "gx_caparray4") == (XSCHEM / "gx_caparray4.sym").read_text()


def test_table_with_a_wrong_pin_is_refused(tmp_path):
    library = tmp_path / "xschem"
    shutil.copytree(XSCHEM, library)
    symbol = library / "gx_mos.sym"
    symbol.write_text(symbol.read_text().replace("{name=G dir=inout}", "{name=GATE dir=inout}"))
    run = subprocess.run([tool("tclsh"), str(library / "blocks.tcl"), str(tmp_path)], capture_output=True,
                         text=True, timeout=TIMEOUT)
    assert run.returncode != 0
    assert "gx_mos.sym has" in run.stderr


# BUILT NETLISTS


@pytest.mark.parametrize("block", BLOCKS)
def test_block_ports_follow_the_symbol(block):
    pins = re.findall(r"^B 5 \S+ \S+ \S+ \S+ \{name=(\w+)", (XSCHEM / f"{block}.sym").read_text(), re.M)
    assert block_netlist(block)[block]["ports"] == pins


@pytest.mark.parametrize("block", BLOCKS)
def test_block_holds_only_its_cells_and_kit_devices(block):
    cells = block_netlist(block)
    problems = []
    for line in cells[block]["lines"]:
        if not line[0].lower().startswith("x"):
            problems.append(f"{block}: element other than a subcircuit: {' '.join(line)}")
        elif line[-1] not in cells:
            problems.append(f"{block}: {line[0]} refers to {line[-1]}, which the netlist does not define")
    for name, cell in cells.items():
        if name == block:
            continue
        for line in cell["lines"]:
            model = next((word for word in line if word.startswith("sky130_fd_pr__")), None)
            if not line[0].lower().startswith("x") or model is None:
                problems.append(f"{name}: not a kit device: {' '.join(line)}")
        if any(re.match(r"(?i)(m|mult)=", word) for line in cell["lines"] for word in line):
            problems.append(f"{name}: carries a multiplier")
    assert not problems, "\n".join(problems)


def test_replicas_take_half_the_fingers():
    cells = block_netlist("bias")
    ota = block_netlist("ota")

    def device(cell):
        line = next(line for line in cells.get(cell, ota.get(cell, {})).get("lines", []) if "nf=" in " ".join(line))
        return {word.split("=")[0]: float(word.split("=")[1]) for word in line if "=" in word}

    for replica, original in (("bias_pair_rep", "ota_pair"), ("bias_casn_rep", "ota_casn"),
                              ("bias_casp_rep", "ota_casp"), ("bias_load_rep", "ota_load")):
        rep = device(replica)
        orig = device(original)
        assert rep["L"] == orig["L"] and rep["W"] / rep["nf"] == pytest.approx(orig["W"] / orig["nf"])
        assert rep["nf"] * 2 == orig["nf"], f"{replica} has {rep['nf']} fingers against {orig['nf']} of {original}"


# DESIGN FILE


def build_design(tmp_path, edit):
    designs = tmp_path / "designs"
    designs.mkdir()
    text = (ROOT / "designs" / "ota.tcl").read_text()
    sizes = (ROOT / "designs" / "ota_sizes.tcl").read_text()
    text, sizes = edit(text, sizes)
    (designs / "ota.tcl").write_text(text)
    (designs / "ota_sizes.tcl").write_text(sizes)
    return subprocess.run([tool("tclsh"), str(ROOT / "guarix" / "netlists.tcl"), str(designs / "ota.tcl"),
                           str(tmp_path / "out")], capture_output=True, text=True, timeout=TIMEOUT)


def test_design_builds_with_bench_parameters(tmp_path):
    run = build_design(tmp_path, lambda text, sizes: (text, sizes))
    assert run.returncode == 0, run.stderr
    param = (tmp_path / "out" / "spice" / "ota.param").read_text()
    assert re.search(r"^\.param ota_ibias = \S+$", param, re.M)
    assert re.search(r"^\.param ota_tail_n = 4$", param, re.M)


@pytest.mark.parametrize("edit, message", [
    (lambda text, sizes: (text, re.sub(r"(casn +\{[^}]*nf )4\}", r"\g<1>3}", sizes)),
     "casn needs an even finger count"),
    (lambda text, sizes: (text.replace("set tail_ratio {1 4}", "set tail_ratio {1 0}"), sizes),
     "tail ratio must be two positive counts"),
    (lambda text, sizes: (text.replace("set tail_ratio {1 4}", "set tail_ratio {1 x}"), sizes),
     "tail ratio must be two positive counts"),
])
def test_bad_design_is_refused(tmp_path, edit, message):
    run = build_design(tmp_path, edit)
    assert run.returncode != 0
    assert message in run.stderr
    assert not (tmp_path / "out" / "spice").exists() or not list((tmp_path / "out" / "spice").iterdir())
