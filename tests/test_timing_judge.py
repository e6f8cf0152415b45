import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "timing_judge.tcl"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LOGS = {
    "clock": CASES / "timing_clock.txt",
    "decision": CASES / "timing_decision.txt",
    "margin": CASES / "timing_margin.txt",
    "threshold": CASES / "timing_threshold.txt",
}


def run(tmp_path, mode, text=None, vdd="1.98", drop=None):
    folder = tmp_path / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    if text is None:
        text = LOGS[mode].read_text()
    (folder / "run.log").write_text(text)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    if drop:
        del env[drop]
    result = subprocess.run(["tclsh", str(SCRIPT), mode], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def edited(mode, **values):
    text = LOGS[mode].read_text()
    for name, value in values.items():
        text, count = re.subn(rf"^{name} = \S+$", f"{name} = {value}", text, flags=re.MULTILINE)
        assert count == 1, name
    return text


# CLOCK GENERATOR
# The case is clkgen_tran's log at tt on the schematic; the expected figures
# are worked by hand from its times.
def test_clock_figures_of_the_case(tmp_path):
    code, figures, text = run(tmp_path, "clock")
    assert code == 0, text
    assert figures["gap21_ns"] == pytest.approx(4.92549e-7 * 1e9 - 4.91388e-7 * 1e9, abs=1e-6)
    assert figures["gap12_ns"] == pytest.approx(7.37119e-7 * 1e9 - 7.35918e-7 * 1e9, abs=1e-6)
    assert figures["gap_ns"] == pytest.approx(1.161, abs=1e-6)
    assert figures["lead_ns"] == pytest.approx(1.154, abs=1e-6)
    assert figures["share"] == pytest.approx((9.78269e-7 - 7.38647e-7) / (488.28125e-9 / 2), rel=1e-6)
    assert figures["rise_ns"] == pytest.approx(0.533742, rel=1e-6)
    assert figures["fall_ns"] == pytest.approx(0.590244, rel=1e-6)
    assert figures["edge_least_ns"] == pytest.approx(0.131065, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(5.22559, rel=1e-6)


def test_gap_is_least_of_both_changes(tmp_path):
    # the case's least gap is at phase 2 to phase 1; move phase 2's first line on earlier
    code, figures, text = run(tmp_path, "clock", edited("clock", b_on_phi2eb="7.365E-07"))
    assert code == 0, text
    assert figures["gap12_ns"] == pytest.approx(0.582, abs=1e-6)
    assert figures["gap_ns"] == pytest.approx(0.582, abs=1e-6)
    assert figures["gap21_ns"] == pytest.approx(1.161, abs=1e-6)


def test_lead_is_least_of_both_phases(tmp_path):
    code, figures, text = run(tmp_path, "clock", edited("clock", b_off_phi1b="7.3434E-07"))
    assert code == 0, text
    assert figures["lead_ns"] == pytest.approx(0.046, abs=1e-6)


def test_edges_are_greatest_over_lines(tmp_path):
    code, figures, text = run(tmp_path, "clock", edited("clock", rise_phi2="6E-10", fall_phi2e="7E-10"))
    assert code == 0, text
    assert figures["rise_ns"] == pytest.approx(0.6, abs=1e-9)
    assert figures["fall_ns"] == pytest.approx(0.7, abs=1e-9)


def test_a_line_turned_on_inside_the_other_phase_reads_negative(tmp_path):
    code, figures, text = run(tmp_path, "clock", edited("clock", a_on_phi1e="4.9E-07"))
    assert code == 0, text
    assert figures["gap_ns"] < 0


# COMPARATOR DECISION
def test_decision_figures_of_the_case(tmp_path):
    code, figures, text = run(tmp_path, "decision")
    assert code == 0, text
    assert figures["decision_up_ns"] == pytest.approx(1.475, abs=1e-6)
    assert figures["decision_down_ns"] == pytest.approx(1.30, abs=1e-6)
    assert figures["decision_ns"] == pytest.approx(1.475, abs=1e-6)
    assert figures["kick_mv"] == pytest.approx(16.1418, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(0.326795, rel=1e-6)


def test_decision_is_longer_of_both(tmp_path):
    code, figures, text = run(tmp_path, "decision", edited("decision", d_down="1.71709E-06"))
    assert code == 0, text
    assert figures["decision_ns"] == pytest.approx(2.0, abs=1e-6)


def test_kick_is_greatest_magnitude_of_both_signs(tmp_path):
    code, figures, text = run(tmp_path, "decision", edited("decision", kick_min="-0.02"))
    assert code == 0, text
    assert figures["kick_mv"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("name, share, passed", [
    ("d_after_up", 0.81, True), ("d_after_up", 0.79, False),
    ("d_after_down", 0.19, True), ("d_after_down", 0.21, False),
])
def test_wrong_level_after_a_decision_fails(tmp_path, name, share, passed):
    code, _, text = run(tmp_path, "decision", edited("decision", **{name: f"{share * 1.98:.6g}"}))
    assert (code == 0) == passed, text


def test_output_before_its_clock_edge_fails(tmp_path):
    code, _, text = run(tmp_path, "decision", edited("decision", d_up="7.3E-07"))
    assert code == 1
    assert "before its clock edge" in text


def test_decision_needs_the_supply(tmp_path):
    code, _, text = run(tmp_path, "decision", drop="SIGNOFF_VDD")
    assert code == 1
    assert "SIGNOFF_VDD" in text


# DECISION AGAINST THE DAC EDGE
# The case is cmp_timing's log at tt on the extracted cells.
def test_margin_figures_of_the_case(tmp_path):
    code, figures, text = run(tmp_path, "margin", vdd="1.8")
    assert code == 0, text
    assert figures["margin_up_ns"] == pytest.approx(740.603 - 738.49, abs=1e-6)
    assert figures["margin_down_ns"] == pytest.approx(1717.17 - 1714.69, abs=1e-6)
    assert figures["margin_ns"] == pytest.approx(2.113, abs=1e-6)
    assert figures["decision_ns"] == pytest.approx(738.49 - 734.765, abs=1e-6)


def test_margin_is_shorter_and_decision_longer_of_both(tmp_path):
    code, figures, text = run(tmp_path, "margin", edited("margin", d_down="1.7165E-06"), vdd="1.8")
    assert code == 0, text
    assert figures["margin_ns"] == pytest.approx(0.67, abs=1e-6)
    assert figures["decision_ns"] == pytest.approx(5.17, abs=1e-6)


def test_decision_after_the_dac_edge_reads_negative(tmp_path):
    code, figures, text = run(tmp_path, "margin", edited("margin", d_up="7.41E-07"), vdd="1.8")
    assert code == 0, text
    assert figures["margin_ns"] == pytest.approx(-0.397, abs=1e-6)


@pytest.mark.parametrize("name, value", [("d_after_up", "1.4", ), ("d_after_down", "0.4")])
def test_margin_with_a_wrong_level_fails(tmp_path, name, value):
    code, _, text = run(tmp_path, "margin", edited("margin", **{name: value}), vdd="1.8")
    assert code == 1
    assert "D ends at" in text


def test_margin_with_output_before_its_clock_edge_fails(tmp_path):
    code, _, text = run(tmp_path, "margin", edited("margin", d_down="1.711E-06"), vdd="1.8")
    assert code == 1
    assert "before its clock edge" in text


# COMPARATOR THRESHOLDS
def test_offset_and_hysteresis_of_the_thresholds(tmp_path):
    code, figures, text = run(tmp_path, "threshold")
    assert code == 0, text
    assert figures["rise_mv"] == pytest.approx(0.177)
    assert figures["fall_mv"] == pytest.approx(-0.121)
    assert figures["offset_mv"] == pytest.approx(0.028)
    assert figures["hyst_mv"] == pytest.approx(0.298)


# MISSING AND GARBLED INPUT
@pytest.mark.parametrize("mode, name", [
    ("clock", "b_on_phi2"), ("clock", "fall_phi1e"), ("clock", "idd"),
    ("decision", "d_up"), ("decision", "kick_min"), ("margin", "dac_down"), ("threshold", "th_fall_mv"),
])
def test_missing_figure_fails(tmp_path, mode, name):
    text = re.sub(rf"^{name} = \S+\n", "", LOGS[mode].read_text(), flags=re.MULTILINE)
    code, figures, output = run(tmp_path, mode, text)
    assert code == 1
    assert f"{name} missing" in output
    assert not figures


@pytest.mark.parametrize("mode, name", [("clock", "a_off_phi2"), ("decision", "clock_up"), ("margin", "eval_up"),
                                             ("threshold", "th_rise_mv")])
def test_garbled_figure_fails(tmp_path, mode, name):
    code, _, output = run(tmp_path, mode, edited(mode, **{name: "failed"}))
    assert code == 1
    assert "not a number" in output


def test_figure_printed_twice_with_different_values_fails(tmp_path):
    code, _, output = run(tmp_path, "threshold", LOGS["threshold"].read_text() + "th_rise_mv = 0.5\n")
    assert code == 1
    assert "different values" in output


def test_missing_log_fails(tmp_path):
    folder = tmp_path / "signoff"
    folder.mkdir()
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8")
    result = subprocess.run(["tclsh", str(SCRIPT), "clock"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no log" in result.stderr


@pytest.mark.parametrize("argv", [[], ["clocks"], ["clock", "extra"]])
def test_bad_call_fails(tmp_path, argv):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(["tclsh", str(SCRIPT), *argv], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "usage" in result.stderr
