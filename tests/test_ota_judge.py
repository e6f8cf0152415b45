import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "ota_judge.tcl"
LIMITS = ROOT / "signoff" / "ota.limits.toml"
BASE = CASES / "ota_judge_pass.txt"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LOADS = ("i1p1", "i1p2", "i2p1", "i2p2")
PRINTED = {f"ugf_{load}_mhz" for load in LOADS} | {f"pm_{load}_deg" for load in LOADS} \
    | {"ugf_mhz", "pm_deg", "cload_pf", "fom"}


def run_script(tmp_path, log, argv, vdd="1.62", drop=None):
    folder = tmp_path / "signoff"
    folder.mkdir(parents=True)
    if log is not None:
        shutil.copy(log, folder / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    if drop:
        del env[drop]
    result = subprocess.run(["tclsh", str(SCRIPT), *argv], cwd=ROOT, env=env,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result.returncode, figures, result.stdout + result.stderr


def judge(tmp_path, log, limits=LIMITS, **options):
    return run_script(tmp_path, log, ["judge", str(limits)], **options)


def figures_only(tmp_path, log, **options):
    return run_script(tmp_path, log, ["figures"], **options)


# The passing case with one figure given another value
def with_value(tmp_path, name, value):
    text, count = re.subn(rf"^({name}\s*=\s*)\S+$", rf"\g<1>{value}", BASE.read_text(), flags=re.MULTILINE)
    assert count == 1, name
    log = tmp_path / "edited.log"
    log.write_text(text)
    return log


def test_passing_case(tmp_path):
    code, figures, text = judge(tmp_path, BASE)
    assert code == 0, text
    assert figures["pass"] == 1, text
    assert figures["ugf_mhz"] == pytest.approx(24.31, rel=1e-5)
    assert figures["pm_deg"] == pytest.approx(180 - 113.6, rel=1e-5)
    assert figures["cload_pf"] == pytest.approx(0.647, rel=1e-5)
    assert figures["fom"] == pytest.approx(24.31 * 0.647 / (29.124 / 1000), rel=1e-5)


def test_figures_mode_prints_figures_only(tmp_path):
    code, figures, text = figures_only(tmp_path, BASE, drop="SIGNOFF_VDD")
    assert code == 0, text
    assert set(figures) == PRINTED, text
    reference = judge(tmp_path / "judge", BASE)[1]
    assert figures == {name: reference[name] for name in PRINTED}


@pytest.mark.parametrize("name, value, passed", [
    ("gain_db", "5.499000e+01", 0),
    ("gain_db", "5.500000e+01", 1),
    ("ugf_i2p2_hz", "1.999000e+07", 0),
    ("ugf_i2p2_hz", "2.000000e+07", 1),
    ("phase_i1p2_deg", "-1.200100e+02", 0),
    ("phase_i1p2_deg", "-1.200000e+02", 1),
    ("vocm_mv", "8.610000e+02", 0),
    ("vocm_mv", "7.590000e+02", 0),
    ("vocm_mv", "8.600000e+02", 1),
    ("vocm_mv", "7.600000e+02", 1),
    ("ugf_i1p1_hz", "1.500000e+07", 1),
])
def test_limit_edges(tmp_path, name, value, passed):
    code, figures, text = judge(tmp_path, with_value(tmp_path, name, value))
    assert code == 0, text
    assert figures["pass"] == passed, text


@pytest.mark.parametrize("vdd, passed", [("1.62", 1), ("1.8", 0), ("1.65", 1), ("1.52", 0)])
def test_vocm_window_follows_supply(tmp_path, vdd, passed):
    code, figures, text = judge(tmp_path, BASE, vdd=vdd)
    assert code == 0, text
    assert figures["pass"] == passed, text


@pytest.mark.parametrize("case, load, least", [
    ("ota_judge_pass.txt", "i1p2", 180 - 113.6),
    ("ota_judge_pm_i1p1.txt", "i1p1", 180 - 115.1),
    ("ota_judge_pm_i2p1.txt", "i2p1", 180 - 115.1),
    ("ota_judge_pm_i2p2.txt", "i2p2", 180 - 115.1),
])
def test_pm_is_least_of_loads(tmp_path, case, load, least):
    code, figures, text = figures_only(tmp_path, CASES / case)
    assert code == 0, text
    assert figures["pm_deg"] == pytest.approx(least, rel=1e-5)
    assert figures["pm_deg"] == figures[f"pm_{load}_deg"]
    assert all(figures[f"pm_{other}_deg"] > least + 1 for other in LOADS if other != load), text


@pytest.mark.parametrize("case, absent", [
    ("ota_judge_no_ugf_i2p2.txt", {"ugf_i2p2_mhz", "ugf_mhz", "fom"}),
    ("ota_judge_no_ugf_i1p1.txt", {"ugf_i1p1_mhz"}),
    ("ota_judge_no_phase_i1p2.txt", {"pm_i1p2_deg", "pm_deg"}),
    ("ota_judge_no_gain.txt", set()),
    ("ota_judge_no_vocm.txt", set()),
    ("ota_judge_no_idd.txt", {"fom"}),
    ("ota_judge_no_cload.txt", {"cload_pf", "fom"}),
])
def test_missing_figure_fails(tmp_path, case, absent):
    code, figures, text = judge(tmp_path, CASES / case)
    assert code == 0, text
    assert figures["pass"] == 0, text
    assert "missing" in text, text

    code, figures, text = figures_only(tmp_path / "figures", CASES / case)
    assert code == 0, text
    assert set(figures) == PRINTED - absent, text


@pytest.mark.parametrize("case, phrase", [
    ("ota_judge_not_number.txt", "gain_db is not a number"),
    ("ota_judge_nan.txt", "phase_i2p1_deg is not a number"),
    ("ota_judge_inf.txt", "ugf_i2p2_hz is not a number"),
    ("ota_judge_twice.txt", "gain_db printed with different values"),
])
def test_garbled_figure_fails(tmp_path, case, phrase):
    code, figures, text = judge(tmp_path, CASES / case)
    assert code == 0, text
    assert figures["pass"] == 0, text
    assert phrase in text, text


def test_missing_log_fails(tmp_path):
    code, figures, text = judge(tmp_path, None)
    assert code == 0, text
    assert figures == {"pass": 0}, text
    assert "no log" in text, text


def test_limits_come_from_file(tmp_path):
    assert judge(tmp_path / "locked", BASE)[1]["pass"] == 1
    code, figures, text = judge(tmp_path / "strict", BASE, CASES / "ota_judge_limits_gain_65.toml")
    assert code == 0, text
    assert figures["pass"] == 0, text
    assert "gain_db 61.89563 under 65" in text, text


@pytest.mark.parametrize("limits, vdd, drop, phrase", [
    ("ota_judge_limits_garbled.toml", "1.62", None, "cannot read: min = 55 dB"),
    ("ota_judge_limits_no_pm.toml", "1.62", None, "expected one row pm, found 0"),
    ("ota_judge_limits_two_gain.toml", "1.62", None, "expected one row gain, found 2"),
    ("ota_judge_limits_gain_no_min.toml", "1.62", None, "row gain has no numeric min"),
    ("none.toml", "1.62", None, "cannot read limits"),
    (LIMITS, "1.62", "SIGNOFF_DIR", "SIGNOFF_DIR is not set"),
    (LIMITS, "1.62", "SIGNOFF_VDD", "SIGNOFF_VDD is not a supply voltage"),
    (LIMITS, "abc", None, "SIGNOFF_VDD is not a supply voltage"),
    (LIMITS, "0", None, "SIGNOFF_VDD is not a supply voltage"),
    (LIMITS, "-1.8", None, "SIGNOFF_VDD is not a supply voltage"),
    (LIMITS, "nan", None, "SIGNOFF_VDD is not a supply voltage"),
])
def test_bad_setup_stops(tmp_path, limits, vdd, drop, phrase):
    code, figures, text = judge(tmp_path, BASE, CASES / limits, vdd=vdd, drop=drop)
    assert code != 0, text
    assert not figures, text
    assert "ota_judge: " in text and phrase in text, text


@pytest.mark.parametrize("argv, drop, phrase", [
    (["figures"], "SIGNOFF_DIR", "SIGNOFF_DIR is not set"),
    (["judge"], None, "usage"),
    (["figures", str(LIMITS)], None, "usage"),
])
def test_bad_call_stops(tmp_path, argv, drop, phrase):
    code, figures, text = run_script(tmp_path, BASE, argv, drop=drop)
    assert code != 0, text
    assert not figures, text
    assert phrase in text, text
