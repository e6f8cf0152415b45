import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import spice_lines, tool

ROOT = Path(__file__).resolve().parent.parent
XSCHEM = ROOT / "xschem"
CASES = ROOT / "tests" / "cases"
SCHEMATIC = CASES / "symbols.sch"
TIMEOUT = 120

# Instances of symbols.sch with their symbol and cell. Each net is named after the
# instance without its leading x and the port (diffpair_DA).
PLACED = {
    "xmos": ("gx_mos.sym", "test_mos"),
    "xdiffpair": ("gx_diffpair.sym", "lib_diffpair"),
    "xmirror": ("gx_mirror.sym", "lib_mirror"),
    "xptap": ("gx_ring_ptap.sym", "test_ring_ptap"),
    "xntap": ("gx_ring_ntap.sym", "test_ring_ntap"),
    "xptap_device": ("gx_ring_ptap_device.sym", "lib_ring_ptap"),
    "xntap_device": ("gx_ring_ntap_device.sym", "lib_ring_ntap"),
    "xmirror_diode": ("gx_mirror_diode.sym", "test_mirror_diode"),
    "xtgate": ("gx_tgate.sym", "lib_tgate"),
    "xcaparray": ("gx_caparray.sym", "lib_caparray"),
    "xcaparray3": ("gx_caparray3.sym", "test_caparray3"),
}

# designs/guarix.tcl has no single transistor, no ring without its device, no
# diode-connected mirror and no array of three capacitors
EXTRA_CELLS = """
dict set design test_mos {gx_mos {type nfet w 1 l 0.5 nf 2}}
dict set design test_ring_ptap {gx_ring_ptap {width 4 height 4}}
dict set design test_ring_ntap {gx_ring_ntap {width 4 height 4}}
dict set design test_mirror_diode {gx_mirror {w 1 l 0.5 m 1 n 4 diode 1}}
dict set design test_caparray3 {gx_caparray {ratio {2 2 4} w 5 l 5}}
"""

MULTIPLIER = re.compile(r"(?i)(?<![\w@])(m|mult)\s*=|@m\b")
PIN = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{([^{}]*)\}")
STDERR_FAULT = re.compile(r"(?i)\berror\b|\bwarning\b|not found|skipping|unable")


# GENERATED SUBCIRCUITS


@pytest.fixture(scope="module")
def subckts(tmp_path_factory):
    out = tmp_path_factory.mktemp("guarix")
    script = out / "build.tcl"
    script.write_text(
        "source guarix/guarix.tcl\n"
        "source designs/guarix.tcl\n"
        f"{EXTRA_CELLS}\n"
        f"gx::build $design designs/guarix.tcl {{{out}}} 0\n"
    )
    run = subprocess.run([tool("tclsh"), str(script)], cwd=ROOT, capture_output=True,
                         text=True, timeout=TIMEOUT, stdin=subprocess.DEVNULL)
    assert run.returncode == 0, f"netlist writer failed:\n{run.stdout}{run.stderr}"

    ports = {}
    for path in sorted((out / "spice").glob("*.spice")):
        heads = [line.split() for line in spice_lines(path.read_text())
                 if line.lower().startswith(".subckt")]
        assert len(heads) == 1, f"{path.name}: expected one .subckt line, found {len(heads)}"
        assert heads[0][1] == path.stem, f"{path.name}: .subckt is named {heads[0][1]}"
        ports[path.stem] = heads[0][2:]
    for symbol, cell in PLACED.values():
        assert cell in ports, f"netlist writer wrote no {cell}.spice"
    return ports


# NETLIST CHECK


def check_netlist(text, ports):
    problems = []
    seen = {}
    for line in spice_lines(text):
        if MULTIPLIER.search(line):
            problems.append(f"line carries a multiplier: {line}")
        if "IS MISSING" in line:
            problems.append(f"xschem reports a missing symbol: {line}")
        if not line or line.startswith("*") or line.lower() == ".end":
            continue
        if not line.lower().startswith("x"):
            problems.append(f"unparsed line: {line}")
            continue

        name, *nets, cell = line.split()
        if name in seen:
            problems.append(f"{name}: placed more than once")
        seen[name] = cell
        if name not in PLACED:
            problems.append(f"{name}: not an instance of symbols.sch")
            continue
        if cell != PLACED[name][1]:
            problems.append(f"{name}: calls {cell}, expected {PLACED[name][1]}")
        if cell not in ports:
            problems.append(f"{name}: no generated subcircuit {cell}")
            continue
        expected = [f"{name[1:]}_{port}" for port in ports[cell]]
        if nets != expected:
            problems.append(f"{name}: pins {' '.join(nets)}, expected {' '.join(expected)}")

    for name in PLACED:
        if name not in seen:
            problems.append(f"{name}: no instance line")
    return problems


def netlist_problems(schematic, rcfile, workdir, ports):
    home = workdir / "home"
    (home / ".xschem").mkdir(parents=True)
    out = workdir / "netlist"
    out.mkdir()
    command = [tool("xschem"), "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile),
               "--tcl", "set undo_type memory", "-o", str(out), "-N", "symbols.spice",
               str(schematic)]
    run = subprocess.run(command, cwd=workdir, env={**os.environ, "HOME": str(home)},
                         capture_output=True, text=True, timeout=TIMEOUT,
                         stdin=subprocess.DEVNULL)

    problems = []
    if run.returncode != 0:
        problems.append(f"xschem exited {run.returncode}")
    problems += [f"xschem: {line}" for line in run.stderr.splitlines() if STDERR_FAULT.search(line)]
    netlist = out / "symbols.spice"
    if not netlist.is_file():
        return problems + ["xschem wrote no netlist"]
    return problems + check_netlist(netlist.read_text(), ports)


# TESTS


def test_symbols_netlist(subckts, tmp_path):
    problems = netlist_problems(SCHEMATIC, XSCHEM / "xschemrc", tmp_path, subckts)
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("case", ["gx_diffpair_broken_pin.sym", "gx_diffpair_swapped_pins.sym"])
def test_garbled_symbol_fails(subckts, tmp_path, case):
    library = tmp_path / "xschem"
    library.mkdir()
    for path in XSCHEM.glob("*.sym"):
        shutil.copy(path, library)
    shutil.copy(XSCHEM / "xschemrc", library)
    shutil.copy(CASES / case, library / "gx_diffpair.sym")

    problems = netlist_problems(SCHEMATIC, library / "xschemrc", tmp_path, subckts)
    assert any(problem.startswith("xdiffpair: pins") for problem in problems), problems


def test_check_rejects_multiplier(subckts):
    good = "xmos mos_D mos_G mos_S mos_B test_mos\n"
    assert not [p for p in check_netlist(good, subckts) if p.startswith("xmos")]
    problems = check_netlist(good.replace("test_mos", "test_mos m=2"), subckts)
    assert any("multiplier" in problem for problem in problems), problems


def test_symbol_files(subckts):
    problems = []
    for symbol, cell in PLACED.values():
        path = XSCHEM / symbol
        if not path.is_file():
            problems.append(f"{symbol}: missing")
            continue
        text = path.read_text()
        head = re.search(r"^K \{(.*?)\}$", text, re.S | re.M)
        if head is None:
            problems.append(f"{symbol}: no K block")
            continue
        attributes = head.group(1)
        for wanted in ("type=subcircuit", 'format="@name @pinlist @cell"', "spice_primitive=true"):
            if wanted not in attributes:
                problems.append(f"{symbol}: lacks {wanted}")
        if MULTIPLIER.search(text):
            problems.append(f"{symbol}: carries a multiplier")
        if "schematic=" in attributes or path.with_suffix(".sch").exists():
            problems.append(f"{symbol}: refers to a schematic")

        names = []
        for line in text.splitlines():
            if not line.startswith("B 5"):
                continue
            match = PIN.fullmatch(line)
            if match is None:
                problems.append(f"{symbol}: unparsed pin line: {line}")
                continue
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            name = re.search(r"(?:^|\s)name=(\S+)", match.group(5))
            names.append(name.group(1) if name else "?")
            if (x1 + x2) / 2 % 10 or (y1 + y2) / 2 % 10:
                problems.append(f"{symbol}: pin {names[-1]} is off the 10-unit grid")
        if names != subckts[cell]:
            problems.append(f"{symbol}: pins {' '.join(names)}, {cell} has {' '.join(subckts[cell])}")
    assert not problems, "\n".join(problems)


def test_schematic_places_each_symbol_once():
    placed = []
    for line in SCHEMATIC.read_text().splitlines():
        if not line.startswith("C ") or line.startswith("C {lab_pin.sym}"):
            continue
        match = re.fullmatch(r"C \{(\S+)\} \S+ \S+ \S+ \S+ \{name=(\S+) cell=(\S+)\}", line)
        assert match, f"unparsed placement: {line}"
        placed.append(match.groups())
    expected = [(symbol, name, cell) for name, (symbol, cell) in PLACED.items()]
    assert sorted(placed) == sorted(expected)
