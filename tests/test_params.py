import os
import re
import subprocess

import pytest

from conftest import MAGICRC, ROOT

GOOD = {
    "gx_mos": "w 1 l 0.5 nf 2",
    "gx_diffpair": "w 1 l 0.5 nf 4",
    "gx_mirror": "w 1 l 0.5 nf 2 m 1 n 4",
    "gx_ring_ptap": "width 4 height 4",
    "gx_ring_ntap": "width 4 height 4",
    "gx_caparray": "ratio {1 4} w 5 l 5",
    "gx_tgate": "wn 1 ln 0.15 nfn 2 wp 2 lp 0.15 nfp 2",
    "gx_shared_ring": "type pfet w 1 l 0.5 nf 4",
}


def build(tmp_path, generator, params):
    design = tmp_path / "design.tcl"
    design.write_text("set design {\n    cut {%s {%s}}\n}\n" % (generator, params))
    script = tmp_path / "run.tcl"
    script.write_text(
        "source {%s}\nsource {%s}\n"
        "if {[catch {gx::build $design {%s} {%s} 0} message]} {puts stderr $message; exit 1}\n"
        % (ROOT / "guarix/guarix.tcl", design, design, tmp_path / "out")
    )
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


# Devices that GOOD must give, as {instance: (model, W, L, nf)}. W, L and nf are
# worked out by hand from the parameters, W the total over all fingers; a capacitor
# has no nf. The array's instance names carry its slot numbers as the generator
# writes them.
DEVICES = {
    "gx_mos": {"XM1": ("nfet_01v8", 2.0, 0.5, 2)},
    "gx_diffpair": {"XMA": ("nfet_01v8", 4.0, 0.5, 4), "XMB": ("nfet_01v8", 4.0, 0.5, 4),
                    "XMDUM1": ("nfet_01v8", 1.0, 0.5, 1), "XMDUM2": ("nfet_01v8", 1.0, 0.5, 1)},
    "gx_mirror": {"XMR": ("nfet_01v8", 2.0, 0.5, 2), "XMO": ("nfet_01v8", 8.0, 0.5, 8),
                  "XMDUM1": ("nfet_01v8", 1.0, 0.5, 1), "XMDUM2": ("nfet_01v8", 1.0, 0.5, 1)},
    "gx_ring_ptap": {},
    "gx_ring_ntap": {},
    "gx_caparray": {**{f"XC{k}": ("cap_mim_m3_1", 5.0, 5.0, None) for k in ("1_13", "2_8", "2_12", "2_14", "2_18")},
                    **{f"XCDUM{k}": ("cap_mim_m3_1", 5.0, 5.0, None)
                       for k in (1, 2, 3, 4, 5, 6, 7, 9, 10, 11, 15, 16, 17, 19, 20, 21, 22, 23, 24, 25)}},
    "gx_tgate": {"XMN": ("nfet_01v8", 2.0, 0.15, 2), "XMP": ("pfet_01v8", 4.0, 0.15, 2)},
    "gx_shared_ring": {"XM1": ("pfet_01v8", 4.0, 0.5, 4), "XM2": ("pfet_01v8", 4.0, 0.5, 4)},
}


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
        nf = int(values["nf"]) if "nf" in values else None
        found[words[0]] = (model.removeprefix("sky130_fd_pr__"), float(values["W"]), float(values["L"]), nf)
    return found


@pytest.mark.parametrize("generator", sorted(GOOD))
def test_good_dict_builds(tmp_path, generator):
    result = build(tmp_path, generator, GOOD[generator])
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out/spice/cut.spice").read_text()
    assert text.count(".subckt cut ") == 1
    assert " m=" not in text.lower()
    assert devices(text) == DEVICES[generator]


REFUSALS = [
    ("gx_mos", "w 1 l 0.5 nf 2 wide 3", "unknown parameter wide"),
    ("gx_mos", "l 0.5 nf 2", "missing parameter w"),
    ("gx_mos", "w 1 nf 2", "missing parameter l"),
    ("gx_mos", "w 0.415 l 0.5", "parameter w is below the minimum width"),
    ("gx_mos", "w 1 l 0.145", "parameter l is below the minimum length"),
    ("gx_mos", "w 1.002 l 0.5", "parameter w is off the 5 nm grid"),
    ("gx_mos", "w 1 l 0.503", "parameter l is off the 5 nm grid"),
    ("gx_mos", "w 1 l 0.5 nf 2.5", "parameter nf is not a whole count"),
    ("gx_mos", "w 1 l 0.5 nf 0", "parameter nf is not a whole count"),
    ("gx_mos", "w 1 l 0.5 type nmos", "parameter type must be one of"),
    ("gx_mos", "w one l 0.5", "parameter w is not a number"),
    ("gx_mos", "w 1 l 0.5 nf 3 dummies 1", "parameter nf must be even when dummies are drawn"),
    ("gx_mos", "w 1 l 0.5 dummies maybe", "parameter dummies is not a boolean"),
    ("gx_diffpair", "w 1 l 0.5 nf 4 order ABBA", "unknown parameter order"),
    ("gx_diffpair", "w 1 nf 4", "missing parameter l"),
    ("gx_diffpair", "w 0.3 l 0.5 nf 4", "parameter w is below the minimum width"),
    ("gx_diffpair", "w 1 l 0.5 nf 4.0", "parameter nf is not a whole count"),
    ("gx_diffpair", "w 1 l 0.5 nf 6", "parameter nf must be a multiple of 4"),
    ("gx_diffpair", "w 1 l 0.5 nf 4 rows 3", "parameter rows must be one of"),
    ("gx_diffpair", "w 1 l 0.5 nf 12 rows 2", "parameter nf must be a multiple of 8 fingers per side in two rows"),
    ("gx_shared_ring", "w 1 l 0.5 ring 1", "unknown parameter ring"),
    ("gx_mirror", "w 1 l 0.5 ratio 4", "unknown parameter ratio"),
    ("gx_mirror", "l 0.5", "missing parameter w"),
    ("gx_mirror", "w 1 l 0.1", "parameter l is below the minimum length"),
    ("gx_mirror", "w 1 l 0.5 m 1.5", "parameter m is not a whole count"),
    ("gx_mirror", "w 1 l 0.5 nf 3", "parameter nf must be an even number"),
    ("gx_mirror", "w 1 l 0.5 m 1 n 3", "parameters m and n are both odd"),
    ("gx_ring_ptap", "width 4 height 4 wide 1", "unknown parameter wide"),
    ("gx_ring_ptap", "width 4", "missing parameter height"),
    ("gx_ring_ntap", "width 4.001 height 4", "parameter width is off the 5 nm grid"),
    ("gx_ring_ntap", "width -1 height 4", "parameter width is negative"),
    ("gx_ring_ptap", "width 1 height 1 device 1", "leave no room for the device"),
    ("gx_ring_ntap", "width 4 height 4 net 9B", "parameter net is not a net name"),
    ("gx_caparray", "ratio {1 4} w 5 l 5 rows 2", "unknown parameter rows"),
    ("gx_caparray", "w 5 l 5", "missing parameter ratio"),
    ("gx_caparray", "ratio 4 w 5 l 5", "parameter ratio is not a list of two or more counts"),
    ("gx_caparray", "ratio {1 0} w 5 l 5", "parameter ratio holds 0, which is not a whole count"),
    ("gx_caparray", "ratio {1 2.5} w 5 l 5", "parameter ratio holds 2.5, which is not a whole count"),
    ("gx_caparray", "ratio {1 {4 4}} w 5 l 5", "parameter ratio holds 4 4, which is not a whole count"),
    ("gx_caparray", "ratio {1 1 2} w 5 l 5", "odd unit counts and only one can take the centre, so give 2:2:4"),
    ("gx_caparray", "ratio {1 4} w 1.995 l 5", "parameter w must lie from 2.000 to 20.000 um"),
    ("gx_caparray", "ratio {1 4} w 5 l 20.005", "parameter l must lie from 2.000 to 20.000 um"),
    ("gx_caparray", "ratio {1 4} w 5.002 l 5", "parameter w is off the 5 nm grid"),
    ("gx_caparray", "ratio {1 4} w 5 l 5 ring maybe", "parameter ring is not a boolean"),
    ("gx_tgate", "wn 8 nfn 6 w 8", "unknown parameter w"),
    ("gx_tgate", "wn 0.415", "parameter wn is below the minimum width"),
    ("gx_tgate", "wp 0.3", "parameter wp is below the minimum width"),
    ("gx_tgate", "ln 0.145", "parameter ln is below the minimum length"),
    ("gx_tgate", "lp 0.1", "parameter lp is below the minimum length"),
    ("gx_tgate", "wn 8.002", "parameter wn is off the 5 nm grid"),
    ("gx_tgate", "lp 0.153", "parameter lp is off the 5 nm grid"),
    ("gx_tgate", "nfp 12.5", "parameter nfp is not a whole count"),
    ("gx_tgate", "nfn 6.0", "parameter nfn is not a whole count"),
    ("gx_tgate", "nfn 0", "parameter nfn is not a whole count"),
    ("gx_tgate", "nfp 0", "parameter nfp is not a whole count"),
    ("gx_tgate", "wp eight", "parameter wp is not a number"),
]


@pytest.mark.parametrize("generator,params,message", REFUSALS)
def test_bad_dict_is_refused(tmp_path, generator, params, message):
    result = build(tmp_path, generator, params)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stderr.startswith(generator + ":")
    assert not (tmp_path / "out").exists()


def test_garbled_dict_is_refused(tmp_path):
    result = build(tmp_path, "gx_mos", "w 1 l")
    assert result.returncode != 0
    assert "not a dict" in result.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_generator_is_refused(tmp_path):
    result = build(tmp_path, "gx_fet", "w 1 l 0.5")
    assert result.returncode != 0
    assert "unknown generator gx_fet" in result.stderr


def test_magic_build_writes_nothing_on_refusal(tmp_path):
    design = tmp_path / "design.tcl"
    design.write_text(
        "set design {\n    good {gx_mos {w 1 l 0.5}}\n    bad {gx_mos {w 1 l 0.5 nf 2.5}}\n}\n"
    )
    env = dict(os.environ, GX_DESIGN=str(design), GX_OUT=str(tmp_path / "out"))
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "guarix/build.tcl")],
        stdin=subprocess.DEVNULL, capture_output=True, text=True, env=env, timeout=120,
    )
    assert result.returncode != 0
    assert "gx_mos: parameter nf is not a whole count" in result.stderr
    assert not (tmp_path / "out").exists()


def bench_params(tmp_path, design_text, finger):
    design = tmp_path / "design.tcl"
    design.write_text(design_text)
    script = tmp_path / "run.tcl"
    script.write_text(
        "source {%s}\nsource {%s}\n"
        "if {[catch {gx::build $design {%s} {%s} 0 %s} message]} {puts stderr $message; exit 1}\n"
        % (ROOT / "guarix/guarix.tcl", design, design, tmp_path / "out", finger)
    )
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    if result.returncode:
        return result, {}
    text = (tmp_path / "out/spice/bench.param").read_text()
    return result, {name: float(value) for name, value in re.findall(r"^\.param (\w+) = (\S+)$", text, re.MULTILINE)}


def test_bench_params_follow_the_design_file(tmp_path):
    result, params = bench_params(tmp_path, (ROOT / "designs/guarix.tcl").read_text(), "5e-6")
    assert result.returncode == 0, result.stderr
    assert params["lib_diffpair_itail"] == pytest.approx(40e-6)
    assert params["lib_diffpair2_itail"] == pytest.approx(80e-6)
    assert params["lib_mirror_iref"] == pytest.approx(10e-6)
    assert params["lib_mirror_ratio"] == 4


def test_bench_params_of_an_uneven_mirror(tmp_path):
    design = "set design {\n    pair {gx_diffpair {w 1 l 0.5 nf 12}}\n    mirror {gx_mirror {w 1 l 0.5 nf 4 m 2 n 3}}\n}\n"
    result, params = bench_params(tmp_path, design, "2e-6")
    assert result.returncode == 0, result.stderr
    assert params == pytest.approx({"pair_itail": 48e-6, "mirror_iref": 16e-6, "mirror_ratio": 1.5})


def test_bench_params_refuse_a_garbled_current(tmp_path):
    result, params = bench_params(tmp_path, "set design {\n    pair {gx_diffpair {w 1 l 0.5 nf 4}}\n}\n", "5u")
    assert result.returncode != 0
    assert "not a positive number: 5u" in result.stderr
    assert not (tmp_path / "out").exists()


# A lone source column is narrower than a via1; Magic writes such a via1
# with no cut, which leaves the source bus open
@pytest.mark.parametrize("params", ["w 1.7 l 4 nf 1", "type pfet w 1.2 l 3 nf 1", "w 1 l 0.5 nf 2"])
def test_every_via1_is_full_size(params):
    script = f"""
source {{{ROOT}/guarix/guarix.tcl}}
set cell [gx::gx_mos one {{{params}}}]
foreach shape [dict get $cell shapes] {{
    lassign $shape layer x1 y1 x2 y2
    if {{$layer eq "via1"}} {{ puts "[expr {{$x2 - $x1}}] [expr {{$y2 - $y1}}]" }}
}}
"""
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    sizes = [tuple(map(int, line.split())) for line in result.stdout.split("\n") if line.strip()]
    assert sizes, result.stdout
    assert all(width >= 260 and height >= 260 for width, height in sizes), sizes
