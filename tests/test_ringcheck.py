import os
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, run_magic

LIBRARY = ["lib_ring_ptap", "lib_ring_ntap", "lib_mos_n", "lib_mos_p", "lib_diffpair", "lib_diffpair2",
           "lib_diffpair_p", "lib_mirror", "lib_mirror_p", "lib_mirror_diode"]


def ringcheck(*paths):
    code, out = run_magic(ROOT / "checks" / "ringcheck.tcl", {"GX_MAGS": " ".join(str(p) for p in paths)})
    lines = out.strip().splitlines()
    return code, lines


def assert_fails(code, lines, phrase):
    assert code != 0
    assert lines[-1] == "RINGCHECK FAIL"
    assert any(phrase in line for line in lines), "\n".join(lines)


# PASSING CELLS

def test_library_cells_pass(library):
    code, lines = ringcheck(*(library / f"{cell}.mag" for cell in LIBRARY))
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "RINGCHECK PASS"
    rings = [line for line in lines if line.strip().startswith("ring ")]
    assert len(rings) == len(LIBRARY)
    assert all(line.endswith(": closed") and " net B " in line for line in rings)
    assert not any("fail:" in line for line in lines)


def test_ring_in_subcell_counts():
    code, lines = ringcheck(CASES / "ring_hier_top.mag")
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "RINGCHECK PASS"
    assert any("nfet: 2 gates, 2 inside" in line for line in lines)


# OPEN OR MISSING RINGS

@pytest.mark.parametrize("case, state", [
    ("ring_gap_tap", "open in tap"),
    ("ring_gap_ntap", "open in tap"),
    ("ring_gap_5nm", "open in tap"),
    ("ring_gap_li", "open in li"),
    ("ring_gap_m1", "open in met1"),
    ("ring_two_regions", "encloses 2 regions"),
])
def test_faulty_ring_fails(case, state):
    code, lines = ringcheck(CASES / f"{case}.mag")
    assert_fails(code, lines, f": {state}")
    rings = [line for line in lines if line.strip().startswith("ring ")]
    assert len(rings) == 1 and rings[0].endswith(f": {state}")


def test_cell_without_ring_fails():
    code, lines = ringcheck(CASES / "ring_none.mag")
    assert_fails(code, lines, "no guard ring")
    assert_fails(code, lines, "outside every closed ptap ring")


def test_pfet_in_ptap_ring_fails():
    code, lines = ringcheck(CASES / "ring_pfet_in_ptap.mag")
    assert_fails(code, lines, "pfet at")
    assert any(line.endswith(": closed") for line in lines)


def test_one_bad_cell_fails_the_run(library):
    code, lines = ringcheck(library / "lib_ring_ptap.mag", CASES / "ring_gap_m1.mag")
    assert_fails(code, lines, "open in met1")
    assert any(line.endswith(": closed") for line in lines)


def test_same_cell_name_is_read_again(tmp_path):
    for folder, case in (("good", "ring_hier_sub"), ("open", "ring_gap_m1")):
        (tmp_path / folder).mkdir()
        shutil.copy(CASES / f"{case}.mag", tmp_path / folder / "cell.mag")
    code, lines = ringcheck(tmp_path / "good" / "cell.mag", tmp_path / "open" / "cell.mag")
    assert_fails(code, lines, "open in met1")
    assert any(line.endswith(": closed") for line in lines)


# MISSING AND GARBLED INPUT

def test_missing_file_fails(tmp_path):
    code, lines = ringcheck(tmp_path / "absent.mag")
    assert_fails(code, lines, "cannot read")


def test_missing_subcell_fails(tmp_path):
    shutil.copy(CASES / "ring_hier_top.mag", tmp_path)
    code, lines = ringcheck(tmp_path / "ring_hier_top.mag")
    assert_fails(code, lines, "subcell ring_hier_sub not found")


def garble(text, how):
    lines = text.splitlines()
    if how == "no header":
        return "\n".join(lines[1:]) + "\n"
    if how == "unknown line":
        return "\n".join(lines[:2] + ["bogus 1 2 3"] + lines[2:]) + "\n"
    if how == "bad number":
        first = next(i for i, line in enumerate(lines) if line.startswith("rect "))
        lines[first] = lines[first] + "x"
        return "\n".join(lines) + "\n"
    if how == "unknown layer":
        return text.replace("<< locali >>", "<< localli >>")
    if how == "no end":
        return "\n".join(line for line in lines if line != "<< end >>") + "\n"
    if how == "empty":
        return ""
    raise ValueError(how)


@pytest.mark.parametrize("how, phrase", [
    ("no header", "no 'magic' header"),
    ("unknown line", "unknown line"),
    ("bad number", "rect with a bad number"),
    ("unknown layer", "unknown layer localli"),
    ("no end", "no << end >> line"),
    ("empty", "empty file"),
])
def test_garbled_file_fails(tmp_path, how, phrase):
    text = (CASES / "ring_hier_sub.mag").read_text()
    garbled = garble(text, how)
    assert garbled != text
    path = tmp_path / "ring_hier_sub.mag"
    path.write_text(garbled)
    code, lines = ringcheck(path)
    assert_fails(code, lines, phrase)


def test_call_without_files_fails():
    code, out = run_magic(ROOT / "checks" / "ringcheck.tcl", {"GX_MAGS": ""})
    lines = out.strip().splitlines()
    assert_fails(code, lines, "usage: GX_MAGS=")


def test_run_outside_magic_fails():
    result = subprocess.run(["tclsh", str(ROOT / "checks" / "ringcheck.tcl")], cwd=ROOT,
                            env={**os.environ, "GX_MAGS": str(CASES / "ring_hier_sub.mag")},
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    assert_fails(result.returncode, result.stdout.strip().splitlines(), "fail:")
