import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


# The bias that build/spice/bench.param gives the stand-ins' cells at 5 uA per finger
BIAS = ".param lib_diffpair_itail=40u lib_diffpair2_itail=80u lib_mirror_iref=10u lib_mirror_ratio=4"


# Stand in for signoff: supply and bias, then cells, then the deck below its title line
def run_deck(deck, cells, tmp_path, vdd=1.8):
    title, body = (BENCHES / deck).read_text().split("\n", 1)
    run = tmp_path / "run.sp"
    run.write_text(f"{title}\n.param vdd={vdd}\n{BIAS}\n.include {CASES / cells}\n{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")   # ngspice's OpenMP default is two
    result = subprocess.run(["ngspice", "-b", str(run)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def assert_fails(code, figures, text, name, phrase):
    assert code != 0, text
    assert name not in figures, text
    assert phrase in text, text


# OFFSET BENCH

def test_matched_pair_reads_zero(tmp_path):
    code, figures, text = run_deck("dp_offset.sp", "dp_standin_matched.spice", tmp_path)
    assert code == 0, text
    assert abs(figures["vos_uv"]) < 1, text


@pytest.mark.parametrize("cells, expected", [("dp_standin_a_vth_1mv.spice", 1000),
                                             ("dp_standin_b_vth_1mv.spice", -1000)])
def test_planted_threshold_sets_sign_and_size(cells, expected, tmp_path):
    code, figures, text = run_deck("dp_offset.sp", cells, tmp_path)
    assert code == 0, text
    assert figures["vos_uv"] == pytest.approx(expected, abs=2), text
    assert figures["vos2_uv"] == pytest.approx(expected, abs=2), text


def test_tail_leak_under_one_percent_passes(tmp_path):
    code, figures, text = run_deck("dp_offset.sp", "dp_standin_leak_half_pct.spice", tmp_path)
    assert code == 0, text
    assert abs(figures["vos_uv"]) < 1, text


def test_tail_leak_over_one_percent_fails(tmp_path):
    code, figures, text = run_deck("dp_offset.sp", "dp_standin_leak_2pct.spice", tmp_path)
    assert_fails(code, figures, text, "vos_uv", "not the tail")


def test_open_drain_fails(tmp_path):
    code, figures, text = run_deck("dp_offset.sp", "dp_standin_da_open.spice", tmp_path)
    assert_fails(code, figures, text, "vos_uv", "error:")


def test_unreachable_bias_fails(tmp_path):
    code, figures, text = run_deck("dp_offset.sp", "dp_standin_high_vth.spice", tmp_path)
    assert_fails(code, figures, text, "vos_uv", "error:")


# RATIO BENCH

def test_exact_mirror_reads_zero(tmp_path):
    code, figures, text = run_deck("mirror_ratio.sp", "mirror_standin_matched.spice", tmp_path)
    assert code == 0, text
    assert abs(figures["ratio_err_pct"]) < 1e-4, text


@pytest.mark.parametrize("cells, expected", [("mirror_standin_plus_1pct.spice", 1.0),
                                             ("mirror_standin_minus_1pct.spice", -1.0)])
def test_planted_width_sets_sign_and_size(cells, expected, tmp_path):
    code, figures, text = run_deck("mirror_ratio.sp", cells, tmp_path)
    assert code == 0, text
    assert figures["ratio_err_pct"] == pytest.approx(expected, abs=1e-3), text


def test_output_just_over_half_is_measured(tmp_path):
    code, figures, text = run_deck("mirror_ratio.sp", "mirror_standin_half_plus.spice", tmp_path)
    assert code == 0, text
    assert figures["ratio_err_pct"] == pytest.approx(-49.0, abs=1e-3), text


def test_output_just_under_half_fails(tmp_path):
    code, figures, text = run_deck("mirror_ratio.sp", "mirror_standin_half_minus.spice", tmp_path)
    assert_fails(code, figures, text, "ratio_err_pct", "output carries")


def test_open_output_fails(tmp_path):
    code, figures, text = run_deck("mirror_ratio.sp", "mirror_standin_dout_open.spice", tmp_path)
    assert_fails(code, figures, text, "ratio_err_pct", "output carries")


def test_missing_diode_fails(tmp_path):
    code, figures, text = run_deck("mirror_ratio.sp", "mirror_standin_no_diode.spice", tmp_path)
    assert_fails(code, figures, text, "ratio_err_pct", "does not look like a diode")


# ON-RESISTANCE BENCH

@pytest.mark.parametrize("cells, ron_max, vin_worst", [("tgate_standin_worst_low.spice", 3090, 450),
                                                       ("tgate_standin_worst_high.spice", 3270, 1350)])
def test_worst_point_is_the_higher_hump(cells, ron_max, vin_worst, tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", cells, tmp_path)
    assert code == 0, text
    assert figures["ron_max_ohm"] == pytest.approx(ron_max, rel=1e-5), text
    assert figures["vin_worst_mv"] == pytest.approx(vin_worst, abs=1e-3), text
    assert figures["ron_vss_ohm"] == pytest.approx(1000, rel=1e-5), text
    assert figures["ron_vdd_ohm"] == pytest.approx(1360, rel=1e-5), text


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
def test_resistor_reads_back(vdd, tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", "tgate_standin_1k.spice", tmp_path, vdd)
    assert code == 0, text
    for name in ("ron_max_ohm", "ron_vss_ohm", "ron_vdd_ohm"):
        assert figures[name] == pytest.approx(1000, rel=1e-6), text
    assert figures["lost_pct"] == pytest.approx(0, abs=1e-6), text


def test_one_nanosiemens_at_one_point_is_measured(tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", "tgate_standin_1ns_at_900mv.spice", tmp_path)
    assert code == 0, text
    assert figures["ron_max_ohm"] == pytest.approx(1e9, rel=1e-5), text
    assert figures["vin_worst_mv"] == pytest.approx(900, abs=1e-3), text


@pytest.mark.parametrize("cells", ["tgate_standin_open.spice", "tgate_standin_zero_at_900mv.spice",
                                   "tgate_standin_reversed_at_900mv.spice"])
def test_switch_without_current_fails(cells, tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", cells, tmp_path)
    assert_fails(code, figures, text, "ron_max_ohm", "carries no current from Z to A")
    assert figures == {}, text


def test_leak_under_one_percent_is_measured(tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", "tgate_standin_leak_under_1pct.spice", tmp_path)
    assert code == 0, text
    assert figures["lost_pct"] == pytest.approx(100 * 10 / 1010, rel=1e-5), text
    assert figures["ron_max_ohm"] == pytest.approx(1e-3 / 1.01e-6, rel=1e-5), text


def test_leak_over_one_percent_fails(tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", "tgate_standin_leak_over_1pct.spice", tmp_path)
    assert_fails(code, figures, text, "ron_max_ohm", "does not arrive at A")
    assert figures == {}, text


def test_sweep_that_stops_at_the_last_point_fails(tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", "tgate_standin_stops_at_vdd.spice", tmp_path)
    assert_fails(code, figures, text, "ron_max_ohm", "the sweep stopped after 200 points")
    assert figures == {}, text


@pytest.mark.parametrize("cells, phrase", [("tgate_standin_garbled.spice", "syntax error"),
                                           ("tgate_standin_missing.spice", "Could not find include file")])
def test_bad_standin_fails(cells, phrase, tmp_path):
    code, figures, text = run_deck("tgate_ron.sp", cells, tmp_path)
    assert_fails(code, figures, text, "ron_max_ohm", phrase)
    assert figures == {}, text


# SOURCE DROP

def source_drop(case):
    result = subprocess.run([sys.executable, str(BENCHES / "source_drop.py"), str(CASES / case), "S", "1u"],
                            capture_output=True, text=True, timeout=60)
    means = dict(re.findall(r"^(\w+): \d+ fingers, mean (\S+) uV", result.stdout, re.MULTILINE))
    return result.returncode, {group: float(value) for group, value in means.items()}, result.stderr


@pytest.mark.parametrize("case, da, db", [("source_drop_two.spice", 100, 200),
                                          ("source_drop_swapped.spice", 200, 100)])
def test_drop_follows_each_finger(case, da, db):
    code, means, errors = source_drop(case)
    assert code == 0, errors
    assert means == {"DA": pytest.approx(da), "DB": pytest.approx(db)}


@pytest.mark.parametrize("case, phrase", [("source_drop_no_r.spice", "no resistor"),
                                          ("source_drop_dotted.spice", "the form of signoff's rc extraction"),
                                          ("source_drop_numbered.spice", "the form of signoff's rc extraction"),
                                          ("source_drop_garbled.spice", "unreadable resistance"),
                                          ("source_drop_island.spice", "not joined to its port"),
                                          ("no_such_netlist.spice", "No such file")])
def test_drop_refuses_bad_netlists(case, phrase):
    code, means, errors = source_drop(case)
    assert code != 0
    assert means == {}
    assert phrase in errors
