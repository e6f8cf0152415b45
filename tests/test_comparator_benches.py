import os
import re
import subprocess

import pytest

from conftest import CASES, ROOT

STAND_IN = CASES / "comparator_stand_in.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
STEP_MV = 200 / 2 ** 14


# A bench deck with the behavioural comparator of the given offset and
# hysteresis in place of the cell, run in ngspice as signoff would run it
def run_deck(tmp_path, bench, vos=0.0, hyst=0.0, vdd=1.8):
    lines = (ROOT / "benches" / bench).read_text().split("\n")
    body = "\n".join(lines[1:])
    instance = "Xdut inp inn clk d db vdd 0 comparator"
    assert instance in body
    body = body.replace(instance, f"{instance} vos={vos} hyst={hyst}")
    deck = "\n".join([lines[0], f".param vdd={vdd}", f".include {STAND_IN}", body])
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=300)
    log = result.stdout + result.stderr
    (tmp_path / "run.log").write_text(log)
    figures = {name: float(value) for name, value in FIGURE.findall(log)
               if re.fullmatch(r"[-+0-9.eE]+", value)}
    return result.returncode, figures, log


def judge(tmp_path, mode, vdd=1.8):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(vdd))
    result = subprocess.run(["tclsh", str(ROOT / "benches" / "timing_judge.tcl"), mode], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


# THRESHOLD BISECTION
@pytest.mark.parametrize("vos, hyst", [(0.003, 0.001), (-0.005, 0.0), (0.0, 0.0015)])
def test_bisection_finds_offset_and_hysteresis(tmp_path, vos, hyst):
    code, figures, log = run_deck(tmp_path, "cmp_threshold.sp", vos, hyst)
    assert code == 0, log
    assert figures["th_rise_mv"] == pytest.approx(1000 * (vos + hyst / 2), abs=STEP_MV)
    assert figures["th_fall_mv"] == pytest.approx(1000 * (vos - hyst / 2), abs=STEP_MV)
    code, judged, text = judge(tmp_path, "threshold")
    assert code == 0, text
    assert judged["offset_mv"] == pytest.approx(1000 * vos, abs=STEP_MV)
    assert judged["hyst_mv"] == pytest.approx(1000 * hyst, abs=2 * STEP_MV)


@pytest.mark.parametrize("vos, passed", [(0.099, True), (0.101, False), (-0.099, True), (-0.101, False)])
def test_threshold_outside_the_span_fails(tmp_path, vos, passed):
    code, figures, log = run_deck(tmp_path, "cmp_threshold.sp", vos)
    assert (code == 0) == passed, log
    if passed:
        assert figures["th_rise_mv"] == pytest.approx(1000 * vos, abs=STEP_MV)
    else:
        assert "outside" in log
        assert "th_rise_mv" not in figures


# DECISION BENCH
def test_decision_bench_on_an_ideal_comparator(tmp_path):
    code, _, log = run_deck(tmp_path, "cmp_tran.sp")
    assert code == 0, log
    code, figures, text = judge(tmp_path, "decision")
    assert code == 0, text
    assert 0 < figures["decision_ns"] < 0.5
    assert figures["kick_mv"] < 0.01


@pytest.mark.parametrize("vos", [0.002, -0.002])
def test_decision_against_an_offset_larger_than_the_input_fails(tmp_path, vos):
    code, _, log = run_deck(tmp_path, "cmp_tran.sp", vos)
    assert code == 0, log
    code, figures, text = judge(tmp_path, "decision")
    assert code == 1
    assert "D ends at" in text
