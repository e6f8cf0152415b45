import re

import pytest

from conftest import CASES, ROOT, run_magic

FINGER_PITCH_NM = 780  # sd 280 nm plus l 500 nm
OFFSET = re.compile(r"largest offset dx (\S+) dy (\S+) nm, largest distance (\S+) nm")


def centroid(*paths):
    code, out = run_magic(ROOT / "checks" / "centroid.tcl", {"GX_MAGS": " ".join(str(p) for p in paths)})
    return code, out.strip().splitlines()


def offsets(lines):
    found = [OFFSET.search(line) for line in lines]
    return [tuple(float(v) for v in match.groups()) for match in found if match]


def assert_fails(code, lines, phrase):
    assert code != 0
    assert lines[-1] == "CENTROID FAIL"
    assert any(phrase in line for line in lines), "\n".join(lines)


def test_library_pair_and_mirror_pass(library):
    code, lines = centroid(library / "lib_diffpair.mag", library / "lib_mirror.mag")
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "CENTROID PASS"
    assert offsets(lines) == [(0.0, 0.0, 0.0), (0.0, 0.0, 0.0)]
    assert any("gate GA drain DA: 4 gates" in line for line in lines)
    assert any("gate G drain DREF: 2 gates" in line for line in lines)
    assert any("gate G drain DOUT: 8 gates" in line for line in lines)


@pytest.mark.parametrize("case", ["centroid_aabb", "centroid_bbaa"])
def test_split_order_fails(case):
    code, lines = centroid(CASES / f"{case}.mag")
    assert_fails(code, lines, "differ by more than 5 nm")
    [(dx, dy, distance)] = offsets(lines)
    assert distance >= FINGER_PITCH_NM


@pytest.mark.parametrize("case, dx, dy, passes", [
    ("centroid_shift_20", 5.00, 0.00, True),
    ("centroid_shift_25", 6.25, 0.00, False),
    ("centroid_shift_40", 10.00, 0.00, False),
    ("centroid_grow_15", 0.00, 3.78, True),
    ("centroid_grow_20", 0.00, 5.05, False),
])
def test_limit_of_one_grid_step(case, dx, dy, passes):
    code, lines = centroid(CASES / f"{case}.mag")
    [(got_dx, got_dy, _)] = offsets(lines)
    assert (got_dx, got_dy) == (dx, dy)
    if passes:
        assert code == 0 and lines[-1] == "CENTROID PASS", "\n".join(lines)
    else:
        assert_fails(code, lines, "differ by more than 5 nm")


def test_library_caparray_passes(library):
    code, lines = centroid(library / "lib_caparray.mag")
    assert code == 0, "\n".join(lines)
    assert lines[-1] == "CENTROID PASS"
    assert offsets(lines) == [(0.0, 0.0, 0.0)]
    assert any("capacitor top TOP1 bottom BOT1: 1 units" in line for line in lines)
    assert any("capacitor top TOP2 bottom BOT2: 4 units" in line for line in lines)
    assert any("dummies left out: 20" in line for line in lines)


def test_swapped_unit_fails():
    code, lines = centroid(CASES / "caparray_swapped.mag")
    assert_fails(code, lines, "differ by more than 5 nm")
    [(dx, dy, distance)] = offsets(lines)
    assert (dx, dy) == (8125.0, 0.0)


@pytest.mark.parametrize("case, dx, passes", [("caparray_grow_10", 4.50, True),
                                              ("caparray_grow_15", 6.75, False)])
def test_capacitor_limit_of_one_grid_step(case, dx, passes):
    code, lines = centroid(CASES / f"{case}.mag")
    assert offsets(lines) == [(dx, 0.0, dx)]
    if passes:
        assert code == 0 and lines[-1] == "CENTROID PASS", "\n".join(lines)
    else:
        assert_fails(code, lines, "differ by more than 5 nm")


def test_single_device_fails(library):
    code, lines = centroid(library / "lib_ring_ptap.mag")
    assert_fails(code, lines, "fewer than two matched devices")


def test_missing_file_fails(tmp_path):
    code, lines = centroid(tmp_path / "absent.mag")
    assert_fails(code, lines, "cannot read")


@pytest.mark.parametrize("case, layer, old, new", [("centroid_shift_20", "nmos", "rect 56 ", "rect 5.6 "),
                                                   ("caparray_grow_10", "mimcap", "rect ", "rect x")])
def test_garbled_file_fails(case, layer, old, new, tmp_path):
    text = (CASES / f"{case}.mag").read_text()
    path = tmp_path / f"{case}.mag"
    garbled = text.replace(f"<< {layer} >>\n{old}", f"<< {layer} >>\n{new}", 1)
    assert garbled != text
    path.write_text(garbled)
    code, lines = centroid(path)
    assert_fails(code, lines, "rect with a bad number")


def test_call_without_files_fails():
    code, out = run_magic(ROOT / "checks" / "centroid.tcl", {"GX_MAGS": ""})
    assert_fails(code, out.strip().splitlines(), "usage: GX_MAGS=")
