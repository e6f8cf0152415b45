import math
import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT, tool

FLOW = ROOT / "sizing" / "flow.tcl"
FLOW_CASES = CASES / "flow"
NAMES = ("vocm_mv idd_ua gain_db ugf_i2p2_hz phase_i2p2_deg ugf_i1p1_hz phase_i1p1_deg "
         "ugf_i1p2_hz phase_i1p2_deg ugf_i2p1_hz phase_i2p1_deg").split()


def tcl(tmp_path, body, env=None):
    script = tmp_path / "script.tcl"
    script.write_text(f"source {{{FLOW}}}\n{body}\n")
    return subprocess.run([tool("tclsh"), str(script)], capture_output=True, text=True,
                          cwd=ROOT, env=env, timeout=600)


def ok(tmp_path, body):
    result = tcl(tmp_path, body)
    assert result.returncode == 0, result.stderr
    return result.stdout


def values(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# A fixture's figures as deck::parse returns them, for the judge
HAND = {"vocm_mv": 909.0, "idd_ua": 28.07, "gain_db": 72.2,
        "ugf_i2p2_hz": 30.43e6, "phase_i2p2_deg": -94.3, "ugf_i1p1_hz": 28.34e6, "phase_i1p1_deg": -94.9,
        "ugf_i1p2_hz": 35.71e6, "phase_i1p2_deg": -94.9, "ugf_i2p1_hz": 56.55e6, "phase_i2p1_deg": -99.8,
        "noise_uv": 24.21, "white_nv": 30.48}
for k in range(1, 11):
    HAND[f"sat{k}"] = 0.1
    HAND[f"ov{k}"] = 0.15


def judge(tmp_path, figures, vdd=1.8, margin=None):
    pairs = " ".join(f"{name} {{{value}}}" for name, value in figures.items())
    setting = "" if margin is None else f"dict set flow::settings margin {margin}"
    out = ok(tmp_path, f"""
{setting}
set judged [flow::judge [dict create {pairs}] [deck::bench] [flow::limits] {vdd}]
foreach key {{violation fom gain_db ugf_mhz pm_deg noise_uv}} {{
    if {{[dict exists $judged $key]}} {{ puts "$key = [dict get $judged $key]" }}
}}
foreach problem [dict get $judged problems] {{ puts "problem: $problem" }}
""")
    return values(out), re.findall(r"^problem: (.*)$", out, re.M)


# JUDGE AT THE NOMINAL CORNER
def test_hand_figures_are_feasible(tmp_path):
    figures, problems = judge(tmp_path, HAND)
    assert figures["violation"] == 0, problems
    assert figures["ugf_mhz"] == pytest.approx(30.43)
    assert figures["pm_deg"] == pytest.approx(80.2)


def test_noise_at_modulator_input_matches_hand_calculation(tmp_path):
    figures, _ = judge(tmp_path, HAND)
    white = 30.48e-9
    inband = 24.21e-6
    bandwidth = math.pi / 2 * 3.456 / (3.456 + 0.216) * 35.71e6
    expected = math.sqrt(inband ** 2 - white ** 2 * 8e3 + white ** 2 * bandwidth / 128)
    assert figures["noise_uv"] == pytest.approx(1e6 * expected, rel=1e-9)
    assert 30.5 < figures["noise_uv"] < 31.5


@pytest.fixture(scope="module")
def margin(tmp_path_factory):
    out = ok(tmp_path_factory.mktemp("margin"), 'puts "margin = [dict get $flow::settings margin]"')
    return values(out)["margin"]


@pytest.mark.parametrize("name", ["phase_i2p1_deg", "phase_i1p1_deg"])
def test_pm_keeps_the_layout_margin_just_inside_and_just_past(tmp_path, margin, name):
    assert 0 < margin < 15
    # the spec's 60 deg alone, then 60 deg plus the flow's margin
    for extra in (0.0, margin):
        figures, problems = judge(tmp_path, {**HAND, name: -120 + extra + 0.01}, margin=extra)
        assert figures["violation"] == 0, problems
        figures, problems = judge(tmp_path, {**HAND, name: -120 + extra - 0.01}, margin=extra)
        assert figures["violation"] > 0
        assert any(p.startswith("pm_deg") for p in problems), problems
    # a pm that meets the row but not the margin is a problem of the flow's judge
    figures, problems = judge(tmp_path, {**HAND, name: -120 + margin / 2})
    assert figures["violation"] > 0, problems


@pytest.mark.parametrize("name, inside, outside, problem", [
    ("gain_db", 55.01, 54.99, "gain_db"),
    ("ugf_i2p2_hz", 20.01e6, 19.99e6, "ugf_mhz"),
    ("vocm_mv", 949.9, 950.1, "vocm"),
    ("vocm_mv", 850.1, 849.9, "vocm"),
    ("sat4", 0.0701, 0.0699, "xtail.xmo Vds - Vdsat"),
    ("ov1", 0.0501, 0.0499, "xpair.xma Vgs - Vth"),
    ("ov9", 0.1001, 0.0999, "xload.xma Vgs - Vth"),
])
def test_each_limit_just_inside_and_just_past(tmp_path, name, inside, outside, problem):
    figures, problems = judge(tmp_path, {**HAND, name: inside})
    assert figures["violation"] == 0, problems
    figures, problems = judge(tmp_path, {**HAND, name: outside})
    assert figures["violation"] > 0
    assert any(p.startswith(problem) for p in problems), problems


def test_noise_just_inside_and_just_past_budget(tmp_path):
    # in-band noise that puts the modulator-input figure at 34.99 and 35.01 uV
    white = 30.48e-9
    bandwidth = math.pi / 2 * 3.456 / (3.456 + 0.216) * 35.71e6
    folded = white ** 2 * bandwidth / 128 - white ** 2 * 8e3
    for target, feasible in ((34.99e-6, True), (35.01e-6, False)):
        inband = math.sqrt(target ** 2 - folded)
        figures, problems = judge(tmp_path, {**HAND, "noise_uv": 1e6 * inband})
        assert (figures["violation"] == 0) == feasible, problems


def test_violation_grows_with_shortfall(tmp_path):
    small, _ = judge(tmp_path, {**HAND, "gain_db": 54})
    large, _ = judge(tmp_path, {**HAND, "gain_db": 50})
    assert small["violation"] == pytest.approx(1 / 55)
    assert large["violation"] == pytest.approx(5 / 55)


def test_candidate_without_figures_is_infeasible_with_reason(tmp_path):
    figures, problems = judge(tmp_path, {"reason": "no figure gain_db"})
    assert figures["violation"] == 100
    assert problems == ["no figure gain_db"]


def test_sample_without_a_figure_fails(tmp_path):
    out = ok(tmp_path, """
set limits [flow::limits]
set bench [deck::bench]
puts "missing = [flow::sample_pass {reason {no figure gain_db}} $bench $limits 1.62]"
""")
    assert values(out)["missing"] == 0


def test_own_yield_is_the_least_corner_in_both_orders(tmp_path):
    out = ok(tmp_path, """
set high [lrepeat 40 1]
set low [concat [lrepeat 38 1] {0 0}]
lassign [flow::own_yield [dict create a $high b $low]] y v
puts "first = $y"
puts "first_var = $v"
lassign [flow::own_yield [dict create a $low b $high]] y v
puts "second = $y"
""")
    figures = values(out)
    assert figures["first"] == figures["second"] == 0.95
    assert figures["first_var"] == pytest.approx(0.95 * 0.05 / 39)


def test_own_yield_is_the_least_of_four_corners_in_both_orders(tmp_path):
    out = ok(tmp_path, """
proc passes {ok} { concat [lrepeat $ok 1] [lrepeat [expr {40 - $ok}] 0] }
set corners {ff_1v62_m40 ff_1v98_m40 ss_1v62_m40 ss_1v62_125}
foreach counts {{40 38 39 36} {36 39 38 40}} {
    set own {}
    foreach corner $corners count $counts { dict set own $corner [passes $count] }
    lassign [flow::own_yield $own] y v corner
    puts "$y $corner"
}
""")
    assert out.splitlines() == ["0.9 ss_1v62_125", "0.9 ff_1v62_m40"]


def test_a_corner_without_figures_gives_yield_zero_with_its_reason(tmp_path):
    out = ok(tmp_path, """
set high [lrepeat 40 1]
lassign [flow::own_yield [dict create a $high b {}]] y v corner reason
puts "empty = $y"
puts "empty_corner: $corner"
puts "empty_reason: $reason"
lassign [flow::own_yield [dict create a $high b [lrepeat 40 0]] {b {40 of 40 samples printed no figures}}] y v corner reason
puts "none = $y"
puts "none_reason: $reason"
""")
    figures = values(out)
    assert figures["empty"] == 0 and figures["none"] == 0
    assert "empty_corner: b" in out
    assert "empty_reason: no samples" in out
    assert "none_reason: 40 of 40 samples printed no figures" in out


def test_montecarlo_counts_a_corner_that_printed_nothing_as_zero(tmp_path):
    # A stand-in for the workers: the second corner's deck printed no figure.
    out = ok(tmp_path, """
set flow::settings [dict merge $flow::settings {samples 3 corners {ss_1v62_125 ff_1v62_m40} j 1}]
proc flow::sample_pass {figures bench limits vdd} { expr {[dict exists $figures reason] ? 0 : 1} }
proc workers::batches {batches count} {
    set good [dict create s01 {gain_db 70} s02 {gain_db 70} s03 {gain_db 70}]
    set bad [dict create s01 {reason {no figure gain_db}} s02 {reason {no figure gain_db}} s03 {reason {no figure gain_db}}]
    return [list $good $bad]
}
lassign [flow::montecarlo /nonexistent [list [dict create id c00 sizes {}]]] passes reasons
puts "passes: [dict get $passes c00]"
puts "reasons: [dict get $reasons c00]"
lassign [flow::own_yield [dict get $passes c00] [dict get $reasons c00]] y v corner reason
puts "y = $y"
puts "corner: $corner"
""")
    assert "passes: ss_1v62_125 {1 1 1} ff_1v62_m40 {0 0 0}" in out
    assert "reasons: ff_1v62_m40 {3 of 3 samples printed no figures, first s01 no figure gain_db}" in out
    assert values(out)["y"] == 0
    assert "corner: ff_1v62_m40" in out


# JUDGE AT THE CHECK CORNERS
def corners_judge(tmp_path, at):
    """at maps a corner to the figures changed there from HAND."""
    entries = []
    for corner, changes in at.items():
        vdd = 1.8 if corner == "tt" else 1.62
        figures = {**HAND, "vocm_mv": 500 * vdd + 9, **changes}
        pairs = " ".join(f"{name} {{{value}}}" for name, value in figures.items())
        entries.append(f"{corner} [dict create c00 [dict create {pairs}]]")
    out = ok(tmp_path, f"""
set found [dict create {' '.join(entries)}]
set judged [flow::judge_corners $found c00 [deck::bench] [flow::limits]]
puts "violation = [dict get $judged violation]"
puts "fom = [dict get $judged fom]"
foreach problem [dict get $judged problems] {{ puts "problem: $problem" }}
""")
    return values(out), re.findall(r"^problem: (.*)$", out, re.M)


def test_meeting_tt_and_missing_pm_at_the_cold_fast_corner_is_infeasible(tmp_path):
    figures, problems = corners_judge(tmp_path, {
        "tt": {}, "ff_1v62_m40": {"phase_i2p1_deg": -125.0}, "ss_1v62_125": {}})
    assert figures["violation"] > 0
    assert problems and all(p.startswith("ff_1v62_m40: pm_deg") for p in problems), problems


def test_meeting_every_check_corner_is_feasible(tmp_path):
    figures, problems = corners_judge(tmp_path, {"tt": {}, "ff_1v62_m40": {}, "ss_1v62_125": {}})
    assert figures["violation"] == 0, problems
    assert figures["fom"] == pytest.approx(30.43 * 0.647 / (28.07 / 1000))


def test_violations_at_two_corners_add_in_both_orders(tmp_path):
    gain = {"gain_db": 54.0}
    ugf = {"ugf_i2p2_hz": 18e6}
    one, _ = corners_judge(tmp_path, {"tt": {}, "ff_1v62_m40": gain, "ss_1v62_125": ugf})
    two, _ = corners_judge(tmp_path, {"tt": {}, "ff_1v62_m40": ugf, "ss_1v62_125": gain})
    expected = 1 / 55 + 2 / 20
    assert one["violation"] == pytest.approx(expected)
    assert two["violation"] == pytest.approx(expected)


def test_check_corners_must_hold_the_nominal_corner(tmp_path):
    result = tcl(tmp_path, """
flow::judge_corners [dict create ss_1v62_125 {}] c00 [deck::bench] [flow::limits]
""")
    assert result.returncode != 0
    assert "must hold the nominal corner tt" in result.stderr


def test_a_corner_without_the_candidate_is_a_violation(tmp_path):
    pairs = " ".join(f"{name} {{{value}}}" for name, value in HAND.items())
    out = ok(tmp_path, f"""
set found [dict create tt [dict create c00 [dict create {pairs}]] ss_1v62_125 [dict create c01 {{}}]]
set judged [flow::judge_corners $found c00 [deck::bench] [flow::limits]]
puts "violation = [dict get $judged violation]"
puts [dict get $judged problems]
""")
    assert values(out)["violation"] == 100
    assert "ss_1v62_125: no figures at ss_1v62_125" in out


# LOG READING
def log_case(tmp_path, name):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text((FLOW_CASES / f"{name}.txt").read_text())
    (folder / "run.err").write_text("")
    return folder


def parse(tmp_path, name):
    folder = log_case(tmp_path, name)
    return tcl(tmp_path, f"""
set names {{{' '.join(NAMES)}}}
set found [deck::parse {{{folder}}} {{c00 c01}} $names]
dict for {{unit figures}} $found {{ puts "$unit: $figures" }}
""")


def test_complete_log_reads(tmp_path):
    result = parse(tmp_path, "complete")
    assert result.returncode == 0, result.stderr
    assert "c00: vocm_mv 908.9" in result.stdout
    assert "c01: vocm_mv 911.2" in result.stdout


def test_missing_figure_gives_its_candidate_a_reason(tmp_path):
    result = parse(tmp_path, "missing_figure")
    assert result.returncode == 0, result.stderr
    assert "c01: reason {no figure ugf_i1p1_hz}" in result.stdout
    assert "c00: vocm_mv" in result.stdout


@pytest.mark.parametrize("name, message", [
    ("garbled", "line 13 is garbled: c01_gain_db = 7.0e+0x"),
    ("nan", "is garbled: c00_gain_db = nan"),
    ("error_line", "ngspice: Error: no such vector c01_vod"),
    ("redefined", "a subcircuit is defined twice"),
    ("twice", "prints c00_gain_db twice with different values"),
])
def test_bad_log_fails_with_message(tmp_path, name, message):
    result = parse(tmp_path, name)
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_log_fails(tmp_path):
    result = tcl(tmp_path, f"deck::parse {{{tmp_path / 'none'}}} {{c00}} {{gain_db}}")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# DECKS ON NGSPICE
DECK_SETUP = """
source designs/ota_sizes.tcl
set flow::settings [dict merge $flow::settings {batch 8 j 2 samples 4 corners ss_1v62_125}]
proc candidate {id sizes} { return [dict create id $id sizes $sizes] }
"""


def test_two_candidates_differing_in_one_width_give_different_gain(tmp_path):
    # Finding R5: with shared subcircuit names ngspice simulates the first
    # candidate for both
    out = ok(tmp_path, DECK_SETUP + f"""
set wide [dict set sizes pair w 1.6]
source designs/ota_sizes.tcl
set found [flow::nominal {{{tmp_path}}} [list [candidate c00 $sizes] [candidate c01 $wide]] tt]
puts "one = [dict get $found c00 gain_db]"
puts "two = [dict get $found c01 gain_db]"
puts "decks = [llength [glob -directory {tmp_path}/tt -type d *]]"
""")
    figures = values(out)
    assert figures["decks"] == 2   # the cells folder and one deck
    assert abs(figures["one"] - figures["two"]) > 0.1


def test_redefined_subcircuit_fails_the_run(tmp_path):
    out = tcl(tmp_path, DECK_SETUP + f"""
set bench [deck::bench]
proc build {{dir units}} {{
    set text ""
    foreach unit $units {{
        append text [deck::cells $::sizes $dir/cells_$unit] \\n
        append text [deck::fixture $unit [deck::bench]]
    }}
    set fixtures [concat {{*}}[lmap unit $units {{list x$unit $unit ${{unit}}_fixture}}]]
    # the cells of both candidates keep their own names, so ota_pair is defined twice
    set text [string map {{"c00_ota " "ota " "c01_ota " "ota " "c00_bias " "bias " "c01_bias " "bias "}} $text]
    deck::folder $dir [deck::text shared tt 1 0 [deck::bench] $fixtures 0 0] $text
}}
workers::batches [list [dict create dir {{{tmp_path}/shared}} units {{c00 c01}} names {{gain_db}} build build]] 2
""")
    assert out.returncode != 0
    assert "a subcircuit is defined twice" in out.stderr
    assert not (tmp_path / "shareda").exists()


def test_unsimulatable_candidate_is_isolated(tmp_path):
    out = ok(tmp_path, DECK_SETUP + f"""
dict set sizes casn l 0.5
foreach id {{c00 c01 c02 c03}} {{
    lappend candidates [candidate $id [dict set sizes casn w [expr {{1.0 + [string range $id 1 end] / 10.0}}]]]
    flow::cells $id $sizes {{{tmp_path}/cells}}
}}
# a casn length under the kit's least, which guarix would refuse
dict set flow::cells c02 [string map {{L=0.500 L=0.100}} [dict get $flow::cells c02]]
if {{[string first L=0.100 [dict get $flow::cells c02]] < 0}} {{ error "no length was shortened" }}
set found [flow::nominal {{{tmp_path}}} $candidates tt]
foreach id {{c00 c01 c02 c03}} {{
    if {{[dict exists $found $id reason]}} {{
        puts "$id = -1"
        puts "reason: [dict get $found $id reason]"
    }} else {{
        puts "$id = [dict get $found $id gain_db]"
    }}
}}
""")
    figures = values(out)
    assert figures["c02"] == -1
    assert "could not find a valid modelname" in out
    for name in ("c00", "c01", "c03"):
        assert figures[name] > 55
    # the failing deck was rerun in halves, then in quarters
    assert (tmp_path / "tt" / "c00a").is_dir() and (tmp_path / "tt" / "c00bb").is_dir()


STAND_IN = """#!/bin/sh
# Stand-in for ngspice: run a waits, by a count of polls, until run c has started.
touch started
if [ "$(basename "$PWD")" = a ]; then
    count=0
    while [ ! -e ../c/started ] && [ $count -lt 200 ]; do sleep 0.05; count=$((count + 1)); done
    [ -e ../c/started ] || exit 3
fi
[ "$(basename "$PWD")" = d ] && exit 5
exit 0
"""


def test_a_long_run_does_not_hold_back_the_next_start(tmp_path):
    # Two workers, a long run a and short runs b and c: c must start while a
    # is still running. d exits with a status, which must be reported.
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    stand_in = bin_dir / "ngspice"
    stand_in.write_text(STAND_IN)
    stand_in.chmod(0o755)
    runs = tmp_path / "runs"
    for name in "abcd":
        (runs / name).mkdir(parents=True)
    env = {**os.environ, "PATH": f"{bin_dir}:{os.environ['PATH']}"}
    script = tmp_path / "run.tcl"
    script.write_text(f"source {{{ROOT / 'sizing' / 'workers.tcl'}}}\n"
                      f"set found [workers::run [lmap name {{a b c d}} {{file join {{{runs}}} $name}}] 2]\n"
                      "dict for {dir status} $found { puts \"[file tail $dir]: $status\" }\n")
    result = subprocess.run([tool("tclsh"), str(script)], capture_output=True, text=True, env=env, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(": ", 1) for line in result.stdout.splitlines())
    assert lines["a"] == "ok" and lines["b"] == "ok" and lines["c"] == "ok"
    assert lines["d"].startswith("ngspice exited with status 5")


def test_mismatch_samples_in_one_deck_are_independent():
    result = subprocess.run([tool("tclsh"), str(ROOT / "sizing" / "independence.tcl"),
                             str(ROOT / "build" / "independence"), "ss_1v62_125", "40", "gain_db", "2"],
                            capture_output=True, text=True, cwd=ROOT, timeout=900)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = values(result.stdout)
    assert 0.44 <= figures["ratio"] <= 2.27
    assert figures["distinct"] == 40


@pytest.mark.parametrize("deck, separate, passes", [
    ("{1 2 3 4}", "{1 2 3 4}", True),
    # variance ratios just outside and inside each end of the interval, in both orders
    ("{0 1 2 3}", f"{{0 {1 / math.sqrt(0.43)} {2 / math.sqrt(0.43)} {3 / math.sqrt(0.43)}}}", False),
    ("{0 1 2 3}", f"{{0 {1 / math.sqrt(0.45)} {2 / math.sqrt(0.45)} {3 / math.sqrt(0.45)}}}", True),
    (f"{{0 {1 / math.sqrt(0.45)} {2 / math.sqrt(0.45)} {3 / math.sqrt(0.45)}}}", "{0 1 2 3}", True),
    (f"{{0 {math.sqrt(2.26)} {2 * math.sqrt(2.26)} {3 * math.sqrt(2.26)}}}", "{0 1 2 3}", True),
    (f"{{0 {math.sqrt(2.28)} {2 * math.sqrt(2.28)} {3 * math.sqrt(2.28)}}}", "{0 1 2 3}", False),
    ("{1 1 2 3}", "{1 1 2 3}", False),
])
def test_independence_verdict(tmp_path, deck, separate, passes):
    script = tmp_path / "v.tcl"
    script.write_text(f"source {{{ROOT / 'sizing' / 'independence.tcl'}}}\n"
                      f"puts [dict get [independence::verdict {deck} {separate}] pass]\n")
    result = subprocess.run([tool("tclsh"), str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == ("1" if passes else "0")


def test_independence_needs_varying_separate_runs(tmp_path):
    script = tmp_path / "v.tcl"
    script.write_text(f"source {{{ROOT / 'sizing' / 'independence.tcl'}}}\n"
                      "independence::verdict {1 2} {3 3}\n")
    result = subprocess.run([tool("tclsh"), str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "do not vary" in result.stderr


# COMMAND LINE
def test_missing_ngspice_fails(tmp_path):
    bare = tmp_path / "bin"
    bare.mkdir()
    for name in ("tclsh", "sh", "nproc"):
        (bare / name).symlink_to(tool(name))
    env = {**os.environ, "PATH": str(bare)}
    result = subprocess.run([str(bare / "tclsh"), str(FLOW), "run", str(tmp_path / "run"),
                             "-population", "2", "-generations", "1", "-samples", "2"],
                            capture_output=True, text=True, cwd=ROOT, env=env, timeout=120)
    assert result.returncode == 1
    assert "ngspice: not found on PATH" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    (["-population", "0"], "-population must be a positive count"),
    (["-generations", "two"], "-generations must be a positive count"),
    (["-corners", "nokit_corner"], "no corner nokit_corner"),
    (["-speed", "2"], "unknown option"),
    (["-check", "ff_1v62_m40 ss_1v62_125"], "must hold the nominal corner tt"),
    (["-check", "tt nokit_corner"], "no corner nokit_corner"),
    (["-margin", "-1"], "-margin must be a phase margin"),
    (["-margin", "wide"], "-margin must be a phase margin"),
    (["-start", "designs/nokit_sizes.tcl"], "no sizes file"),
])
def test_bad_options_fail(tmp_path, arguments, message):
    result = subprocess.run([tool("tclsh"), str(FLOW), "run", str(tmp_path / "run"), *arguments],
                            capture_output=True, text=True, cwd=ROOT, timeout=120)
    assert result.returncode == 1
    assert message in result.stderr


def test_usage(tmp_path):
    result = subprocess.run([tool("tclsh"), str(FLOW), "walk"], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_flow_resumes_after_its_last_generation(tmp_path):
    run = tmp_path / "run"
    common = [tool("tclsh"), str(FLOW), "run", str(run), "-population", "2", "-samples", "2",
              "-corners", "ss_1v62_125", "-j", "2"]
    first = subprocess.run(common + ["-generations", "1"], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert first.returncode == 0, first.stderr
    assert re.search(r"^generation  1: feasible +\d/2, clusters \d, Monte Carlo runs \d", first.stdout, re.M)
    second = subprocess.run(common + ["-generations", "2"], capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert second.returncode == 0, second.stderr
    assert second.stdout.startswith("resumed after generation 1\n")
    assert "generation  2:" in second.stdout and "generation  1:" not in second.stdout
    changed = subprocess.run(common[:-2] + ["-corners", "ss_1v62_m40", "-generations", "3"],
                             capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert changed.returncode == 1
    assert "was run with -corners ss_1v62_125" in changed.stderr
    changed = subprocess.run(common + ["-check", "tt ss_1v62_125", "-generations", "3"],
                             capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert changed.returncode == 1
    assert "was run with -check tt ff_1v62_m40 ss_1v62_125" in changed.stderr
    changed = subprocess.run(common + ["-margin", "2", "-generations", "3"],
                             capture_output=True, text=True, cwd=ROOT, timeout=600)
    assert changed.returncode == 1
    assert "was run with -margin" in changed.stderr


# CHOICE
def test_front_is_tried_by_falling_fom_in_both_orders(tmp_path):
    out = ok(tmp_path, """
proc c {id fom} { return [dict create id $id judged [dict create fom $fom]] }
puts [lmap c [flow::by_fom [list [c a 500] [c b 700] [c c 600]]] {dict get $c id}]
puts [lmap c [flow::by_fom [list [c c 600] [c b 700] [c a 500]]] {dict get $c id}]
""")
    assert out.splitlines() == ["b c a", "b c a"]


def test_choice_replaces_a_file_design_that_misses_a_check(tmp_path):
    out = ok(tmp_path, """
proc c {id fom} { return [dict create id $id judged [dict create fom $fom]] }
foreach {chosen hand meets} [list [c a 900] [c hand 700] 1  [c a 700] [c hand 900] 1 \
        [c a 700] [c hand 900] 0  {} [c hand 900] 0] {
    puts [lindex [flow::decide $chosen $hand $meets] 0]
}
""")
    assert out.split() == ["1", "0", "1", "0"]


def test_best_line_takes_greatest_fom_meeting_the_bar_in_both_orders(tmp_path):
    out = ok(tmp_path, """
proc c {id fom y {v 0}} {
    return [dict create id $id judged [dict create fom $fom] yield $y violation $v source montecarlo]
}
set members [list [c a 800 0.94] [c b 700 0.95] [c c 650 1.0] [c d 900 1.0 0.5]]
puts [flow::best_line $members 0.95]
puts [flow::best_line [lreverse $members] 0.95]
puts [flow::best_line [list [c a 800 0.94]] 0.95]
""")
    lines = out.splitlines()
    assert lines[0].startswith("700.0 (b,") and lines[1].startswith("700.0 (b,")
    assert lines[2] == "none"


def test_corner_summary_names_least_figure_and_failing_corners_in_both_orders(tmp_path):
    out = ok(tmp_path, """
set a [list 1 {} [dict create gain_db 70 ugf_mhz 25 pm_deg 80 fom 600]]
set b [list 0 {{ugf_mhz 19 under 20}} [dict create gain_db 65 ugf_mhz 19 pm_deg 85 fom 500]]
foreach checks [list [dict create tt $a ss $b] [dict create ss $b tt $a]] {
    lassign [flow::corner_summary $checks] failing least
    puts "[dict get $least gain_db] [dict get $least ugf_mhz] [dict get $least pm_deg] | $failing"
}
""")
    for line in out.splitlines():
        assert line == "65 ss 19 ss 80 tt | {ss (ugf_mhz 19 under 20)}"


def test_cost_history_reads_a_run(tmp_path):
    state = ("settings {population 2 samples 2 corners ss_1v62_125 batch 8 j 2} load 0.5 "
             "history {{feasible 1 clusters 1 runs 1 seconds 10.0 best none "
             "cost {starts 3 core 30.0 wall 31.0 peak 2048}} "
             "{feasible 0 clusters 0 runs 0 seconds 5.0 best none cost {starts 1 core 6.0 wall 6.0 peak 1024}}}")
    (tmp_path / "state.tcl").write_text(state)
    result = subprocess.run([tool("tclsh"), str(ROOT / "sizing" / "history.tcl"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "total  4 starts, 0.6 core-minutes, 15 s of wall time, peak 2 MB" in result.stdout
    # 4 starts of 0.5 s against 36 s of core time
    assert "model loading: 0.50 core-seconds a start, 5.6 % of the core time" in result.stdout


def test_cost_history_fails_on_a_garbled_state(tmp_path):
    (tmp_path / "state.tcl").write_text("settings {population 2} load 0.5")
    result = subprocess.run([tool("tclsh"), str(ROOT / "sizing" / "history.tcl"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "has no history" in result.stderr
    result = subprocess.run([tool("tclsh"), str(ROOT / "sizing" / "history.tcl"), str(tmp_path / "none")],
                            capture_output=True, text=True)
    assert result.returncode == 1


def test_sample_deck_takes_its_first_sample_as_seed(tmp_path):
    out = ok(tmp_path, f"""
source designs/ota_sizes.tcl
foreach units {{{{s01 s02 s03}} {{s21 s22}}}} {{
    set dir [file join {{{tmp_path}}} mc c00 [lindex $units 0]]
    flow::build_samples ss_1v62_125 c00 $sizes $dir $units
    set fd [open $dir/run.sp]
    regexp {{\\.option seed=(\\d+)}} [read $fd] -> seed
    close $fd
    puts "[lindex $units 0] = $seed"
}}
""")
    assert values(out) == {"s01": 1, "s21": 21}
